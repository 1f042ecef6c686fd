#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  27 C trim, then threshold ramps at the row's temperature
# ------------------------------------------------------------------------------
import sys

import macro
import measure


def deck(run):
    ramp_end = macro.RAMP[-1][0]
    return f"""* trim at 27 C, then threshold ramps at {run.temp:g} C
{macro.trim_circuit(run)}
.save v(VOUT) v(WAKE) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(DONE) v(RANGE)
.control
{macro.trim_control()}
alterparam strapped = 1
reset
option temp={run.temp:g}
tran 20n {ramp_end:g} uic
wrdata trimmed.txt v(VOUT) v(WAKE)
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
option temp={run.temp:g}
tran 20n {macro.RAMP_UP_END:g} uic
wrdata untrimmed.txt v(VOUT) v(WAKE)
.endc
.end
"""


def thresholds(path):
    """Rising and falling thresholds of one ramp record, after the start-up step has settled."""
    waves = measure.read_wrdata(path, ["vout", "wake"])
    keep = waves["time"] >= macro.RAMP_SETTLED
    time, vout, wake = waves["time"][keep], waves["vout"][keep], waves["wake"][keep]
    if measure.logic_high(wake[:1], vout[:1])[0]:
        raise measure.MeasureError(f"WAKE is already high at {time[0] * 1e6:.1f} us, before the ramp")
    return measure.ramp_threshold(time, vout, wake, "rise"), time, vout, wake


def main():
    run = macro.Run()
    run.link_tester()
    text = run.simulate("trim", deck(run), minutes=10)
    code, range_error = macro.trim_result(text)

    rise, time, vout, wake = thresholds(run.folder / "trimmed.txt")
    after = time >= macro.RAMP_UP_END
    fall = measure.ramp_threshold(time[after], vout[after], wake[after], "fall")
    untrimmed, *_ = thresholds(run.folder / "untrimmed.txt")

    print(f"code = {code}")
    print(f"range_error = {range_error}")
    print(f"vth_rise_v = {rise:.5f}")
    print(f"vth_fall_v = {fall:.5f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.2f}")
    print(f"vth_untrimmed_v = {untrimmed:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"trim: {error}")
