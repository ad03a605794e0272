"""Writes a bench's PWL sources: python3 -m measure.stimulus BENCH > bench/BENCH_stimulus.inc"""

import sys

from .plan import (EDGE, LOGIC_DELAY, MODE_LEAD, NEXT_CLOSE, NEXT_OPEN, SOURCE_HOLD, SOURCE_SETTLE, VCM, pd_release,
                   segments)

HIGH = "{vdd}"
BOOSTED = "{vdd+0.6}"


def clock(parts):
    """Rising edges from the first tick of the run, each segment at its own rate."""
    points = [(0.0, 0)]
    for number, segment in enumerate(parts):
        rise = segment.tick / 2 if number == 0 else segment.clock_from if segment.clock_from is not None else segment.start
        stop = segment.end + (segment.period if number == len(parts) - 1 else 0.0)
        while rise < stop - segment.tick / 4:
            points += [(rise, 0), (rise + EDGE, HIGH), (rise + segment.tick / 2, HIGH), (rise + segment.tick / 2 + EDGE, 0)]
            rise += segment.tick
    return points


def inputs(segment):
    """Differential input of each sample.

    The stage-2 residue settles from the start of the sampling period and is reset to vcm shortly after
    this stage's input switches open. The sensor holds each level through the whole period."""
    points = [(segment.start, 0.0)]
    for index, (vin, _) in zip(segment.sample_periods(), segment.sequence):
        rise = segment.period_start(index) + SOURCE_SETTLE
        points += [(rise, points[-1][1]), (rise + EDGE, vin)]
        if segment.mode == "10b":
            fall = segment.period_start(index) + 2 * segment.tick + SOURCE_HOLD
            points += [(fall, vin), (fall + EDGE, 0.0)]
    if segment.sequence and segment.mode == "8b":
        last = segment.period_start(segment.sample_periods()[-1] + 1) + SOURCE_SETTLE
        points += [(last, points[-1][1]), (last + EDGE, 0.0)]
    return points


def enables(segment):
    """Next-stage replica: sample during phi2, hold just after its end, reset during tick 1."""
    sample, reset = [], []
    for index in range(segment.wake + len(segment.sequence) + 2):
        begin = segment.period_start(index)
        sample += [(begin + 2 * segment.tick + NEXT_CLOSE, 0), (begin + 2 * segment.tick + NEXT_CLOSE + EDGE, BOOSTED),
                   (begin + 4 * segment.tick + NEXT_OPEN - EDGE, BOOSTED), (begin + 4 * segment.tick + NEXT_OPEN, 0)]
        reset += [(begin + segment.tick + 0.2e-9, 0), (begin + segment.tick + 0.2e-9 + EDGE, BOOSTED),
                  (begin + 2 * segment.tick - 0.2e-9 - EDGE, BOOSTED), (begin + 2 * segment.tick - 0.2e-9, 0)]
    return sample, reset


def sync(parts, release, mode_rise):
    """One-tick sync pulses sampled with the pd release and with the mode pin, so they move no phase."""
    first = parts[0]
    points = [(0.0, 0), (release + EDGE, 0), (release + 2 * EDGE, HIGH)]
    fall = release + first.tick
    points += [(fall, HIGH), (fall + EDGE, 0)]
    if mode_rise:
        tick = parts[-1].tick
        points += [(mode_rise, 0), (mode_rise + EDGE, HIGH), (mode_rise + tick / 2, HIGH), (mode_rise + tick / 2 + EDGE, 0)]
    return points


def differential(points, sign):
    return [(moment, VCM + sign * level / 2) for moment, level in points]


def pwl(name, plus, points):
    words = [f"{moment:.6e} {level if isinstance(level, str) else f'{level:.6g}'}" for moment, level in points]
    lines = [f"{name} {plus} 0 pwl("]
    lines += ["+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "\n".join(lines + ["+ )"])


def phases(segment):
    """ph1 as the logic gives it, for benches that drive the drivers without the logic."""
    points = [(0.0, 0)]
    for index in range(segment.wake + len(segment.sequence) + 2):
        begin = segment.period_start(index) + LOGIC_DELAY
        points += [(begin, 0), (begin + EDGE / 2, HIGH), (begin + 2 * segment.tick, HIGH), (begin + 2 * segment.tick + EDGE / 2, 0)]
    return points


def selects(segment, first_period):
    """sel1 and sel0 stepping through the observe bus's nibbles, each half a period before it is read."""
    from .plan import nibble_reads
    sources = []
    for bit, name in ((1, "sel1"), (0, "sel0")):
        points = [(0.0, 0)]
        for nibble, instant in nibble_reads(segment, first_period):
            level = HIGH if nibble >> bit & 1 else 0
            change = instant - segment.period / 2
            points += [(change, points[-1][1]), (change + EDGE, level)]
        sources.append(pwl(f"VSEL{bit}", name, points))
    return "\n".join(sources) + "\n"


def write(bench, stream):
    parts = segments(bench)
    first = parts[0]
    release = pd_release(first.mode)
    monitor = [part for part in parts if part.mode == "8b"]
    # mode and sync change between the last fast edge and the first slow one, so that edge samples both
    mode_rise = monitor[0].clock_from - MODE_LEAD if monitor and monitor[0] is not first else 0.0
    if not monitor:
        mode = [(0.0, 0), (EDGE, 0)]
    elif monitor[0] is first:
        mode = [(0.0, HIGH)]
    else:
        mode = [(0.0, 0), (mode_rise, 0), (mode_rise + EDGE, HIGH)]
    residue_points = inputs(first) if first.mode == "10b" else [(0.0, 0.0)]
    sensor_points = [(0.0, 0.0)] + (inputs(monitor[0]) if monitor else [])
    if bench.startswith("feedthrough"):
        sources = [("VPH1", "l_ph1", phases(first))]
    else:
        sources = [("VCLK", "clk4x", clock(parts)), ("VPD", "pd", [(0.0, HIGH), (release, HIGH), (release + EDGE, 0)]),
                   ("VMODE", "mode", mode), ("VSYNC", "sync", sync(parts, release, mode_rise))]
    sources += [("VRESP", "src_rp", differential(residue_points, 1)), ("VRESN", "src_rn", differential(residue_points, -1)),
                ("VSENP", "src_sp", differential(sensor_points, 1)), ("VSENN", "src_sn", differential(sensor_points, -1))]
    sample, reset = [(0.0, 0)], [(0.0, 0)]
    for part in parts:
        more_sample, more_reset = enables(part)
        sample, reset = sample + more_sample, reset + more_reset
    sources += [("VNXS", "nxs", sample), ("VNXR", "nxr", reset)]
    stream.write(f"* Generated by measure/stimulus.py from measure/plan.py for the {bench} bench; edit those and rerun.\n")
    for name, node, points in sources:
        stream.write(pwl(name, node, points) + "\n")
    if bench != "search":
        stream.write(f".param tstop={parts[-1].end:.6e}\n")


if __name__ == "__main__":
    write(sys.argv[1], sys.stdout)
