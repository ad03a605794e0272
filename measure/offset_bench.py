"""Tested periods at code 14 with the OTA's offset forced in each polarity, in the short stage deck.

A command bench: python3 -m measure.offset_bench, with SIGNOFF_DIR and SIGNOFF_HEADER set.

The stage converts with the margin code, one above the lowest passing code, so code 14 must pass with the
offset that mismatch can give the OTA, or the margin code would be past 15. The offset is forced by a
source in series with the gate of XM1 in a copy of the netlist; the product cells are not changed."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .cycle import deck

ROOT = Path(__file__).resolve().parent.parent
OFFSET = 9e-3           # 3 sigma at the OTA input, rounded up from the input pair's Pelgrom figure
CODES = [15, 14]
WAKE = 12
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", re.M)
FORCED_GATE = re.compile(r"^(XM1 drain_n )inp( tail .*)$", re.M)


class BenchError(Exception):
    pass


def forced_netlist(folder, netlist, offset):
    """The netlist with the OTA's offset forced at XM1's gate; the deck includes it ahead of the cells."""
    text = Path(netlist).read_text()
    if len(FORCED_GATE.findall(text)) != 1:
        raise BenchError(f"{netlist} has no single 'XM1 drain_n inp tail' line to force the offset at")
    forced = folder / "forced_netlist.sp"
    forced.write_text(FORCED_GATE.sub(rf"\1inp_forced\2\nVFORCED inp_forced inp {offset}", text))
    return forced


def deck_text(folder, header, netlist, offset):
    """The short stage deck on the signoff netlist. ngspice keeps the first definition of a subcircuit,
    so the forced copy, included first, stands in for the cells that the deck's own includes define again."""
    text = deck("tt", "10b", CODES, WAKE, [])
    text = re.sub(r"^\.(param vdd=|temp |lib ).*\n", "", text, flags=re.M)
    lines = text.split("\n")
    lines[1:1] = [f".include {header}", f".param vdd={os.environ['SIGNOFF_VDD']}",
                  f".include {forced_netlist(folder, netlist, offset)}"]
    return "\n".join(lines)


def tested_periods(table):
    """(code, settled) of each tested period in the short deck's table."""
    periods = []
    for line in table.splitlines()[1:]:
        words = line.split()
        if len(words) > 6 and "T" in words[1]:
            periods.append((int(words[1].rstrip("T+-")), int(words[6])))
    return periods


def run(folder, header, netlist, offset):
    folder.mkdir(parents=True, exist_ok=True)
    if (Path(os.environ["SIGNOFF_DIR"]) / ".spiceinit").exists():
        shutil.copy(Path(os.environ["SIGNOFF_DIR"]) / ".spiceinit", folder / ".spiceinit")
    (folder / "cycle.sp").write_text(deck_text(folder, header, netlist, offset))
    done = subprocess.run(["ngspice", "-b", "cycle.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "cycle.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchError(f"ngspice failed on {folder / 'cycle.sp'}")
    table = subprocess.run([sys.executable, "-m", "measure.cycle_post", str(folder / "cycle.sp")], cwd=ROOT,
                           capture_output=True, text=True)
    (folder / "table.txt").write_text(table.stdout + table.stderr)
    if table.returncode != 0:
        raise BenchError(f"cannot read the waves of {folder / 'cycle.sp'}")
    periods = tested_periods(table.stdout)
    if len(periods) != 4 * len(CODES):
        raise BenchError(f"{len(periods)} tested periods in {folder / 'table.txt'}, expected {4 * len(CODES)}")
    return periods


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    fails = 0
    try:
        for name, offset in (("plus", OFFSET), ("minus", -OFFSET)):
            periods = run(folder / f"offset_{name}", header, netlist, offset)
            for code in CODES:
                failed = sum(1 for tested, settled in periods if tested == code and not settled)
                print(f"code{code}_fails_{name} = {failed}")
                if code == 14:
                    fails += failed
    except BenchError as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    print(f"code14_fails = {fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
