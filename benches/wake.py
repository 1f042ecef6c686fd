#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake.py  trim at 27 C, then an RF burst on the macro
# ------------------------------------------------------------------------------
import argparse
import sys

import macro
import measure

TON = 100e-9
THRESHOLD = 1.20

# The start-up clamp holds VOUT from about 0.8 us after READY until its release
# has gone far enough, so its level is read over the microsecond after that.
HOLD_AFTER_READY = (0.8e-6, 1.8e-6)


# ---- burst ---------------------------------------------------------------------

def burst_deck(run, code, dbm, stop, preset):
    start = f".ic v(VOUT)={preset:g}" if preset else ""
    return f"""* whole macro, RF burst at {dbm} dBm, trim code {code}
{run.includes(macro.ROOT / "benches/rfsource.spice", run.kit_inverter())}
.param dbm={dbm} ton={TON} toff=1
{macro.macro_environment()}
{macro.straps(code)}
{start}
{macro.recorded(f"tran 0.1n {stop} 0 0.05n uic", ["VOUT", "WAKE", "xdut.ready", "xdut.vref", "xdut.vb"], "burst")}"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dbm", type=float, default=-10)
    parser.add_argument("--stop", default="6u")
    parser.add_argument("--flag", help="also print wake_ok under this name")
    parser.add_argument("--preset", type=float, default=0.0,
                        help="start with VOUT at this level (V) and every other node discharged")
    args = parser.parse_args()
    stop = float(args.stop.replace("u", "e-6"))

    run = macro.Run()
    code, range_error, _ = macro.trim(run)
    run.simulate("burst", burst_deck(run, code, args.dbm, stop, args.preset), minutes=15)
    waves = measure.read_wrdata(run.folder / "burst.txt", ["vout", "wake", "ready", "vref", "vb"])
    figures = measure.wake_figures(waves["time"], waves["vout"], waves["wake"], TON, settle_window=0.5e-6)
    if figures["wake_ok"]:
        figures.update(measure.wake_budget(waves["time"], waves["vout"], waves["ready"], waves["wake"], TON,
                                           level=THRESHOLD))
        ready = TON + figures["t_ready_us"] * 1e-6
        figures["startup_hold_v"] = measure.settled(waves["time"], waves["vout"], ready + HOLD_AFTER_READY[0],
                                                    ready + HOLD_AFTER_READY[1])
        end = waves["time"][-1]
        figures["vref_v"] = measure.settled(waves["time"], waves["vref"], end - 0.5e-6, end)
        figures["vref_peak_pct"] = measure.vref_peak(waves["time"], waves["vref"], figures["vref_v"])
        figures["vref_ready_err_pct"] = measure.vref_errors(waves["time"], waves["vref"], figures["vref_v"], [ready])
        figures["vb_v"] = measure.settled(waves["time"], waves["vb"], end - 0.5e-6, end)

    print(f"preset_vout_v = {args.preset:g}")
    print(f"code = {code}")
    print(f"range_error = {range_error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.flag:
        print(f"{args.flag} = {figures['wake_ok']}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"wake: {error}")
