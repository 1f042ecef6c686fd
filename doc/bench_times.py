#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py  run time of each bench in a signoff run folder
# ------------------------------------------------------------------------------
"""Sums, per bench, the time from the first to the last file written in each of its run folders.

Every ngspice run keeps one thread, so a run's span is its CPU time plus what it
waited for the machine; the table says which run it read.
"""

import argparse
import sys
from pathlib import Path


class TimesError(Exception):
    """The run folder holds no bench runs to time."""


def run_span(folder):
    """Seconds from the oldest to the newest file in one run folder (links by their own time)."""
    stamps = [path.lstat().st_mtime for path in Path(folder).iterdir() if path.is_file() or path.is_symlink()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    return max(stamps) - min(stamps)


def bench_times(spec):
    """{bench: (runs, seconds)} over the run folders under spec/BENCH/RUN."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if runs:
            times[bench.name] = (len(runs), sum(run_span(run) for run in runs))
    if not times:
        raise TimesError(f"{spec} holds no bench runs")
    return times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", help="a signoff run's spec folder, e.g. build/signoff/intwake/spec")
    args = parser.parse_args()
    try:
        print("| Bench | Runs | Run time (min) |")
        print("|---|---|---|")
        total = 0.0
        for spec in args.spec:
            for bench, (runs, seconds) in bench_times(spec).items():
                total += seconds
                print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
        print(f"| total | | {total / 60:.1f} |")
    except (TimesError, OSError) as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
