# ------------------------------------------------------------------------------
# test_model_fit.py  known-answer tests of the model's fits
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import fit

PERIOD = 1 / 433e6


# ---- levels --------------------------------------------------------------------

def test_cycle_mean_ignores_ripple_of_whole_cycles():
    time = np.linspace(0, 200 * PERIOD, 40001)
    signal = 3.0 + 2.0 * np.sin(2 * np.pi * time / PERIOD)
    assert fit.cycle_mean(time, signal, 200 * PERIOD, 43, PERIOD) == pytest.approx(3.0, abs=1e-3)


def test_step_levels_reads_each_step_in_order():
    time = np.linspace(0, 3e-6, 30001)
    signal = np.where(time <= 1e-6, 1.0, np.where(time <= 2e-6, 4.0, 2.0))
    assert fit.step_levels(time, signal, 3, 1e-6, 43, PERIOD) == pytest.approx([1.0, 4.0, 2.0], abs=1e-6)


def test_held_means_and_a_window_outside_fail():
    time = np.linspace(0, 2e-6, 2001)
    signal = np.where(time <= 1e-6, 0.5, 0.7)
    assert fit.held_means(time, signal, 2, 1e-6) == pytest.approx([0.5, 0.7])
    with pytest.raises(fit.FitError):
        fit.cycle_mean(time, signal, 3e-6, 43, PERIOD)


def test_garbled_records_fail():
    with pytest.raises(fit.FitError):
        fit.held_means([0, 1], [0, 1], 1, 1)
    with pytest.raises(fit.FitError):
        fit.held_means([0, 2, 1, 3], [0, 1, 2, 3], 1, 1)
    with pytest.raises(fit.FitError):
        fit.held_means([0, 1, 2, 3], [0, math.nan, 2, 3], 1, 1)


# ---- capacitance and curves ----------------------------------------------------

def test_capacitance_of_a_known_charge():
    farad = 5e-12
    time = np.linspace(0, 1e-6, 20001)
    vout = 1e-5 / farad * time + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    found, residual = fit.capacitance(time, vout, lambda v: 1e-5, (0.1e-6, 0.9e-6), PERIOD)
    assert found == pytest.approx(farad, rel=0.01)
    assert residual < 1


def test_capacitance_of_a_falling_output_fails():
    time = np.linspace(0, 1e-6, 2001)
    with pytest.raises(fit.FitError):
        fit.capacitance(time, 1 - time * 1e6, lambda v: 1e-5, (0.1e-6, 0.9e-6), PERIOD)


def test_against_reads_levels_of_a_rising_output():
    vout = np.linspace(0, 2, 201)
    assert fit.against(vout, 3 * vout, [0.0, 0.5, 1.9]) == pytest.approx([0.0, 1.5, 5.7])
    with pytest.raises(fit.FitError):
        fit.against(vout[:50], vout[:50], [0.0, 1.0])


def test_leave_one_out_of_a_smooth_and_a_kinked_curve():
    levels = np.linspace(0, 1.8, 10)
    assert fit.leave_one_out(levels, 10 - levels) < 0.01
    kinked = 10 - levels + np.where(np.arange(10) == 5, 2.0, 0.0)
    assert fit.leave_one_out(levels, kinked) > 10


# ---- lags ----------------------------------------------------------------------

def test_lag_fit_finds_both_time_constants():
    time = np.linspace(0, 6e-6, 6001)
    target = np.where(time < 3e-6, 1.0, 0.0)
    response = fit.lag(time, target, 0.2e-6, 0.8e-6, 0.0)
    up, down, residual = fit.fit_lag(time, target, response)
    assert up == pytest.approx(0.2e-6, rel=0.02)
    assert down == pytest.approx(0.8e-6, rel=0.02)
    assert residual < 0.1


def test_shifted_lag_finds_the_shift():
    levels = np.linspace(0, 2, 21)
    static = np.clip((levels - 0.8) * 2, 0, 0.7)
    time = np.linspace(0, 3e-6, 3001)
    vout = np.minimum(time * 1.5e6, 1.5)
    response = fit.lag(time, np.interp(vout - 0.1, levels, static), 0.1e-6, 0.5e-6, 0.0)
    up, down, shift, residual = fit.fit_shifted_lag(time, vout, levels, static, response, 0.7, knee=1.0)
    assert shift == pytest.approx(0.1, abs=0.01)
    assert up == pytest.approx(0.1e-6, rel=0.05)


# ---- detector and timer --------------------------------------------------------

def test_edge_times_keep_direction():
    time = np.linspace(0, 4, 401)
    level = np.sin(np.pi * time / 2)
    assert fit.edge_times(time, level, 0.5, "rise") == pytest.approx([1 / 3], abs=1e-3)
    assert fit.edge_times(time, level, 0.5, "fall") == pytest.approx([5 / 3], abs=1e-3)


def test_timer_fit_recovers_its_time_constant_and_gate():
    time = np.linspace(0, 3e-6, 3001)
    vout = np.full(len(time), 1.5)
    vref = np.minimum(time * 1e6, 0.7)
    rd = np.zeros(len(time))
    for n in range(1, len(time)):
        gate = min(max((vref[n - 1] - 0.5) / 0.05, 0.0), 1.0)
        rd[n] = vout[n] + (rd[n - 1] - vout[n]) * np.exp(-gate * (time[n] - time[n - 1]) / 0.8e-6)
    tau, gate, residual = fit.timer(time, vout, vref, rd, 0.45, 3e-6)
    assert tau == pytest.approx(0.8e-6, rel=0.03)
    assert gate == pytest.approx(0.5, abs=0.01)
    assert residual < 1


def test_two_sided_state_rises_and_falls_toward_its_own_shifted_levels():
    levels = np.linspace(0, 2, 21)
    static = np.clip(levels - 0.5, 0, 0.7)
    time = np.linspace(0, 8e-6, 8001)
    vout = np.where(time < 4e-6, 1.5, 0.9)
    state = fit.two_sided(time, vout, levels, static, 0.1e-6, 0.2, 1e-6, -0.1, knee=1.0)
    assert state[np.searchsorted(time, 3.9e-6)] == pytest.approx(0.7, abs=1e-3)
    assert state[-1] == pytest.approx(0.5, abs=0.01)
    one_tau = 0.5 + 0.2 * math.exp(-1)
    assert state[np.searchsorted(time, 5e-6)] == pytest.approx(one_tau, abs=0.01)


def test_shift_fades_out_above_the_knee():
    assert fit.knee_shift(0.2, 0.1, 0.6) == pytest.approx(0.1)
    assert fit.knee_shift(0.58, 0.1, 0.6) == pytest.approx(0.04)
    assert fit.knee_shift(0.7, 0.1, 0.6) == 0.0
    assert fit.knee_shift(0.7, 0.1, math.inf) == pytest.approx(0.1)


def test_block_capacitance_of_a_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    vout = 1.5e6 * time
    levels = np.linspace(0, 2, 21)
    static = 1e-6 * levels
    current = 1e-6 * vout + 2e-12 * 1.5e6
    farad, residual = fit.block_capacitance(time, vout, current, levels, static, (0.02e-6, 1e-6))
    assert farad == pytest.approx(2e-12, rel=0.01)
    assert residual < 1
    with pytest.raises(fit.FitError):
        fit.block_capacitance(time, vout, 1e-6 * vout - 2e-12 * 1.5e6, levels, static, (0.02e-6, 1e-6))


def test_edge_delay_keeps_its_sign_and_direction():
    time = np.linspace(0, 4e-6, 4001)
    level = np.sin(np.pi * time / 2e-6)
    # the level rises through zero at 0 and 4 us and falls at 2 us
    assert fit.edge_delay(time, level, [2.1e-6], 1e-6, "fall") == pytest.approx(0.1e-6, abs=2e-9)
    assert fit.edge_delay(time, -level, [2.3e-6], 1e-6, "rise") == pytest.approx(0.3e-6, abs=2e-9)
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, level, [1.9e-6, 3.9e-6], 1.5e-6, "fall")
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, level, [], 1e-6, "fall")
