"""Per-period table of a short stage deck: python3 -m measure.cycle_post DECK [WAVES]"""

import re
import sys
from pathlib import Path

from . import waves

COLUMNS = ["outp", "outn", "holdp", "holdn", "settled", "hi", "lo", "samp_p", "samp_n", "sum_p", "sum_n",
           "vcmfb", "vcmi", "ivdd"]


def read_schedule(deck):
    text = Path(deck).read_text()
    entries = re.search(r"^\* schedule: (.*)$", text, re.M)[1].split()
    tick, start = re.search(r"^\* tick (\S+) start (\d+)$", text, re.M).groups()
    vdd = float(re.search(r"^\.param vdd=(\S+)$", text, re.M)[1])
    return entries, float(tick), int(start), vdd


def main(deck, wave_file):
    entries, tick, start, vdd = read_schedule(deck)
    run = waves.read(wave_file, COLUMNS)
    diff = lambda when: run.at("outp", when) - run.at("outn", when)
    cm = lambda when: (run.at("outp", when) + run.at("outn", when)) / 2
    print("period entry   phi2cm_start phi2cm_mid  diff_strobe diff_end  settled  hi lo  hold      supply_ua")
    for number, entry in enumerate(entries[:-1]):
        begin = (start + 4 * number) * tick
        strobe, end = begin + 3 * tick + 0.3e-9, begin + 4 * tick
        hold = run.at("holdp", end + tick / 2) - run.at("holdn", end + tick / 2)
        bits = [int(run.at(name, begin + 3 * tick) > vdd / 2) for name in ("hi", "lo")]
        supply = -1e6 * run.average("ivdd", begin, end)
        print(f"{number:6d} {entry:8s} {cm(begin + 2 * tick + 0.5e-9):10.4f} {cm(begin + 3 * tick):10.4f} "
              f"{diff(strobe):11.4f} {diff(end - 0.1e-9):9.4f} {int(run.at('settled', end - 0.1e-9) > vdd / 2):6d} "
              f"{bits[0]:4d} {bits[1]:2d} {hold:9.4f} {supply:9.1f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else Path(sys.argv[1]).parent / "cycle_waves.txt")
