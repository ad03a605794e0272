"""Short stage deck: the analog stage driven at the logic's timing, with fixed codes and no search.

python3 -m measure.cycle [--corner tt] [--mode 10b] [--codes 15,0] [--wake 16] [--inputs 0,0.396] [--seed 9] > deck.sp

The deck reproduces a tested cycle or a conversion in a few periods of the stage's own phases, with the
next stage's load, the stage-2 source and the code changes that the search makes."""

import argparse
import dataclasses

from pathlib import Path

from .plan import EDGE, LOGIC_DELAY, NEXT_CLOSE, NEXT_OPEN, SOURCE_HOLD, SOURCE_OHMS, SOURCE_SETTLE, TICK, VCM
from .stimulus import HIGH, differential, pwl

# process, cap and res corner, supply, temperature
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ss_cold": ("ss", "wcs", 1.08, 0),
    "ff_cold": ("ff", "bcs", 1.32, 0),
    "ff_hot": ("ff", "bcs", 1.08, 85),
    "ss_bcs": ("ss", "bcs", 1.2, 27),
    "ff_wcs": ("ff", "wcs", 1.2, 27),
}
SETTLE_PERIODS = 4
TESTED_PERIODS = 4
START = 2                # ticks before period 0
ROOT = Path(__file__).resolve().parent.parent


@dataclasses.dataclass
class Period:
    code: int
    tested: bool = False
    positive: bool = False
    vin: float = 0.0


def schedule(codes, wake, inputs):
    periods = [Period(15) for _ in range(wake)]
    for code in codes:
        periods += [Period(code) for _ in range(SETTLE_PERIODS)]
        periods += [Period(code, True, index % 2 == 0) for index in range(TESTED_PERIODS)]
    periods += [Period(codes[-1], vin=vin) for vin in inputs]
    return periods + [Period(codes[-1]) for _ in range(2)]


def level(flag):
    return HIGH if flag else 0


def logic_wave(tick, periods, value):
    """A logic output that holds value(period, tick index) through each tick, moving LOGIC_DELAY after the edge."""
    points = [(0.0, 0)]
    for number, period in enumerate(periods):
        for index in range(4):
            edge = (START + 4 * number + index) * tick + LOGIC_DELAY
            points += [(edge, points[-1][1]), (edge + EDGE / 2, level(value(period, index)))]
    return points


def models(process, cap, seed):
    """The kit's model sections, and with a seed the mismatch sections that sign-off loads for that sample.

    Every section that sign-off loads is loaded here, in its order, because each draw takes the next number
    of one random sequence. The devices then draw what they draw in the stage bench's run of that sample."""
    if seed is None:
        return [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerCAP.lib cap_{cap}",
                ".option method=gear reltol=1e-3 trtol=7"]
    diode = process if process in ("ss", "ff") else "tt"
    return [f".lib cornerMOSlv.lib mos_{process}_mismatch", f".lib cornerMOShv.lib mos_{process}_mismatch",
            f".lib cornerRES.lib res_{cap}_mismatch", f".lib cornerCAP.lib cap_{cap}_mismatch",
            f".lib cornerHBT.lib hbt_{cap}_mismatch", f".lib cornerDIO.lib dio_{diode}", ".include sg13g2_bondpad.lib",
            f".option seed={seed} method=gear reltol=1e-3 trtol=7"]


def deck(corner, mode, codes, wake, inputs, periods=None, seed=None):
    process, cap, vdd, temp = CORNERS[corner]
    tick = TICK[mode]
    periods = periods or schedule(codes, wake, inputs)
    start = lambda number: (START + 4 * number) * tick

    lines = [f"lazmdac short stage deck: {mode} mode, codes {codes}, {corner}" + (f", mismatch seed {seed}" if seed else ""),
             f".param vdd={vdd}", f".temp {temp}", *models(process, cap, seed),
             f".include {ROOT / 'spice/lazmdac.sp'}", f".include {ROOT / 'bench/nextstage.sp'}",
             "VDD vdd 0 {vdd}", "VREFP refp_src 0 0.8", "VREFN refn_src 0 0.4", "VVCM vcm_src 0 0.6",
             "RREFP refp_src vrefp 20", "RREFN refn_src vrefn 20", "RVCM vcm_src vcm 20", "IBIAS 0 ibias 10u"]

    # logic outputs
    sources = [("VPH1", "l_ph1", logic_wave(tick, periods, lambda period, index: index < 2)),
               ("VCAL", "l_cal", logic_wave(tick, periods, lambda period, index: period.tested)),
               ("VPOL", "l_pol", logic_wave(tick, periods, lambda period, index: period.tested and period.positive)),
               ("VSTROBE", "l_strobe", logic_wave(tick, periods, lambda period, index: period.tested and index == 3))]
    for bit in range(1, 16):
        sources.append((f"VT{bit}", f"l_t{bit}_n", logic_wave(tick, periods, lambda period, index, bit=bit: period.code < bit)))
    lines += ["VEN l_en 0 {vdd}", f"VMSEL l_msel 0 {'{vdd}' if mode == '8b' else 0}"]

    # stage-2 source: holds through our phi1 and past the opening of our input switches, vcm in our phi2.
    # The sensor holds each level through the whole period, as in the stage bench.
    drive = [(0.0, 0.0)]
    for number, period in enumerate(periods):
        rise, fall = start(number) + SOURCE_SETTLE, start(number) + 2 * tick + SOURCE_HOLD
        drive += [(rise, drive[-1][1]), (rise + EDGE, period.vin)]
        if mode == "10b":
            drive += [(fall, period.vin), (fall + EDGE, 0.0)]
    active = ("src_rp", "src_rn") if mode == "10b" else ("src_sp", "src_sn")
    idle = ("src_sp", "src_sn") if mode == "10b" else ("src_rp", "src_rn")
    sources += [("VINP", active[0], differential(drive, 1)), ("VINN", active[1], differential(drive, -1))]
    lines += [f"VQP {idle[0]} 0 {VCM}", f"VQN {idle[1]} 0 {VCM}"]

    # next stage: samples in our phi2, fixes its charge just after our period ends, reset in tick 1
    sample, reset = [(0.0, 0)], [(0.0, 0)]
    for number in range(len(periods)):
        begin = start(number)
        sample += [(begin + 2 * tick + NEXT_CLOSE, 0), (begin + 2 * tick + NEXT_CLOSE + EDGE, "{vdd+0.6}"),
                   (begin + 4 * tick + NEXT_OPEN - EDGE, "{vdd+0.6}"), (begin + 4 * tick + NEXT_OPEN, 0)]
        reset += [(begin + tick + 0.2e-9, 0), (begin + tick + 0.2e-9 + EDGE, "{vdd+0.6}"),
                  (begin + 2 * tick - 0.2e-9 - EDGE, "{vdd+0.6}"), (begin + 2 * tick - 0.2e-9, 0)]
    sources += [("VNXS", "nxs", sample), ("VNXR", "nxr", reset)]
    lines += [pwl(name, node, points) for name, node, points in sources]

    lines += [f"RRP src_rp inp_res {SOURCE_OHMS['10b']}", f"RRN src_rn inn_res {SOURCE_OHMS['10b']}",
              f"RSP src_sp inp_sen {SOURCE_OHMS['8b']}", f"RSN src_sn inn_sen {SOURCE_OHMS['8b']}",
              "XDUT inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias",
              "+ l_ph1 l_cal l_pol l_strobe l_en l_msel " + " ".join(f"l_t{bit}_n" for bit in range(1, 16)),
              "+ hi lo settled vdd 0 lazmdac_analog",
              "XNEXT outp outn holdp holdn vcm nxs nxr vdd 0 nextstage"]

    stop = start(len(periods))
    names = "outp outn holdp holdn settled hi lo xdut.samp_p xdut.samp_n xdut.xcore.sum_p xdut.xcore.sum_n xdut.xcore.vcmfb xdut.vcmi vdd#branch"
    lines += [f".tran 50p {stop:.6e} 0 {min(5e-9, tick / 2):.3e} uic", ".control", "set num_threads=1",
              f"save {names}", "run", f"wrdata cycle_waves.txt {names}", ".endc", ".end"]

    # the schedule, for the post-processing
    lines.insert(1, "* schedule: " + " ".join(f"{p.code}{'T+' if p.tested and p.positive else 'T-' if p.tested else ''}"
                                              f"{'@' + format(p.vin, 'g') if p.vin else ''}" for p in periods))
    lines.insert(2, f"* tick {tick:g} start {START}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--mode", default="10b", choices=sorted(TICK))
    parser.add_argument("--codes", default="15")
    parser.add_argument("--wake", type=int, default=16)
    parser.add_argument("--inputs", default="0,0.396,-0.396,0.11,0.09,-0.09,-0.11")
    parser.add_argument("--seed", type=int, help="mismatch sample, as sign-off's SIGNOFF_SEED")
    options = parser.parse_args()
    codes = [int(code) for code in options.codes.split(",")]
    inputs = [float(value) for value in options.inputs.split(",")] if options.inputs else []
    print(deck(options.corner, options.mode, codes, options.wake, inputs, seed=options.seed), end="")


if __name__ == "__main__":
    main()
