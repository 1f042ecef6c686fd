# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform figures
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure


def ramp_and_step(t_edge, vout_final=1.5):
    time = np.linspace(0, 4e-6, 4001)
    vout = vout_final * np.minimum(time / 1e-6, 1.0)
    wake = np.where(time >= t_edge, vout, 0.0)
    return time, vout, wake


# ---- edges ---------------------------------------------------------------------

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75])


def test_edge_direction_is_not_swapped():
    time = np.linspace(0, 1, 11)
    falling = 1 - time
    assert measure.crossings(time, falling, 0.5, "rise") == []
    assert measure.crossings(time, falling, 0.5, "fall") == pytest.approx([0.5])


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# ---- wake figures --------------------------------------------------------------

def budget_waves(t_ready, t_wake):
    time, vout, _ = ramp_and_step(t_wake)
    ready = np.where(time >= t_ready, vout, 0.0)
    wake = np.where(time >= t_wake, vout, 0.0)
    return time, vout, ready, wake


def test_wake_budget_known_times():
    time, vout, ready, wake = budget_waves(t_ready=1.0e-6, t_wake=1.5e-6)
    budget = measure.wake_budget(time, vout, ready, wake, t_on=0.1e-6, level=1.2)
    assert budget["t_vout_us"] == pytest.approx(0.70, abs=0.002)
    assert budget["t_ready_us"] == pytest.approx(0.90, abs=0.002)
    assert budget["t_wake_edge_us"] == pytest.approx(1.40, abs=0.002)
    assert budget["vout_at_ready_v"] == pytest.approx(1.5, abs=0.005)


def test_wake_budget_keeps_ready_and_wake_apart():
    early = measure.wake_budget(*budget_waves(0.9e-6, 1.6e-6), t_on=0.1e-6, level=1.2)
    late = measure.wake_budget(*budget_waves(1.6e-6, 0.9e-6), t_on=0.1e-6, level=1.2)
    assert early["t_ready_us"] == pytest.approx(0.8, abs=0.002)
    assert late["t_ready_us"] == pytest.approx(1.5, abs=0.002)
    assert early["t_wake_edge_us"] == pytest.approx(late["t_ready_us"], abs=0.002)
    assert early["vout_at_ready_v"] == pytest.approx(1.35, abs=0.005)


def test_wake_budget_without_ready_fails():
    time, vout, _, wake = budget_waves(1.0e-6, 1.5e-6)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.wake_budget(time, vout, np.zeros_like(time), wake, t_on=0.1e-6, level=1.2)


def test_wake_time_from_envelope_midpoint():
    time, vout, wake = ramp_and_step(1.30e-6)
    figures = measure.wake_figures(time, vout, wake, t_on=0.10e-6, settle_window=0.5e-6)
    assert figures["t_wake_us"] == pytest.approx(1.20, abs=0.002)
    assert figures["wake_ok"] == 1
    assert figures["early_wake_pulses"] == 0
    assert figures["vout_v"] == pytest.approx(1.5, rel=1e-3)


def test_wake_time_scales_with_edge():
    early = measure.wake_figures(*ramp_and_step(0.6e-6), t_on=0.1e-6, settle_window=0.5e-6)
    late = measure.wake_figures(*ramp_and_step(1.1e-6), t_on=0.1e-6, settle_window=0.5e-6)
    assert late["t_wake_us"] / early["t_wake_us"] == pytest.approx(2.0, rel=0.01)


def test_early_pulse_is_counted_and_last_edge_taken():
    time, vout, wake = ramp_and_step(2.0e-6)
    pulse = (time > 0.8e-6) & (time < 0.9e-6)
    wake = np.where(pulse, vout, wake)
    figures = measure.wake_figures(time, vout, wake, t_on=0.1e-6, settle_window=0.5e-6)
    assert figures["early_wake_pulses"] == 1
    assert figures["wake_ok"] == 0
    assert figures["t_wake_us"] == pytest.approx(1.9, abs=0.002)


def test_wake_that_falls_again_has_no_wake_time():
    time, vout, wake = ramp_and_step(1.0e-6)
    wake = np.where(time > 3.0e-6, 0.0, wake)
    figures = measure.wake_figures(time, vout, wake, t_on=0.1e-6, settle_window=0.5e-6)
    assert math.isnan(figures["t_wake_us"])
    assert figures["wake_ok"] == 0
    assert figures["early_wake_pulses"] == 1


def test_wake_following_a_low_supply_is_not_high():
    time = np.linspace(0, 1e-6, 101)
    vout = np.full_like(time, 0.2)
    assert not measure.logic_high(vout, vout).any()


def test_settled_window_outside_record_fails():
    time, vout, _ = ramp_and_step(1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled(time, vout, 3.5e-6, 5e-6)


# ---- thresholds and codes ------------------------------------------------------

def test_ramp_thresholds_both_directions():
    time = np.linspace(0, 2e-5, 2001)
    vout = np.where(time < 1e-5, 1.0 + 0.03e6 * time, 1.3 - 0.03e6 * (time - 1e-5))
    state, wake = False, []
    for level in vout:
        state = level > 1.20 if not state else level > 1.13
        wake.append(level if state else 0.0)
    wake = np.array(wake)
    assert measure.ramp_threshold(time, vout, wake, "rise") == pytest.approx(1.20, abs=0.001)
    assert measure.ramp_threshold(time, vout, wake, "fall") == pytest.approx(1.13, abs=0.001)


def test_ramp_without_edge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold(time, time, np.zeros_like(time), "rise")


def test_code_bit_order():
    assert measure.code_from_pins([1.2, 0, 0, 0], 1.2) == 8
    assert measure.code_from_pins([0, 0, 0, 1.2], 1.2) == 1
    assert measure.code_from_pins([0, 1.19, 1.2, 0.01], 1.2) == 6


def test_code_from_floating_pin_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_pins([1.2, 0.6, 0, 0], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.code_from_pins([1.2, 0, 0], 1.2)


# ---- reading -------------------------------------------------------------------

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(path, np.column_stack([time, 2 * time, time, 3 * time]))
    columns = measure.read_wrdata(path, ["a", "b"])
    assert columns["b"] == pytest.approx(3 * time)
    assert columns["a"] == pytest.approx(2 * time)


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "g.txt"
    garbled.write_text("0 1\n1 x\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a"])
    short = tmp_path / "s.txt"
    short.write_text("0 1 0\n1 2 1\n2 3 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["a", "b"])


def test_printed_values(tmp_path):
    text = "junk\ntrim3               =  1.190000e+00\nTRIM2 = 2.0e-03 at= 5e-05\n"
    assert measure.read_printed(text, ["trim3", "trim2"]) == {"trim3": 1.19, "trim2": 0.002}
    with pytest.raises(measure.MeasureError):
        measure.read_printed(text, ["trim3", "trim1"])
    with pytest.raises(measure.MeasureError):
        measure.read_printed("trim3 = failed\n", ["trim3"])


# ---- wake fall -----------------------------------------------------------------

def decay(t_fall_vout=None, t_off=2.0e-6, slope=0.7e6, floor=0.6):
    """VOUT up to 1.5 V by 1 us, burst ending at t_off, then a decay; WAKE high from 0.9 us."""
    time = np.linspace(0, 5e-6, 5001)
    vout = np.where(time < 1e-6, 1.5 * time / 1e-6, 1.5)
    vout = np.where(time > t_off, np.maximum(1.5 - slope * (time - t_off), floor), vout)
    gate = np.where(time < t_off, 1.0, 0.0)
    high = time > 0.9e-6
    if t_fall_vout is not None:
        high &= ~((time > t_off) & (vout < t_fall_vout))
    wake = np.where(high, vout, 0.0)
    return time, vout, wake, gate


def test_wake_fall_known_level():
    time, vout, wake, gate = decay(t_fall_vout=1.05)
    figures = measure.wake_fall(time, vout, wake, gate, floor=0.7)
    assert figures["t_off_us"] == pytest.approx(2.0, abs=0.002)
    assert figures["wake_fell"] == 1
    assert figures["wake_fall_vout_v"] == pytest.approx(1.05, abs=0.002)
    assert figures["t_fall_us"] == pytest.approx(2.0 + 0.45 / 0.7, abs=0.002)


def test_wake_fall_ignores_edges_before_the_burst_ends():
    time, vout, wake, gate = decay(t_fall_vout=1.05)
    wake = np.where((time > 1.2e-6) & (time < 1.3e-6), 0.0, wake)
    assert measure.wake_fall(time, vout, wake, gate, floor=0.7)["wake_fall_vout_v"] == pytest.approx(1.05, abs=0.002)


def test_wake_that_never_falls_reports_the_end_of_the_record():
    time, vout, wake, gate = decay(floor=0.65)
    figures = measure.wake_fall(time, vout, wake, gate, floor=0.7)
    assert figures["wake_fell"] == 0
    assert figures["wake_fall_vout_v"] == pytest.approx(0.65, abs=0.002)


def test_wake_fall_record_cut_short_fails():
    time, vout, wake, gate = decay(floor=0.9)
    with pytest.raises(measure.MeasureError, match="above"):
        measure.wake_fall(time, vout, wake, gate, floor=0.7)


def test_wake_fall_without_burst_end_or_wake_fails():
    time, vout, wake, gate = decay(t_fall_vout=1.05)
    with pytest.raises(measure.MeasureError, match="never ends"):
        measure.wake_fall(time, vout, wake, np.ones_like(gate), floor=0.7)
    with pytest.raises(measure.MeasureError, match="low when"):
        measure.wake_fall(time, vout, np.zeros_like(wake), gate, floor=0.7)


def test_fall_delay_sign_and_size():
    time, vout, _, _ = decay()
    t_cross = 2.0e-6 + (1.5 - 1.11) / 0.7e6
    assert measure.fall_delay(time, vout, 2.0e-6, t_cross + 0.1e-6, 1.11) == pytest.approx(0.1, abs=0.002)
    assert measure.fall_delay(time, vout, 2.0e-6, t_cross - 0.1e-6, 1.11) == pytest.approx(-0.1, abs=0.002)
    with pytest.raises(measure.MeasureError):
        measure.fall_delay(time, vout, 2.0e-6, 4e-6, 0.5)


# ---- reference tracking --------------------------------------------------------

def test_vref_error_takes_the_worst_moment_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    vref = np.array([0.0, 0.72, 0.66, 0.70])
    assert measure.vref_errors(time, vref, 0.70, [1.0, 2.0]) == pytest.approx(100 * 0.04 / 0.70)
    assert measure.vref_errors(time, vref, 0.70, [2.0, 1.0]) == pytest.approx(100 * 0.04 / 0.70)
    assert measure.vref_errors(time, vref, 0.70, [1.0]) == pytest.approx(100 * 0.02 / 0.70)


def test_vref_peak_is_above_the_settled_level_only():
    time = np.linspace(0, 1, 5)
    assert measure.vref_peak(time, np.array([0.0, 0.9, 0.7, 0.7, 0.7]), 0.70) == pytest.approx(100 * 0.2 / 0.7)
    assert measure.vref_peak(time, np.array([0.0, 0.5, 0.6, 0.7, 0.7]), 0.70) == 0.0


def test_vref_without_level_or_moment_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.vref_errors(time, time, 0.0, [0.5])
    with pytest.raises(measure.MeasureError):
        measure.vref_errors(time, time, 0.7, [])
    with pytest.raises(measure.MeasureError):
        measure.vref_peak(time, time, math.nan)
