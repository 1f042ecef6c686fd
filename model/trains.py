#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trains.py  burst trains, shortest waking bursts and t_wake against power
# ------------------------------------------------------------------------------
"""Replays fixed-seed burst trains through the fitted model at each corner.

Rates, shortest bursts and the power sweep come from the model alone; the
detector's noise in them is the .noise estimate drawn per decision. The
transistor points are read from the wake bench at three powers and from one
transistor burst train.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import intwake_model  # noqa: E402
import measure  # noqa: E402
import procedure  # noqa: E402
import rates  # noqa: E402

TRAINS = 40
BURSTS = 6
ON_RANGE = (0.3e-6, 6e-6)
OFF_RANGE = (0.5e-6, 10e-6)
DBM_RANGE = (-18.0, -10.0)
SEED = 1
TAIL = 4e-6
POWERS = list(range(-20, 1))
SWEEP_STOP = 6e-6
SHORTEST_STEPS = 9
GAP = 3e-6
PRIME = 3e-6

# one transistor train, the same as benches/train.py runs
TRANSISTOR_TRAIN = [(0.1e-6, 2.6e-6, -10.0), (4.6e-6, 5.6e-6, -10.0), (8.6e-6, 11.6e-6, -13.0)]
TRANSISTOR_STOP = 14e-6


# ---- stimuli ---------------------------------------------------------------------

def random_trains(seed=SEED, count=TRAINS, bursts=BURSTS):
    """count trains of bursts [(on, off, dbm)], each starting with a gap, from one seeded generator."""
    rng = np.random.default_rng(seed)
    trains = []
    for _ in range(count):
        t, train = float(rng.uniform(*OFF_RANGE)), []
        for _ in range(bursts):
            on = float(rng.uniform(*ON_RANGE))
            train.append((t, t + on, float(rng.uniform(*DBM_RANGE))))
            t += on + float(rng.uniform(*OFF_RANGE))
        trains.append(train)
    return trains


def model_code(params):
    model = intwake_model.Model(params, seed=SEED)
    code, _, _ = procedure.search(lambda code: model.wakes_at(code, 1.20))
    return code


# ---- figures ---------------------------------------------------------------------

def train_rates(params, code, trains):
    """Summed counts of rates.count_rates over the trains."""
    total = {"false_wakes": 0, "intervals": 0, "missed_wakes": 0, "eligible_bursts": 0}
    for index, train in enumerate(trains):
        stop = train[-1][1] + TAIL
        record, _ = intwake_model.Model(params, code, seed=SEED + index).run(train, stop)
        counts = rates.count_rates(record["time"], record["vout"], record["wake"] * record["vout"],
                                   [(on, off) for on, off, _ in train])
        for name in total:
            total[name] += counts[name]
    return total


def wakes(params, code, bursts, stop):
    _, rises = intwake_model.Model(params, code, seed=SEED).run(bursts, stop)
    return bool(rises and rises[-1] >= bursts[-1][0])


def shortest(params, code, dbm, after_gap):
    """Shortest burst at dbm (s) that raises WAKE, from zero state or after a waking burst and a gap."""
    priming = [(0.0, PRIME, dbm)] if after_gap else []
    start = PRIME + GAP if after_gap else 0.0

    def trial(length):
        return wakes(params, code, priming + [(start, start + length, dbm)], start + length + TAIL)

    low, high = 0.0, 4e-6
    if not trial(high):
        return math.nan
    for _ in range(SHORTEST_STEPS):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if trial(middle) else (middle, high)
    return high


def power_sweep(params, code):
    times = []
    for dbm in POWERS:
        t_wake, _ = intwake_model.startup(params, code, dbm, SWEEP_STOP, seed=SEED)
        times.append(t_wake)
    return times


def compare_train(params, code, path):
    """WAKE edges of the transistor train against the model's on the same train."""
    waves = measure.read_wrdata(path, ["vout", "wake"])
    rises, falls = measure.logic_edges(waves["time"], waves["wake"], waves["vout"])
    record, _ = intwake_model.Model(params, code, seed=SEED).run(TRANSISTOR_TRAIN, TRANSISTOR_STOP)
    model_rises, model_falls = measure.logic_edges(record["time"], record["wake"] * record["vout"], record["vout"])
    bursts = [(on, off) for on, off, _ in TRANSISTOR_TRAIN]
    return {"transistor_rises_us": [t * 1e6 for t in rises], "model_rises_us": [t * 1e6 for t in model_rises],
            "transistor_falls_us": [t * 1e6 for t in falls], "model_falls_us": [t * 1e6 for t in model_falls],
            "transistor_counts": rates.count_rates(waves["time"], waves["vout"], waves["wake"], bursts),
            "model_counts": rates.count_rates(record["time"], record["vout"], record["wake"] * record["vout"], bursts),
            "record": record}


# ---- report ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fits", nargs="+", help="CORNER=path/to/params.json")
    parser.add_argument("--train", help="transistor train record (train.txt) at tt")
    parser.add_argument("--out", default="build/trains")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    trains = random_trains()
    report = {}
    for item in args.fits:
        corner, _, path = item.partition("=")
        if not path:
            sys.exit(f"trains: {item!r} is not CORNER=path")
        params = intwake_model.Params.load(path)
        code = model_code(params)
        entry = {"code": code, "rates": train_rates(params, code, trains),
                 "shortest_zero_us": shortest(params, code, -10.0, False) * 1e6,
                 "shortest_gap_us": shortest(params, code, -10.0, True) * 1e6,
                 "t_wake_us": [t * 1e6 for t in power_sweep(params, code)], "noise_uv": params.noise_v * 1e6}
        if corner == "tt" and args.train:
            compared = compare_train(params, code, args.train)
            record = compared.pop("record")
            np.savetxt(out / "model_train.txt", np.column_stack([record["time"], record["vout"],
                                                                 record["wake"] * record["vout"]]))
            entry["train"] = compared
        report[corner] = entry
        rate = entry["rates"]
        print(f"{corner}: code {code}, false wakes {rate['false_wakes']} of {rate['intervals']} bursts and gaps, "
              f"missed wakes {rate['missed_wakes']} of {rate['eligible_bursts']} eligible bursts "
              f"(detector noise {entry['noise_uv']:.0f} uV rms drawn per decision, an estimate from .noise), "
              f"shortest waking burst {entry['shortest_zero_us']:.2f} us from zero, "
              f"{entry['shortest_gap_us']:.2f} us after a {GAP * 1e6:g} us gap")
    report["powers_dbm"] = POWERS
    report["trains"] = {"count": TRAINS, "bursts": BURSTS, "seed": SEED, "on_us": [x * 1e6 for x in ON_RANGE],
                        "off_us": [x * 1e6 for x in OFF_RANGE], "dbm": list(DBM_RANGE)}
    (out / "report.json").write_text(json.dumps(report, indent=1, default=float))


if __name__ == "__main__":
    try:
        main()
    except (intwake_model.ModelError, measure.MeasureError, procedure.TrimError) as error:
        sys.exit(f"trains: {error}")
