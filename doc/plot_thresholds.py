#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_thresholds.py  trimmed WAKE thresholds against temperature
# ------------------------------------------------------------------------------
"""Draws vth_rise_v and vth_fall_v of a trim run's corner folders into a small PNG."""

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

FOLDER  = re.compile(r"(?P<corner>.+)_temp_(?P<temp>-?\d+(?:\.\d+)?)")
NAMES   = ["vth_rise_v", "vth_fall_v"]
WINDOW  = (1.16, 1.24)


def read_run(run):
    """{corner: {temp: (rise, fall)}} from every corner folder of the run, mismatch samples left out."""
    run = Path(run)
    if not run.is_dir():
        raise measure.MeasureError(f"{run} is missing")
    figures = {}
    for folder in sorted(run.iterdir()):
        if not folder.is_dir() or "_sample_" in folder.name:
            continue
        match = FOLDER.fullmatch(folder.name)
        if not match:
            raise measure.MeasureError(f"{folder} is no CORNER_temp_T folder")
        log = folder / "command.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log} is missing")
        values = measure.read_printed(log.read_text(), NAMES)
        if not all(math.isfinite(values[name]) for name in NAMES):
            raise measure.MeasureError(f"{log} gives {values}, not finite thresholds")
        figures.setdefault(match["corner"], {})[float(match["temp"])] = (values["vth_rise_v"], values["vth_fall_v"])

    # every corner at the same temperatures
    if not figures:
        raise measure.MeasureError(f"{run} holds no corner folder")
    temps = {tuple(sorted(points)) for points in figures.values()}
    if len(temps) != 1 or len(next(iter(temps))) < 2:
        raise measure.MeasureError(f"the corners were run at differing or too few temperatures: {sorted(temps)}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the trim bench's folder of a signoff run, e.g. build/signoff/intwake/spec/trim")
    parser.add_argument("--out", default="doc/thresholds.png")
    parser.add_argument("--title", default="WAKE thresholds after a 27 C trim, corners at 0 to 70 C")
    args = parser.parse_args()
    figures = read_run(args.run)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, points in sorted(figures.items(), key=lambda item: item[0] != "tt"):
        temps = sorted(points)
        line, = axis.plot(temps, [points[temp][0] for temp in temps], "o-", markersize=3, label=f"rise {corner}")
        axis.plot(temps, [points[temp][1] for temp in temps], "s--", markersize=3, color=line.get_color(), label=f"fall {corner}")
    for level in WINDOW:
        axis.axhline(level, color="tab:red", linewidth=0.8, alpha=0.35)
    axis.text(axis.get_xlim()[0], WINDOW[1], " rising window", color="tab:red", alpha=0.6, fontsize=7, va="bottom")
    low = min(fall for points in figures.values() for _, fall in points.values())
    axis.set_ylim(low - 0.04, WINDOW[1] + 0.015)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
