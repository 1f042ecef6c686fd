#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rewake_sweep.py  table of the rewake gap sweep (make rewake-sweep)
# ------------------------------------------------------------------------------
"""Reads each gap's command.log of the rewake_gap bench and prints one table row a gap.

A folder of the sweep is named gap_<gap>, such as gap_2.15u. A missing log, a gap
that can't be read or a figure that was not printed fails."""

import argparse
import sys
from pathlib import Path

import measure

COLUMNS = ["vout_at_return_v", "t_ready_us", "t_wake_us", "early_wake_pulses"]
HEADER = "| Gap (us) | VOUT at the RF's return (V) | READY (us) | t_wake (us) | Early WAKE pulses |"


def gap_of(folder):
    """The gap in microseconds from a folder named gap_<number>u."""
    name = Path(folder).name
    if not (name.startswith("gap_") and name.endswith("u")):
        raise measure.MeasureError(f"{name} is not a sweep folder gap_<number>u")
    try:
        return float(name[4:-1])
    except ValueError:
        raise measure.MeasureError(f"{name} holds no gap in microseconds") from None


def rows(folders, corner):
    """(gap, figures) for each folder, in order of the gap."""
    found = []
    for folder in folders:
        log = Path(folder) / "spec" / "rewake_gap" / corner / "command.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log} is missing")
        found.append((gap_of(folder), measure.read_printed(log.read_text(), COLUMNS)))
    return sorted(found, key=lambda row: row[0])


def table(found):
    lines = [HEADER, "|---|---|---|---|---|"]
    for gap, figures in found:
        lines.append(f"| {gap:.2f} | {figures['vout_at_return_v']:.3f} | {figures['t_ready_us']:.3f}"
                     f" | {figures['t_wake_us']:.3f} | {figures['early_wake_pulses']:.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="the sweep's gap_<gap> folders")
    parser.add_argument("--corner", default="ss_cold")
    args = parser.parse_args()
    found = rows(args.folders, args.corner)
    print(table(found))
    worst = max(found, key=lambda row: row[1]["t_wake_us"])
    print(f"\nlongest t_wake: {worst[1]['t_wake_us']:.3f} us after a {worst[0]:.2f} us gap")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"rewake_sweep: {error}")
