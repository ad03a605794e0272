"""Wall time of each bench run of a signoff run, read from the run folders' file times.

python3 -m measure.bench_times build/signoff/lazmdac"""

import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else None


def main(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        print(f"no run folders under {spec}")
        return 1
    print(f"| Bench | Runs | Longest run | Its corner or sample | All runs |")
    print("|---|---|---|---|---|")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {folder.name: run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()}
        runs = {name: seconds for name, seconds in runs.items() if seconds is not None}
        if not runs:
            continue
        longest = max(runs, key=runs.get)
        print(f"| {bench.name} | {len(runs)} | {runs[longest]:.0f} s | {longest} | {sum(runs.values()):.0f} s |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lazmdac"))
