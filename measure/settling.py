"""Residue error at mid-phi2 and at the end of phi2, code by code, in the short stage deck.

python3 -m measure.settling --corner tt --codes 8,9,10,11 > build/settling/tt/table.txt

With the loop's unity gain above 200 MHz, single-pole settling leaves nothing of the step at mid-phi2 that
the end of phi2 would remove, so the two errors agree. A slow tail (a booster doublet, a common-mode move)
shows as an error at mid-phi2 that the end of phi2 has reduced."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import waves
from .cycle_post import COLUMNS
from .cycle import CORNERS, START, Period, deck
from .plan import TICK, VREF

ROOT = Path(__file__).resolve().parent.parent
STEPS = [0.396, -0.396, 0.11, -0.11]
SETTLE = 4
WAKE = 12


def periods(codes):
    schedule = [Period(15) for _ in range(WAKE)]
    for code in codes:
        schedule += [Period(code) for _ in range(SETTLE)]
        schedule += [Period(code, vin=vin) for vin in STEPS]
    return schedule + [Period(codes[-1]) for _ in range(2)]


def ideal(vin, settled):
    """The residue of the sub-ADC decision that the stage took; inside the redundancy either one is right."""
    return min((2 * vin - code * VREF for code in (-1, 0, 1)), key=lambda target: abs(settled - target))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--codes", default="8,9,10,11")
    parser.add_argument("--read-only", action="store_true", help="read the waves of an earlier run")
    options = parser.parse_args()
    codes = [int(code) for code in options.codes.split(",")]
    schedule = periods(codes)

    folder = ROOT / "build/settling" / options.corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")
    (folder / "cycle.sp").write_text(deck(options.corner, "10b", codes, WAKE, [], periods=schedule))
    if not options.read_only:
        done = subprocess.run(["ngspice", "-b", "cycle.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
        (folder / "cycle.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "Timestep too small" in done.stdout + done.stderr:
            sys.exit(f"settling: ngspice failed, see {folder / 'cycle.log'}")

    run = waves.read(folder / "cycle_waves.txt", COLUMNS)
    tick = TICK["10b"]
    diff = lambda when: run.at("outp", when) - run.at("outn", when)
    print("code  vin       ideal     err_mid_mv  err_end_mv  mid_less_end_mv")
    worst = {}
    for number, period in enumerate(schedule):
        if not period.vin:
            continue
        begin = (START + 4 * number) * tick
        final = diff(begin + 4 * tick - 0.05e-9)
        target = ideal(period.vin, final)
        middle, end = diff(begin + 3 * tick) - target, final - target
        print(f"{period.code:4d} {period.vin:+.3f}  {target:+.4f}  {1e3 * middle:10.3f}  {1e3 * end:10.3f}  "
              f"{1e3 * (middle - end):15.3f}")
        worst[period.code] = max(worst.get(period.code, 0.0), abs(middle - end))
    for code in codes:
        print(f"code{code}_tail_mv = {1e3 * worst[code]:.3f}")


if __name__ == "__main__":
    main()
