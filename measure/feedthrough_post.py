"""Figure of the feedthrough benches, from the waveforms of copy A (with the sine) and copy B (without)."""

import os
import sys
from pathlib import Path

from . import feedthrough, plan, waves
from .stage_post import check_phases

COLUMNS = ["holdp_a", "holdn_a", "holdp_b", "holdn_b", "ph1"]


def code_figure(folder, name, segment, vdd):
    run = waves.read(Path(folder) / f"feedthrough_{name}.txt", COLUMNS)
    check_phases(run, segment, vdd)
    reads = [segment.read(index) for index in segment.sample_periods()]
    with_sine = [run.at("holdp_a", when) - run.at("holdn_a", when) for when in reads]
    without = [run.at("holdp_b", when) - run.at("holdn_b", when) for when in reads]
    return feedthrough.peak_dbfs(with_sine, without)


def main(folder, bench, vdd):
    segment = plan.segments(bench)[0]
    found = {name: code_figure(folder, name, segment, vdd) for name in ("top", "bottom")}
    print(f"feedthrough_top_code_dbfs = {found['top']:.4g}")
    print(f"feedthrough_bottom_code_dbfs = {found['bottom']:.4g}")
    print(f"feedthrough_dbfs = {max(found.values()):.4g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bench = Path(folder).parent.name if len(sys.argv) < 2 else sys.argv[1]
    try:
        main(folder, bench, float(os.environ.get("SIGNOFF_VDD", "1.2")))
    except (waves.WaveError, ValueError) as error:
        sys.exit(f"feedthrough_post: {error}")
