# ----------------------------------------------------------------------------
# times.py    each bench's time in a signoff run
# ----------------------------------------------------------------------------
"""Each bench's time, from the files of its runs in a signoff run folder."""

import argparse
import sys
from pathlib import Path


# --- Runs ---
# A run's time is from its first file written to its last (the deck and header at the start, the
# command's log at the end); runs go side by side, so a bench's time is its longest run's.
def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(stamps) - min(stamps) if len(stamps) > 1 else None


def bench_times(spec):
    """{bench: (runs, longest run's seconds, all runs' seconds)}"""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.rglob("*")) if folder.is_dir()]
        runs = [seconds for seconds in runs if seconds is not None]
        if runs:
            found[bench.name] = (len(runs), max(runs), sum(runs))
    return found


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60)):2d} s"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    args = parser.parse_args()
    spec = args.folder / "spec"
    found = bench_times(spec) if spec.is_dir() else {}
    if not found:
        print(f"times: {spec} holds no bench runs", file=sys.stderr)
        sys.exit(1)
    for bench, (runs, longest, total) in sorted(found.items(), key=lambda item: -item[1][1]):
        print(f"   {bench:24s} {runs:3d} runs, longest {minutes(longest)}, all {minutes(total)}")
