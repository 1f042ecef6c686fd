#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakefall.py  WAKE's fall after a -10 dBm burst ends
# ------------------------------------------------------------------------------
import sys

import macro
import measure

DBM = -10
STOP = 8e-6

# The record ends once WAKE is low and VOUT is below both this level and the
# trimmed falling threshold, or once VOUT is below FLOOR with WAKE still high.
WINDOW_LOW = 1.00
FLOOR = 0.7
MARGIN = 0.02

# Falling threshold: VOUT forced up to 1.30 V and held until WAKE is up, then
# down at 10 mV/us through the hysteresis window
FALL = [(0, 0), (2e-6, 1.30), (6e-6, 1.30), (7e-6, 1.20), (23e-6, 1.04)]
FALL_START = 7e-6


# ---- falling threshold ---------------------------------------------------------

def threshold_deck(run, code):
    return f"""* falling threshold at code {code}, VOUT forced down at 10 mV/us
{macro.trim_circuit(run, ramps=(FALL,), strapped=1, code=code)}
{macro.recorded(f"tran 20n {FALL[-1][0]:g} uic", ["VOUT", "WAKE"], "threshold", temp=run.temp)}"""


def falling_threshold(path):
    """VOUT at WAKE's fall on the slow ramp; WAKE must be high when the ramp starts."""
    waves = measure.read_wrdata(path, ["vout", "wake"])
    after = waves["time"] >= FALL_START
    time, vout, wake = waves["time"][after], waves["vout"][after], waves["wake"][after]
    if not measure.logic_high(wake[:1], vout[:1])[0]:
        raise measure.MeasureError(f"WAKE is low at {FALL_START * 1e6:g} us, before the falling ramp")
    return measure.ramp_threshold(time, vout, wake, "fall")


# ---- burst and fall ------------------------------------------------------------

def fall_deck(run, code, threshold):
    high = "v(WAKE) > max(0.5*v(VOUT), 0.3)"
    stop_level = min(WINDOW_LOW, threshold) - MARGIN
    return f"""* whole macro at {DBM} dBm until WAKE has been high for 1 us, then RF off, code {code}
{run.includes(macro.ROOT / "benches/rfsource.spice", run.kit_inverter())}
{macro.macro_environment(source=f"rfgated dbm={DBM}", pins="RF GATE 0")}
{macro.straps(code)}

* burst gate
* TWK counts WAKE's high time at 1 V/us. The envelope falls over about 10 ns once
* TWK reaches 1 V, and END marks the end of the record.
BTWK   0 TWK  I = {high} ? 1u : 0
CTWK   TWK 0  1p
BGATE  GATE 0 V = 0.5*(1 - tanh((v(TWK) - 1)/2.5m))
BEND   END 0  V = v(TWK) > 1.01 && ((!({high}) && v(VOUT) < {stop_level:.4f}) || v(VOUT) < {FLOOR}) ? 1 : 0
{macro.recorded(f"tran 0.1n {STOP:g} 0 0.05n uic", ["VOUT", "WAKE", "xdut.ready", "xdut.vref", "xdut.tap", "GATE"],
                "fall", stop="END")}"""


def fall_figures(path, threshold):
    waves = measure.read_wrdata(path, ["vout", "wake", "ready", "vref", "tap", "gate"])
    time, vout = waves["time"], waves["vout"]
    figures = measure.wake_fall(time, vout, waves["wake"], waves["gate"], FLOOR)
    t_off, t_fall = figures["t_off_us"] * 1e-6, figures["t_fall_us"] * 1e-6
    figures["vout_at_off_v"] = float(measure.np.interp(t_off, time, vout))
    figures["fall_delay_us"] = measure.fall_delay(time, vout, t_off, t_fall, threshold)
    for name in ("vref", "tap"):
        figures[f"{name}_at_fall_v"] = float(measure.np.interp(t_fall, time, waves[name]))
    figures["ready_at_fall"] = int(measure.logic_high([measure.np.interp(t_fall, time, waves["ready"])],
                                                      [measure.np.interp(t_fall, time, vout)])[0])
    return figures


def main():
    run = macro.Run()
    code, range_error, _ = macro.trim(run, ramps=(FALL,))
    run.simulate("threshold", threshold_deck(run, code))
    threshold = falling_threshold(run.folder / "threshold.txt")
    run.simulate("fall", fall_deck(run, code, threshold), minutes=25)
    figures = fall_figures(run.folder / "fall.txt", threshold)

    print(f"code = {code}")
    print(f"range_error = {range_error}")
    print(f"vth_fall_v = {threshold:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"wakefall: {error}")
