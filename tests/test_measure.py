import math

import pytest

from measure import feedthrough, plan, power, residue, waves


# RESIDUE ERROR

def stage_samples(gain=2.0, offset=0.0, swap_decision=False):
    values = [(0.0, 0, "offset"), (0.396, 1, "judged"), (-0.396, -1, "judged"), (0.09, 0, "judged"), (0.5, 1, "over")]
    found = []
    for vin, decision, role in values:
        used = -decision if swap_decision else decision
        found.append(residue.Sample(vin, used, gain * vin - decision * plan.VREF + offset,
                                    judged=role in ("judged", "offset"), offset=role == "offset"))
    return found


def test_ideal_stage_has_no_error():
    assert residue.worst_pct(stage_samples(), plan.VREF) == pytest.approx(0, abs=1e-12)


def test_gain_error_gives_known_percentage():
    # 1 % low gain leaves 0.02 * 0.396 V = 7.92 mV, 0.99 % of 0.8 V
    assert residue.worst_pct(stage_samples(gain=1.98), plan.VREF) == pytest.approx(0.99, rel=1e-9)


def test_static_offset_is_removed():
    assert residue.worst_pct(stage_samples(offset=0.02), plan.VREF) == pytest.approx(0, abs=1e-12)
    assert residue.static_offset(stage_samples(offset=0.02), plan.VREF) == pytest.approx(0.02)


def test_swapped_decision_sign_is_caught():
    # judged against the stage's own D, a swapped D shows as a whole Vref of error
    assert residue.worst_pct(stage_samples(swap_decision=True), plan.VREF) == pytest.approx(100, rel=1e-9)


def test_worst_is_the_largest_magnitude_in_either_order():
    samples = [residue.Sample(0.0, 0, 0.0, offset=True), residue.Sample(0.2, 0, 0.4008), residue.Sample(-0.2, 0, -0.4024)]
    assert residue.worst_pct(samples, plan.VREF) == pytest.approx(0.3, rel=1e-6)
    swapped = [samples[0], samples[2], samples[1]]
    assert residue.worst_pct(swapped, plan.VREF) == pytest.approx(0.3, rel=1e-6)


def test_function_errors_count_wrong_decisions_and_large_errors():
    good = stage_samples()
    assert residue.function_errors(good, plan.VREF) == 0
    wrong = good + [residue.Sample(0.3, 0, 0.6)]  # D = 0 at 0.3 V would need 0.6 V of residue
    assert residue.function_errors(wrong, plan.VREF) == 1
    far = good + [residue.Sample(0.05, 0, 0.1 + 0.017)]  # 17 mV is beyond 2 % of 0.8 V
    assert residue.function_errors(far, plan.VREF) == 1
    near = good + [residue.Sample(0.05, 0, 0.1 + 0.015)]
    assert residue.function_errors(near, plan.VREF) == 0


def test_decision_codes():
    assert [residue.decision_of(bits) for bits in ((0, 0), (0, 1), (1, 0))] == [-1, 0, 1]
    with pytest.raises(ValueError):
        residue.decision_of((1, 1))


def test_offset_sample_must_be_unique():
    samples = stage_samples() + [residue.Sample(0.0, 0, 0.0, offset=True)]
    with pytest.raises(ValueError):
        residue.worst_pct(samples, plan.VREF)


# FEEDTHROUGH

def test_feedthrough_known_level():
    clean = [0.1 * math.sin(index) for index in range(40)]
    disturbed = [value + (0.0016 if index == 7 else 0.0) for index, value in enumerate(clean)]
    assert feedthrough.peak_dbfs(disturbed, clean) == pytest.approx(-47.959, abs=1e-3)
    assert feedthrough.peak_dbfs(clean, disturbed) == pytest.approx(-47.959, abs=1e-3)
    doubled = [value + (0.0032 if index == 7 else 0.0) for index, value in enumerate(clean)]
    assert feedthrough.peak_dbfs(doubled, clean) == pytest.approx(-47.959 + 6.0206, abs=1e-3)


def test_feedthrough_picks_the_largest_difference_in_either_order():
    clean = [0.0] * 4
    assert feedthrough.peak_dbfs([0.001, -0.004, 0.002, 0.0], clean) == pytest.approx(20 * math.log10(0.01))
    assert feedthrough.peak_dbfs([0.0, 0.002, -0.004, 0.001], clean) == pytest.approx(20 * math.log10(0.01))


def test_feedthrough_rejects_unequal_or_empty_runs():
    with pytest.raises(ValueError):
        feedthrough.peak_dbfs([0.0, 0.1], [0.0])
    with pytest.raises(ValueError):
        feedthrough.peak_dbfs([], [])


# WAVEFORMS AND POWER

def write_columns(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_read_interpolate_and_cross(tmp_path):
    file = tmp_path / "waves.txt"
    write_columns(file, [(0.0, 0.0, 0.0, 1.0), (1.0, 1.0, 1.0, 1.0), (2.0, 0.0, 2.0, 1.0), (3.0, 1.0, 3.0, 1.0)])
    run = waves.read(file, ["square", "flat"])
    assert run.at("square", 0.25) == pytest.approx(0.25)
    assert run.crossings("square", 0.5) == pytest.approx([0.5, 2.5])
    assert run.crossings("square", 0.5, rising=False) == pytest.approx([1.5])
    assert run.average("square", 0.0, 2.0) == pytest.approx(0.5)


def test_power_sign_and_scale(tmp_path):
    file = tmp_path / "supply.txt"
    write_columns(file, [(0.0, -1e-3), (1e-6, -1e-3), (2e-6, -3e-3)])
    run = waves.read(file, ["ivdd"])
    assert power.average_power(run, "ivdd", 1.2, 0.0, 1e-6) == pytest.approx(1.2e-3)
    assert power.average_power(run, "ivdd", 1.2, 0.0, 2e-6) == pytest.approx(1.2e-3 * 1.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt", ["a"])


def test_garbled_lines_fail(tmp_path):
    file = tmp_path / "bad.txt"
    file.write_text("0.0 1.0\n1.0 nonsense\n")
    with pytest.raises(waves.WaveError):
        waves.read(file, ["a"])
    file.write_text("0.0 1.0 2.0\n")
    with pytest.raises(waves.WaveError):
        waves.read(file, ["a"])
    file.write_text("")
    with pytest.raises(waves.WaveError):
        waves.read(file, ["a"])


def test_window_outside_the_run_fails(tmp_path):
    file = tmp_path / "short.txt"
    write_columns(file, [(0.0, 0.0), (1.0, 0.0)])
    run = waves.read(file, ["a"])
    with pytest.raises(waves.WaveError):
        run.at("a", 2.0)
    with pytest.raises(waves.WaveError):
        run.average("a", 0.5, 1.5)


# SEARCH AGAINST SWEEP

def test_search_compare_known_answers():
    from measure.search_bench import compare, lowest
    assert lowest(0b0000_0000_1110_0000) == 5
    assert lowest(0) is None
    assert compare(5, True, 0b1110_0000) == 0
    assert compare(7, True, 0b1110_0000) == 2
    assert compare(3, True, 0b1110_0000) == 2


def test_search_compare_when_nothing_passes():
    from measure.search_bench import BenchError, compare
    with pytest.raises(BenchError):
        compare(0, False, 0)
    with pytest.raises(BenchError):
        compare(15, True, 0)
    with pytest.raises(BenchError):
        compare(0, False, 1 << 15)


# STAGE FIGURES

def stage_run(done_period=57.0, sign=1, second_done=None, vdd=1.2):
    """A synthetic 10-bit segment: an ideal stage whose done rises in the given period."""
    from measure import stage_post
    segment = plan.segments("stage")[0]
    samples = dict(zip(segment.sample_periods(), plan.step_sequence()))

    def decision(vin):
        return 1 if vin > 0.1 else -1 if vin < -0.1 else 0

    def levels(moment):
        index = int((moment - segment.start) // segment.period)
        tick = int((moment - segment.start - index * segment.period) // segment.tick)
        rises = [segment.period_start(done_period)] + ([segment.period_start(second_done)] if second_done else [])
        done = vdd if moment >= rises[0] and not (second_done and rises[0] + segment.period <= moment < rises[1]) else 0.0
        vin = samples.get(index - 1 if tick < 2 else index, (0.0, ""))[0]
        held = samples.get(index - 1, (0.0, ""))[0]
        d = decision(held) * sign
        residue = 2 * held - decision(held) * plan.VREF
        bits = {1: (vdd, 0.0), 0: (0.0, vdd), -1: (0.0, 0.0)}[d]
        ph1 = vdd if tick < 2 else 0.0
        return {"holdp": 0.6 + residue / 2, "holdn": 0.6 - residue / 2, "d1": bits[0], "d0": bits[1], "done": done,
                "ph1": ph1, "ivdd": -1e-4, "code3": vdd, "code2": 0.0, "code1": 0.0, "code0": 0.0,
                "outp": 0.6 + vin, "outn": 0.6 - vin}

    time = [segment.start + step * segment.tick / 8 for step in range(int(segment.end / (segment.tick / 8)) - 80)]
    time = [0.0] + [moment for moment in time if moment > 0]
    rows = [levels(moment) for moment in time]
    return waves.Waves(time, {name: [row[name] for row in rows] for name in stage_post.COLUMNS}), segment


def test_stage_figures_of_an_ideal_stage():
    from measure import stage_post
    run, segment = stage_run()
    found = stage_post.segment_figures(run, segment, plan.pd_release(), 1.2)
    assert found["calibrated"] and found["errors"] == 0
    assert found["residue_pct"] == pytest.approx(0, abs=1e-6)
    assert found["cal_clocks"] == pytest.approx(57 + (segment.start - plan.pd_release()) / segment.period, abs=0.02)
    assert found["code"] == 8
    assert found["power_w"] == pytest.approx(1.2e-4)


def test_stage_figures_catch_a_swapped_decision():
    from measure import stage_post
    run, segment = stage_run(sign=-1)
    found = stage_post.segment_figures(run, segment, plan.pd_release(), 1.2)
    assert found["errors"] > 0
    assert found["residue_pct"] == pytest.approx(100, rel=1e-3)


def test_stage_figures_when_done_never_rises():
    from measure import stage_post
    run, segment = stage_run(done_period=10_000)
    found = stage_post.segment_figures(run, segment, plan.pd_release(), 1.2)
    assert not found["calibrated"] and found["cal_clocks"] is None and found["errors"] >= 1


def test_stage_figures_count_a_second_rise_of_done():
    from measure import stage_post
    run, segment = stage_run(done_period=40, second_done=50)
    found = stage_post.segment_figures(run, segment, plan.pd_release(), 1.2)
    assert found["errors"] == 1


# STIMULUS

def source_levels(bench, name):
    import io
    from measure import stimulus
    text = io.StringIO()
    stimulus.write(bench, text)
    lines = text.getvalue().split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    body = []
    for line in lines[start + 1:]:
        if not line.startswith("+ ") or line == "+ )":
            break
        body += line[2:].split()
    return body[1::2]


def test_ten_bit_benches_keep_the_mode_pin_low():
    for bench in ("search", "bias_open"):
        assert "{vdd}" not in source_levels(bench, "VMODE"), bench
    assert source_levels("stage", "VMODE")[-1] == "{vdd}"


def test_search_deck_loads_the_logic_from_the_project():
    from measure import search_bench
    text = search_bench.stage_text()
    assert "$ROOT" not in text and str(search_bench.ROOT / "build/rtl/lazmdac_cosim.so") in text
    assert all(line.split()[1].startswith("/") for line in text.split("\n") if line.startswith(".include"))
    assert search_bench.ERRORS.search("Message: d_cosim failed to load simulation binary x.so.")
