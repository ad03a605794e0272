"""Figures of the stage bench, from the waveforms that bench/stage.sp writes."""

import os
import sys
from pathlib import Path

from . import plan, power, residue, waves

COLUMNS = ["holdp", "holdn", "d1", "d0", "done", "ph1", "ivdd", "code3", "code2", "code1", "code0", "outp", "outn"]
CAL_LIMIT = 64


def level(run, name, when, vdd):
    return int(run.at(name, when) > vdd / 2)


def check_phases(run, segment, vdd):
    """The bench's sample instants assume the logic's tick count, so check it in the wake, where ph1 always runs."""
    for index in range(2, 6):
        begin = segment.period_start(index)
        if not (level(run, "ph1", begin + segment.tick / 2, vdd) and not level(run, "ph1", begin + 2.5 * segment.tick, vdd)):
            raise waves.WaveError(f"ph1 is not high in tick 0 and low in tick 2 of the period at {begin:.4g} s")


def segment_figures(run, segment, since, vdd):
    found = {"errors": 0}
    rises = [moment for moment in run.crossings("done", vdd / 2) if since < moment < segment.end]
    first_sample = segment.period_start(segment.sample_periods()[0])
    found["calibrated"] = bool(rises) and rises[0] <= first_sample
    if not found["calibrated"]:
        # done never rose before the samples, so the mode has no calibration time
        found["errors"] += 1
        found["cal_clocks"] = None
    else:
        found["cal_clocks"] = (rises[0] - since) / segment.period
        found["errors"] += int(found["cal_clocks"] > CAL_LIMIT) + len(rises) - 1
    samples, cm = [], []
    for index, (vin, role) in zip(segment.sample_periods(), plan.step_sequence()):
        when = segment.read(index)
        decision = residue.decision_of((level(run, "d1", when, vdd), level(run, "d0", when, vdd)))
        value = run.at("holdp", when) - run.at("holdn", when)
        samples.append(residue.Sample(vin, decision, value, judged=role in ("judged", "offset"), offset=role == "offset"))
        start_phi2 = segment.period_start(index) + 2 * segment.tick + 0.5e-9
        cm.append((run.at("outp", start_phi2) + run.at("outn", start_phi2)) / 2)
    found["errors"] += residue.function_errors(samples, plan.VREF)
    found["residue_pct"] = residue.worst_pct(samples, plan.VREF)
    found["offset_mv"] = 1e3 * residue.static_offset(samples, plan.VREF)
    periods = segment.sample_periods()
    found["power_w"] = power.average_power(run, "ivdd", vdd, segment.period_start(periods[0]), segment.period_start(periods[-1] + 1))
    found["code"] = sum(level(run, f"code{bit}", first_sample, vdd) << bit for bit in range(4))
    found["cm_low"], found["cm_high"] = min(cm), max(cm)
    found["tested_cm_error"] = max(abs(value - plan.VCM) for value in tested_cm(run, segment))
    return found


def tested_cm(run, segment):
    """Output common mode at mid-phi2 of every tested period that a whole search makes."""
    found = []
    for step in range(plan.SEARCH_STEPS):
        first = plan.WAKE_CLOCKS + step * plan.TEST_CLOCKS + plan.TEST_CLOCKS // 2
        for index in range(first, first + plan.TEST_CLOCKS // 2):
            when = segment.period_start(index) + 3 * segment.tick
            found.append((run.at("outp", when) + run.at("outn", when)) / 2)
    return found


def main(folder, vdd):
    run = waves.read(Path(folder) / "stage_waves.txt", COLUMNS)
    fast, slow = plan.segments("stage")
    check_phases(run, fast, vdd)
    check_phases(run, slow, vdd)
    first = segment_figures(run, fast, plan.pd_release(), vdd)
    second = segment_figures(run, slow, slow.clock_from, vdd)
    # A mode that never calibrated has stopped converting, so its residue and power are not figures of the stage
    if first["calibrated"]:
        print(f"residue_error_40m_pct = {first['residue_pct']:.5g}")
        print(f"power_40m_mw = {first['power_w'] * 1e3:.5g}")
    if second["calibrated"]:
        print(f"residue_error_2m5_pct = {second['residue_pct']:.5g}")
        print(f"power_2m5_uw = {second['power_w'] * 1e6:.5g}")
    print(f"calibrated_40m = {int(first['calibrated'])}")
    print(f"calibrated_2m5 = {int(second['calibrated'])}")
    # A mode that never calibrated gives no calibration time, so the row fails rather than reading a bound
    if first["calibrated"] and second["calibrated"]:
        print(f"cal_clocks = {max(first['cal_clocks'], second['cal_clocks']):.4g}")
    print(f"function_errors = {first['errors'] + second['errors']}")
    print(f"code_40m = {first['code']}")
    print(f"code_2m5 = {second['code']}")
    print(f"offset_40m_mv = {first['offset_mv']:.4g}")
    print(f"offset_2m5_mv = {second['offset_mv']:.4g}")
    print(f"phi2_start_cm_low_v = {min(first['cm_low'], second['cm_low']):.4g}")
    print(f"phi2_start_cm_high_v = {max(first['cm_high'], second['cm_high']):.4g}")
    print(f"tested_cm_error_40m_mv = {1e3 * first['tested_cm_error']:.4g}")
    print(f"tested_cm_error_2m5_mv = {1e3 * second['tested_cm_error']:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.2")))
    except (waves.WaveError, ValueError) as error:
        sys.exit(f"stage_post: {error}")
