#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# train.py  one burst train on the transistors after a 27 C trim
# ------------------------------------------------------------------------------
import sys

import macro
import measure

# Bursts of 2.5 us and 1 us at -10 dBm, then 3 us at -13 dBm, with gaps of 2 and
# 3 us; model/trains.py replays the same train through the model.
BURSTS = {"ton": 0.1e-6, "toff": 2.6e-6, "ton2": 4.6e-6, "toff2": 5.6e-6, "ton3": 8.6e-6, "toff3": 11.6e-6}
POWERS = {"dbm": -10, "dbm2": -13, "tstep": 7e-6}
STOP = 14e-6


def train_deck(run, code):
    timing = " ".join(f"{name}={value:g}" for name, value in {**BURSTS, **POWERS}.items())
    return f"""* burst train on the macro at trim code {code}
{run.includes(macro.ROOT / "benches/rfsource.spice", run.kit_inverter())}
{macro.macro_environment(source=f"rfsource {timing}")}
{macro.straps(code)}
{macro.recorded(f"tran 0.1n {STOP:g} 0 0.05n uic", ["VOUT", "WAKE"], "train")}"""


def main():
    run = macro.Run()
    code, _, _ = macro.trim(run)
    run.simulate("train", train_deck(run, code), minutes=30)
    waves = measure.read_wrdata(run.folder / "train.txt", ["vout", "wake"])
    rises, falls = measure.logic_edges(waves["time"], waves["wake"], waves["vout"])
    print(f"code = {code}")
    print(f"wake_rises = {len(rises)}")
    print(f"wake_falls = {len(falls)}")
    for index, moment in enumerate(rises):
        print(f"rise{index}_us = {moment * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"train: {error}")
