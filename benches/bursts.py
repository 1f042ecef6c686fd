#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bursts.py  false-wake cases after a 27 C trim
# ------------------------------------------------------------------------------
import sys

import macro
import measure
import wake

# WAKE may rise only once VOUT is inside the trimmed threshold window.
WINDOW_FLOOR = 1.16

# VOUT forced through 1 kohm: a burst that ends at 1.10 V and decays to 0.4 V,
# then a second rise that stalls at 1.12 V
STALL = [(0, 0), (0.8e-6, 1.10), (1.0e-6, 1.10), (3.0e-6, 0.40), (3.8e-6, 1.12), (10e-6, 1.12)]

# VOUT forced from zero state to 1.00 V in 2 us and held there, below the window,
# while the reference is still settling
START_STALL = [(0, 0), (2.0e-6, 1.0), (5.0e-6, 1.0)]

# VREF's settled level is read over the end of the third burst
SETTLED_WINDOW = 0.3e-6

# three -10 dBm bursts (envelope rise, fall), the gaps leaving VOUT near 0.9 V
# and then near 0.3 V; the third holds to the end of the record
BURSTS = [(0.1e-6, 2.6e-6), (3.2e-6, 5.0e-6), (7.0e-6, None)]
BURSTS_END = 8.8e-6


def forced_deck(run, code, ramp, name):
    stop = (STALL, START_STALL)[ramp][-1][0]
    return f"""* VOUT forced through {name}, code {code}
{macro.trim_circuit(run, ramps=(STALL, START_STALL), strapped=1, code=code, ramp=ramp)}
{macro.recorded(f"tran 10n {stop:g} uic", ["VOUT", "WAKE"], name, temp=run.temp)}"""


def false_wakes(path):
    """Rising WAKE edges at a VOUT below the trimmed window in a record of VOUT and WAKE, and VOUT's peak."""
    return false_wakes_in(measure.read_wrdata(path, ["vout", "wake"]))


def false_wakes_in(waves):
    """Rising WAKE edges at a VOUT below the trimmed window, and VOUT's peak."""
    rises, _ = measure.logic_edges(waves["time"], waves["wake"], waves["vout"])
    levels = [float(measure.np.interp(time, waves["time"], waves["vout"])) for time in rises]
    early = int(measure.logic_high(waves["wake"][:1], waves["vout"][:1])[0])
    return early + sum(level < WINDOW_FLOOR for level in levels), max(waves["vout"])


def vref_figures(waves):
    """VREF against its level at the end of the last burst: the peak, and the worst READY rise."""
    time = waves["time"]
    settled = measure.settled(time, waves["vref"], time[-1] - SETTLED_WINDOW, time[-1])
    rises = measure.logic_edges(time, waves["ready"], waves["vout"])[0]
    if not rises:
        raise measure.MeasureError("READY never rises in the bursts")
    return {"vref_settled_v": settled,
            "vref_peak_pct": measure.vref_peak(time, waves["vref"], settled),
            "vref_ready_err_pct": measure.vref_errors(time, waves["vref"], settled, rises)}


def main():
    run = macro.Run()
    code, _, _ = macro.trim(run, ramps=(STALL, START_STALL))
    print(f"code = {code}")
    for ramp, name in enumerate(("stall", "start_stall")):
        run.simulate(name, forced_deck(run, code, ramp, name))
        count, _ = false_wakes(run.folder / f"{name}.txt")
        print(f"{name}_false_wakes = {count}")
        print(f"false_wakes = {count}")

    waves, rises = wake.train(run, code, -10, BURSTS, BURSTS_END, "bursts")
    count, _ = false_wakes_in(waves)
    for name, rise in zip(("ton2", "ton3"), rises[1:]):
        print(f"vout_at_{name}_v = {measure.np.interp(rise, waves['time'], waves['vout']):.4f}")
    for name, value in vref_figures(waves).items():
        print(f"{name} = {value:.3f}")
    print(f"false_wakes = {count}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"bursts: {error}")
