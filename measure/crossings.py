"""Block benches and the short stage deck at the crossings outside the locked corners.

python3 -m measure.crossings [--jobs 2] [--only NAME,...] > build/crossings/table.md"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/crossings"
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", re.M)

# name, process, cap corner, supply, temperature
CROSSINGS = [
    ("ss_1v08_0c_typ", "ss", "typ", 1.08, 0),
    ("ff_1v08_85c", "ff", "bcs", 1.08, 85),
    ("ss_cap_bcs", "ss", "bcs", 1.2, 27),
    ("ff_cap_wcs", "ff", "wcs", 1.2, 27),
]

# the shortest bench of each block, as a deck under bench/
DECKS = ["switch_ron", "comparator_decision", "sense_threshold", "ota_gain", "bias_code", "stability",
         "core_stability", "subdac_wait"]


# figures of each bench that the table shows; a figure printed more than once shows its range
SHOWN = {
    "switch_ron": ["ron_max_ohm"],
    "comparator_decision": ["threshold_mv", "decision_ns", "kickback_mv"],
    "sense_threshold": ["threshold_pos_mv", "threshold_neg_mv", "threshold_pos_cmdown_mv", "threshold_pos_cmup_mv",
                        "threshold_neg_cmdown_mv", "threshold_neg_cmup_mv", "threshold_bracketed"],
    "ota_gain": ["a0_low_db", "a0_high_db", "vds_margin_mv"],
    "bias_code": ["step_ratio", "mode_ratio_code0", "mode_ratio_code15", "idd_pd_na"],
    "stability": ["pm_diff_deg", "pm_cm_deg"],
    "core_stability": ["pm_diff_deg"],
    "booster": ["pm_min_deg"],
    "subdac_wait": ["failures", "residue_error_max_pct"],
}


def shown(name, figures):
    """name = value, or name = low to high, for the figures that the table keeps."""
    values = {}
    for key, value in figures:
        if name in SHOWN and key not in SHOWN[name]:
            continue
        values.setdefault(key, []).append(float(value))
    parts = []
    for key, found in values.items():
        low, high = min(found), max(found)
        parts.append(f"{key} = {low:.4g}" if low == high else f"{key} = {low:.4g} to {high:.4g}")
    return "; ".join(parts)


def corner_deck(text, process, cap, vdd, temp):
    text = re.sub(r"^\.lib cornerMOSlv\.lib mos_\w+", f".lib cornerMOSlv.lib mos_{process}", text, flags=re.M)
    text = re.sub(r"^\.lib cornerCAP\.lib cap_\w+", f".lib cornerCAP.lib cap_{cap}", text, flags=re.M)
    text = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
    text = re.sub(r"^\.temp .*\n", "", text, flags=re.M)
    lines = text.split("\n")
    lines.insert(1, f".temp {temp}")
    return "\n".join(lines).replace("../spice/", f"{ROOT}/spice/")


def spiceinit(folder):
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")


def run_deck(crossing, name):
    label, process, cap, vdd, temp = crossing
    folder = WORK / label / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(corner_deck((ROOT / f"bench/{name}.sp").read_text(), process, cap, vdd, temp))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = done.returncode != 0 or ERRORS.search(log)
    return label, name, "failed" if failed else "", FIGURE.findall(log)


def run_booster(crossing):
    label, process, cap, vdd, temp = crossing
    folder = WORK / label / "booster"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "header.sp").write_text(f".lib cornerMOSlv.lib mos_{process}\n.lib cornerCAP.lib cap_{cap}\n"
                                      f".param vdd={vdd}\n.temp {temp}\n")
    (folder / "netlist.sp").write_text(f".include {ROOT}/spice/core.sp\n.include {ROOT}/spice/bias.sp\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd),
                   "SIGNOFF_HEADER": str(folder / "header.sp"), "SIGNOFF_NETLIST": str(folder / "netlist.sp"),
                   "SIGNOFF_CORNER": label}
    done = subprocess.run([sys.executable, "-m", "measure.booster_bench"], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    (folder / "figures.txt").write_text(done.stdout + done.stderr)
    return label, "booster", "" if done.returncode == 0 else "failed", FIGURE.findall(done.stdout)


def run_cycle(crossing):
    """The short stage deck: a wake, codes 15, 9 and 0, then steps at code 0."""
    label, process, cap, vdd, temp = crossing
    folder = WORK / label / "cycle"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    from .cycle import deck
    text = deck("tt", "10b", [15, 9], 16, [0.0, 0.396, -0.396, 0.11, -0.11])
    text = corner_deck(text, process, cap, vdd, temp)
    (folder / "cycle.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "cycle.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "cycle.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        return label, "cycle", "failed", []
    table = subprocess.run([sys.executable, "-m", "measure.cycle_post", str(folder / "cycle.sp")], cwd=ROOT,
                           capture_output=True, text=True)
    (folder / "table.txt").write_text(table.stdout + table.stderr)
    return label, "cycle", "" if table.returncode == 0 else "failed", cycle_figures(table.stdout)


def cycle_figures(table):
    """Tested periods that pass, worst phi2 common mode of the tested periods, and each input's decision and residue
    error against 2 Vin - D Vref for the decision taken."""
    rows = [line.split() for line in table.splitlines()[1:] if line.split()]
    tested = [row for row in rows if "T" in row[1]]
    figures = []
    for code in sorted({row[1].rstrip("T+-") for row in tested}, key=int):
        mine = [row for row in tested if row[1].rstrip("T+-") == code]
        figures.append((f"code{code}_passes", str(sum(int(row[6]) for row in mine))))
    if tested:
        figures.append(("tested_cm_error_mv", f"{max(abs(float(row[3]) - 0.6) for row in tested) * 1000:.1f}"))
    for row in rows:
        if "@" in row[1]:
            vin = float(row[1].split("@")[1])
            decision = int(row[7]) - int(row[8])
            expected = 2 * vin - decision * 0.4
            label = row[1].split("@")[1]
            figures.append((f"decision_at_{label}", str(decision)))
            figures.append((f"residue_error_at_{label}_mv", f"{(float(row[9]) - expected) * 1000:.2f}"))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default="")
    options = parser.parse_args()
    wanted = set(options.only.split(",")) - {""}
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for crossing in CROSSINGS:
            for name in DECKS:
                if not wanted or name in wanted:
                    jobs.append(pool.submit(run_deck, crossing, name))
            if not wanted or "booster" in wanted:
                jobs.append(pool.submit(run_booster, crossing))
            if not wanted or "cycle" in wanted:
                jobs.append(pool.submit(run_cycle, crossing))
        results = [job.result() for job in jobs]

    print("| Crossing | Bench | Figures |")
    print("|---|---|---|")
    status = 0
    for label, name, failed, figures in results:
        text = failed or shown(name, figures)
        print(f"| {label} | {name} | {text} |")
        status |= bool(failed)
    return status


if __name__ == "__main__":
    sys.exit(main())
