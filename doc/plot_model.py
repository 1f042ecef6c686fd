#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py  model curves of a make model-trains run for the datasheet
# ------------------------------------------------------------------------------
"""Draws the rectifier fits, the model's start-up against the transistors', t_wake
against RF power and the transistor burst train against the model, from the
folder that make model-trains writes."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import intwake_model  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TON = 100e-9
WAKE_POWERS = {"wake_m15": -15, "wake": -10, "wake_m5": -5}


def figure():
    return plt.subplots(figsize=(6, 3.2), dpi=100)


def finish(fig, axis, path, title):
    axis.set_title(title, fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def printed(path, name):
    found = re.search(rf"^{name} = (\S+)$", Path(path).read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{path} prints no {name}")
    return float(found[1])


def rectifier(run, out):
    params = intwake_model.Params.load(run / "fits/spec/model/tt/params.json")
    model = intwake_model.Model(params)
    fig, axis = figure()
    levels = np.linspace(0, params.rect_levels[-1], 96)
    for dbm, row in zip(params.rect_dbm, params.rect_ua):
        line, = axis.plot(levels, [model.irect(v, dbm, params.rect_vb) for v in levels], linewidth=0.9)
        axis.plot(params.rect_levels, row, "o", markersize=2.5, color=line.get_color(), label=f"{dbm} dBm")
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("rectifier current (uA)")
    axis.set_yscale("symlog", linthresh=1)
    finish(fig, axis, out / "model_rect.png", "rectifier at tt, extracted: simulated (dots), model (lines)")


def startups(run, out):
    fig, axis = figure()
    for corner in CORNERS:
        folder = run / f"fits/spec/model/{corner}"
        waves = measure.read_wrdata(folder / "startup.txt", ["vout", "wake", "ready", "vref"])
        model = np.loadtxt(folder / "model_startup.txt", ndmin=2)
        line, = axis.plot((waves["time"] - TON) * 1e6, waves["vout"], linewidth=0.9, label=f"{corner} transistors")
        axis.plot(model[:, 0] * 1e6, model[:, 1], "--", color=line.get_color(), linewidth=0.9, label=f"{corner} model")
        axis.plot((waves["time"] - TON) * 1e6, 0.3 * (waves["wake"] > 0.5 * waves["vout"]), color=line.get_color(),
                  linewidth=0.6)
        axis.plot(model[:, 0] * 1e6, 0.3 * (model[:, 2] > 0.5 * model[:, 1]) - 0.05, ":", color=line.get_color(),
                  linewidth=0.6)
    axis.set_xlabel("time from RF on (us)")
    axis.set_ylabel("VOUT (V); WAKE as steps")
    axis.set_xlim(0, 3)
    finish(fig, axis, out / "model_startup.png", "start-up at -10 dBm: model against extracted core")


def power_sweep(run, report, out):
    fig, axis = figure()
    for corner in CORNERS:
        axis.plot(report["powers_dbm"], report[corner]["t_wake_us"], "-o", markersize=2.5, linewidth=0.9,
                  label=f"model {corner}")
    powers, times = [], []
    for bench, dbm in WAKE_POWERS.items():
        powers.append(dbm)
        times.append(printed(run / f"transistor/spec/{bench}/tt/command.log", "t_wake_us"))
    axis.plot(powers, times, "kx", markersize=6, label="transistors tt")
    axis.axhline(2.0, color="grey", linewidth=0.6)
    axis.set_xlabel("RF power (dBm)")
    axis.set_ylabel("t_wake (us)")
    finish(fig, axis, out / "model_power.png", "wake time against available power")


def train(run, out):
    waves = measure.read_wrdata(run / "transistor/spec/train/tt/train.txt", ["vout", "wake"])
    model = np.loadtxt(run / "model_train.txt", ndmin=2)
    fig, axis = figure()
    axis.plot(waves["time"] * 1e6, waves["vout"], linewidth=0.9, label="VOUT transistors")
    axis.plot(model[:, 0] * 1e6, model[:, 1], "--", linewidth=0.9, label="VOUT model")
    axis.plot(waves["time"] * 1e6, waves["wake"], linewidth=0.6, label="WAKE transistors")
    axis.plot(model[:, 0] * 1e6, model[:, 2], ":", linewidth=0.9, label="WAKE model")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    finish(fig, axis, out / "model_train.png", "burst train at tt: 2.5 us and 1 us at -10 dBm, 3 us at -13 dBm")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the folder of a make model-trains run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    report_path = run / "report.json"
    if not report_path.is_file():
        sys.exit(f"plot_model: {report_path} is missing")
    report = json.loads(report_path.read_text())
    try:
        rectifier(run, out)
        startups(run, out)
        power_sweep(run, report, out)
        train(run, out)
    except (measure.MeasureError, intwake_model.ModelError, OSError, ValueError) as error:
        sys.exit(f"plot_model: {error}")


if __name__ == "__main__":
    main()
