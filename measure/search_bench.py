"""Search bench: the product search and the sweep of every code, on one deck at one corner and sample.

Run by the sign-off tool as a command bench; it simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import plan, stimulus, waves

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["done", "obs3", "obs2", "obs1", "obs0"]
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed to load|"
                    r"Cannot open shared library", re.M)


class BenchError(Exception):
    pass


def stage_text():
    """spice/lazmdac.sp with the project's root in place of $ROOT and its includes made absolute.

    signoff fills in $ROOT only in the decks that it runs itself, and d_cosim given the bare name fails
    to load while ngspice goes on without the logic."""
    text = (ROOT / "spice/lazmdac.sp").read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"^\.include\s+(\S+)", lambda found: f".include {ROOT / 'spice' / found[1]}", text, flags=re.M)


def deck_text(header, netlist, sweep, last_code=15, stage="lazmdac.sp"):
    lines = (ROOT / "bench/search.sp").read_text().split("\n")
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line)
        if include and include[1].endswith("spice/lazmdac.sp"):
            line = f".include {stage}"
        elif include:
            line = f".include {(ROOT / 'bench' / include[1]).resolve()}"
        body.append(line)
    sweep_level = "{vdd}" if sweep else "0"
    segment = plan.segments("search")[0]
    if sweep:
        reads = plan.sweep_end(last_code)
        stop, selects = segment.period_start(reads + 5), stimulus.selects(segment, reads)
    else:
        # the search result is the low nibble, read with both selects low
        stop, selects = stop_of_search(), "VSEL1 sel1 0 0\nVSEL0 sel0 0 0\n"
    return "\n".join([f"* search bench, sweep = {int(sweep)}", f".include {header}", f".include {netlist}", *body,
                      f".param sweep_level={sweep_level}", f".param tstop={stop:.6e}", selects]) + "\n"


def stop_of_search():
    """The product search is over long before the sweep; its run stops once L can be read."""
    segment = plan.segments("search")[0]
    return segment.period_start(plan.SEARCH_RUN_PERIODS)


def simulate(folder, header, netlist, sweep, last_code=15):
    name = f"sweep_{last_code}" if sweep else "search"
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    deck = place / f"{name}.sp"
    (place / "lazmdac.sp").write_text(stage_text())
    text = deck_text(header, netlist, sweep, last_code).replace(".end\n", "")
    deck.write_text(text + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True, timeout=1800)
    (place / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERRORS.search(done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on the {name} run; see {place / (name + '.log')}")
    return waves.read(place / "search_waves.txt", COLUMNS)


def word(run, reads, vdd):
    """The observe bus, read a nibble at a time as the bench steps the select inputs."""
    value = 0
    for nibble, when in reads:
        value |= sum(int(run.at(f"obs{bit}", when) > vdd / 2) << bit for bit in range(4)) << 4 * nibble
    return value


def lowest(mask):
    return next((code for code in range(16) if mask >> code & 1), None)


def compare(search_result, search_done, pass_map):
    """Codes between the search result and the sweep's lowest passing code.

    A sweep in which no code passes, or a search that never ends, leaves nothing to compare, so the
    bench gives no figure rather than a zero."""
    found = lowest(pass_map)
    if found is None:
        raise BenchError("the sweep found no passing code, so the search has nothing to be compared with")
    if not search_done:
        raise BenchError(f"the search never raised done, while the sweep's lowest passing code is {found}")
    return abs(search_result - found)


def main():
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    segment = plan.segments("search")[0]
    searched = simulate(folder, header, netlist, sweep=False)
    early = stop_of_search() - segment.tick
    result, done = word(searched, [(0, early)], vdd), searched.at("done", early) > vdd / 2

    # The sweep tests codes in rising order, so it can stop after the search result's margin code. Only
    # when no code up to there passes does it run to code 15.
    last = min(result + 1, 15)
    swept = simulate(folder, header, netlist, sweep=True, last_code=last)
    pass_map = word(swept, plan.nibble_reads(segment, plan.sweep_end(last)), vdd)
    if lowest(pass_map) is None and last < 15:
        last = 15
        swept = simulate(folder, header, netlist, sweep=True, last_code=last)
        pass_map = word(swept, plan.nibble_reads(segment, plan.sweep_end(last)), vdd)
    print(f"search_result = {result}")
    print(f"search_done = {int(done)}")
    print(f"sweep_last_code = {last}")
    print(f"sweep_map = {pass_map}")
    print(f"sweep_code0_passes = {pass_map & 1}")
    print(f"sweep_lowest = {lowest(pass_map) if lowest(pass_map) is not None else -1}")
    print(f"search_error_codes = {compare(result, done, pass_map)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.WaveError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"search_bench: {error}")
