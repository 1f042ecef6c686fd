#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_span.py  trim codes at the crossings against the mismatch spread
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from pathlib import Path

import measure
from macro import LSB

LOWEST, HIGHEST = 1, 14


def read_run(path):
    """code, range_error and vth_untrimmed_v printed by one trim run."""
    figures = measure.read_printed(Path(path).read_text(), ["code", "range_error", "vth_untrimmed_v"])
    return {"code": int(figures["code"]), "range_error": int(figures["range_error"]),
            "untrimmed": figures["vth_untrimmed_v"]}


def spread_codes(untrimmed):
    """Mean, sigma (V) and the 3 sigma spread in codes of the untrimmed thresholds of the samples."""
    if len(untrimmed) < 2:
        raise measure.MeasureError(f"a spread needs two samples or more, not {len(untrimmed)}")
    mean = sum(untrimmed) / len(untrimmed)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in untrimmed) / (len(untrimmed) - 1))
    return mean, sigma, 3 * sigma / LSB


def spare(code, spread):
    """Codes left below and above the range's spare codes once the spread is added."""
    return code - spread - LOWEST, HIGHEST - (code + spread)


def farthest(values):
    """Corner whose untrimmed threshold in a signoff values.csv lies farthest from 1.20 V."""
    rows = [row for row in csv.DictReader(Path(values).open()) if row.get("row") == "vth_untrimmed"]
    if not rows:
        raise measure.MeasureError(f"{values} holds no vth_untrimmed row")
    try:
        worst = max(rows, key=lambda row: abs(float(row["value"]) - 1.20))
    except ValueError:
        raise measure.MeasureError(f"{values} holds a vth_untrimmed value that is not a number") from None
    return worst["where"].split()[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--farthest", help="print the farthest corner of this values.csv and stop")
    parser.add_argument("--crossings", nargs="+", help="command.log of each crossing run")
    parser.add_argument("--samples", nargs="+", help="command.log of each mismatch sample")
    args = parser.parse_args()
    if args.farthest:
        print(farthest(args.farthest))
        return
    if not args.crossings or not args.samples:
        parser.error("--crossings and --samples are both needed")

    samples = [read_run(path) for path in args.samples]
    mean, sigma, spread = spread_codes([run["untrimmed"] for run in samples])
    print(f"mismatch: {len(samples)} samples, untrimmed {mean:.4f} V, sigma {sigma * 1e3:.1f} mV, "
          f"{spread:.2f} codes at 3 sigma, codes {min(run['code'] for run in samples)} to "
          f"{max(run['code'] for run in samples)}")

    short = False
    print(f"{'run':36s} {'untrimmed':>9s} {'code':>5s} {'range_error':>12s} {'spare low':>10s} {'spare high':>11s}")
    for path in args.crossings:
        run = read_run(path)
        low, high = spare(run["code"], spread)
        short |= low < 0 or high < 0 or run["range_error"] != 0
        print(f"{Path(path).parent.name:36s} {run['untrimmed']:9.4f} {run['code']:5d} {run['range_error']:12d} "
              f"{low:10.1f} {high:11.1f}")
    if short:
        sys.exit("trim-span: a crossing leaves no code to spare at 3 sigma")


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"trim-span: {error}")
