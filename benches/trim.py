#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  27 C trim, then threshold ramps at the row's temperature
# ------------------------------------------------------------------------------
import sys

import macro
import measure


def ramp_deck(run, code):
    return f"""* threshold ramps at {run.temp:g} C, code {code} then code {macro.UNTRIMMED_CODE}
{macro.trim_circuit(run, strapped=1, code=code, switch=macro.RAMP_SWITCH, untrimmed=macro.untrimmed_window(code))}
{macro.recorded(f"tran 20n {macro.RAMP[-1][0]:g} uic", ["VOUT", "WAKE"], "ramp", temp=run.temp)}"""


def window(waves, start, stop):
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    time, vout, wake = waves["time"][keep], waves["vout"][keep], waves["wake"][keep]
    if measure.logic_high(wake[:1], vout[:1])[0]:
        raise measure.MeasureError(f"WAKE is already high at {time[0] * 1e6:.1f} us, before the ramp")
    return time, vout, wake


def thresholds(path):
    """(rising, falling, untrimmed rising) thresholds of one ramp record."""
    waves = measure.read_wrdata(path, ["vout", "wake"])
    time, vout, wake = window(waves, macro.RAMP_SETTLED, macro.RAMP_SWITCH)
    rise = measure.ramp_threshold(time, vout, wake, "rise")
    after = time >= macro.RAMP_UP_END
    fall = measure.ramp_threshold(time[after], vout[after], wake[after], "fall")
    time, vout, wake = window(waves, macro.RAMP_UNTRIMMED, macro.RAMP[-1][0])
    return rise, fall, measure.ramp_threshold(time, vout, wake, "rise")


def main():
    run = macro.Run()
    code, range_error, vout_trim = macro.trim(run)
    run.simulate("ramp", ramp_deck(run, code), minutes=10)
    rise, fall, untrimmed = thresholds(run.folder / "ramp.txt")

    print(f"code = {code}")
    print(f"range_error = {range_error}")
    print(f"vth_rise_v = {rise:.5f}")
    print(f"vth_fall_v = {fall:.5f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.2f}")
    print(f"vth_untrimmed_v = {untrimmed:.5f}")
    print(f"vout_trim_v = {vout_trim:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"trim: {error}")
