#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_wake.py  plots a wake bench record for the datasheet
# ------------------------------------------------------------------------------
"""Draws VOUT, WAKE and VREF of wake-bench runs (their burst.txt) into a small PNG.

A record given as several files separated by commas (the rewake bench's
rewake_1.txt, rewake_2.txt and rewake_3.txt) is joined into one, as the bench joins it."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import wake  # noqa: E402


def record(paths):
    """One record from a file, or from pieces named one after another."""
    return wake.join([measure.read_wrdata(path, wake.NAMES) for path in paths.split(",")])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="+", help="CORNER=path/to/burst.txt[,next piece...]")
    parser.add_argument("--out", default="doc/wake.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for item in args.records:
        corner, _, path = item.partition("=")
        waves = record(path)
        line, = axis.plot(waves["time"] * 1e6, waves["vout"], label=f"VOUT {corner}")
        axis.plot(waves["time"] * 1e6, waves["wake"], "--", color=line.get_color(), label=f"WAKE {corner}")
        axis.plot(waves["time"] * 1e6, waves["vref"], ":", color=line.get_color(), label=f"VREF {corner}")
    axis.axhline(1.20, color="grey", linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
