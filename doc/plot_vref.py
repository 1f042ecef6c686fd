#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_vref.py  settled VREF against temperature per corner
# ------------------------------------------------------------------------------
"""Draws the vref bench's printed vref_<T>c_v figures of each corner into a small PNG."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FIGURE = re.compile(r"\s*vref_(?P<temp>\d+)c_v\s*=\s*(?P<value>\S+)")

# ngspice drops res_xhigh_po's temperature coefficient, so the curve carries the
# devices' temperature behaviour with temperature-flat poly resistors.
TITLE = "VREF of iref alone, VOUT = 1.20 V (poly without tempco in ngspice)"


def read_corner(log):
    """{temp: VREF} printed in one run's log; a missing, garbled or repeated figure fails."""
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    points = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise measure.MeasureError(f"{log} prints vref_{match['temp']}c_v as {match['value']!r}") from None
        temp = float(match["temp"])
        if not math.isfinite(value) or temp in points:
            raise measure.MeasureError(f"{log} prints vref_{match['temp']}c_v as {match['value']}, or twice")
        points[temp] = value
    if len(points) < 2:
        raise measure.MeasureError(f"{log} prints {len(points)} VREF figures, fewer than two")
    return points


def read_run(run):
    """{corner: {temp: VREF}} from every corner folder of the vref bench's run."""
    run = Path(run)
    if not run.is_dir():
        raise measure.MeasureError(f"{run} is missing")
    figures = {folder.name: read_corner(folder / "run.log") for folder in sorted(run.iterdir()) if folder.is_dir()}
    if not figures:
        raise measure.MeasureError(f"{run} holds no corner folder")
    if len({tuple(sorted(points)) for points in figures.values()}) != 1:
        raise measure.MeasureError("the corners print VREF at differing temperatures")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the vref bench's folder of a run, e.g. /tmp/sim/spec/vref")
    parser.add_argument("--out", default="doc/vref.png")
    parser.add_argument("--title", default=TITLE)
    args = parser.parse_args()
    figures = read_run(args.run)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, points in sorted(figures.items(), key=lambda item: item[0] != "tt"):
        temps = sorted(points)
        axis.plot(temps, [points[temp] * 1e3 for temp in temps], "o-", markersize=3, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
