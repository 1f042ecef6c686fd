# ------------------------------------------------------------------------------
# test_model.py  known-answer tests of the macro's model
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import intwake_model
import procedure

LEVELS = [round(0.1 * k, 1) for k in range(20)]
RECT_LEVELS = [0.0, 0.5, 1.0, 1.5, 1.9]


def synthetic(**changes):
    """10 uA of rectifier current at every level, 5 pF, no own current: VOUT rises at 1.6 V/us."""
    values = dict(
        corner="tt", temp=27.0, rect_dbm=[-20, -10, 0], rect_levels=RECT_LEVELS,
        rect_ua=[[1.0] * 5, [10.0] * 5, [40.0] * 5], rect_vb=0.35, rect_vb0_ratio=[1.0] * 5,
        leak_levels=LEVELS, leak_ua=[0.0] * 20, ceff_pf=5.0, curve_levels=LEVELS, own_ua=[0.0] * 20,
        lim_low_ua=[0.0] * 20, lim_high_ua=[0.0] * 20, vref_ss=[0.7] * 20, vb_ss=[0.35] * 20,
        tau_vb_up=1e-9, tau_vb_down=1e-9, tau_ref_up=1e-9, tau_ref_down=1e-9, ref_shift_up=0.0, ref_shift_down=0.0, ref_knee=0.6, tau_tap=1e-9, tap_share=1.0,
        tau_rd=1e-9, d_rd=0.05, v_gate=0.5, f_ready=0.5, tau_k=1e-9, d_pk=0.1, tau_pk=1e-9, tau_leak=1e-3, v_reset=0.6, v_clear=0.7,
        tau_sw=1e-6, v_release=0.5, vref0=0.7, vth_rise8=1.2, vth_fall8=1.14,
        tap_ratio=[0.6 - 0.008 * code for code in range(16)], delay_rise=50e-9, delay_fall=50e-9,
        delay_ready=30e-9, noise_v=0.0, vth_rise8_27=1.2)
    values.update(changes)
    return intwake_model.Params(**values)


def level_at(record, name, moment):
    return float(np.interp(moment, record["time"], record[name]))


# ---- charge --------------------------------------------------------------------

def test_output_rises_at_net_current_over_ceff():
    record, _ = intwake_model.Model(synthetic()).run([(0.0, 1e-6, -10.0)], 1e-6)
    slope = (level_at(record, "vout", 0.6e-6) - level_at(record, "vout", 0.2e-6)) / 0.4e-6
    assert slope == pytest.approx(8e-6 / 5e-12, rel=0.01)


def test_power_between_fitted_powers_is_interpolated():
    model = intwake_model.Model(synthetic())
    assert model.irect(1.0, -5.0, 0.35) == pytest.approx(25.0)
    assert model.irect(1.0, -30.0, 0.35) == pytest.approx(0.1)
    assert model.irect(1.0, intwake_model.DBM_OFF, 0.35) == 0.0


# ---- detector ------------------------------------------------------------------

def test_wake_rises_at_the_threshold_plus_delay_and_falls_on_the_decay():
    record, rises = intwake_model.Model(synthetic()).run([(0.0, 1.0e-6, -10.0)], 3e-6)
    assert rises == pytest.approx([1.2 / 1.6e6 + 50e-9], abs=10e-9)
    falls = [t for t, before, after in zip(record["time"][1:], record["wake"][:-1], record["wake"][1:])
             if before and not after]
    after = record["time"] > 1.0e-6
    crossing = record["time"][after][np.argmax(record["vout"][after] < 1.14)]
    assert crossing == pytest.approx(1.0e-6 + (1.6 - 1.14) / 0.4e6, abs=30e-9)
    assert falls == pytest.approx([crossing + 50e-9], abs=10e-9)


def test_no_wake_below_the_threshold():
    _, rises = intwake_model.Model(synthetic()).run([(0.0, 0.7e-6, -10.0)], 3e-6)
    assert rises == []


def test_ready_delays_wake():
    _, rises = intwake_model.Model(synthetic(tau_rd=1e-6)).run([(0.0, 3e-6, -10.0)], 3e-6)
    assert rises and rises[0] > 1.2 / 1.6e6 + 0.3e-6


def test_trial_decisions_follow_the_code():
    model = intwake_model.Model(synthetic())
    threshold = [1.2 * 0.536 / (0.6 - 0.008 * code) for code in range(16)]
    for code in range(16):
        assert model.wakes_at(code, 1.20) is (threshold[code] <= 1.20)
    code, flag, _ = procedure.search(lambda code: model.wakes_at(code, 1.20))
    assert (code, flag) == (8, False)


def test_noise_draws_repeat_with_the_seed():
    first = intwake_model.Model(synthetic(noise_v=1e-3), seed=3)
    second = intwake_model.Model(synthetic(noise_v=1e-3), seed=3)
    other = intwake_model.Model(synthetic(noise_v=1e-3), seed=4)
    draws = [first.draw() for _ in range(5)]
    assert draws == [second.draw() for _ in range(5)]
    assert draws != [other.draw() for _ in range(5)]


# ---- inputs --------------------------------------------------------------------

def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(intwake_model.ModelError):
        intwake_model.Params.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{\"corner\": \"tt\"")
    with pytest.raises(intwake_model.ModelError):
        intwake_model.Params.load(bad)
    path = tmp_path / "params.json"
    synthetic().save(path)
    assert intwake_model.Params.load(path) == synthetic()


def test_bad_code_and_run_fail():
    with pytest.raises(intwake_model.ModelError):
        intwake_model.Model(synthetic(), code=16)
    with pytest.raises(intwake_model.ModelError):
        intwake_model.Model(synthetic()).run([(0.0, 1e-6, -10.0)], 0.0)


def test_startup_returns_nan_without_wake():
    t_wake, _ = intwake_model.startup(synthetic(), 8, dbm=-25.0, stop=1e-6)
    assert math.isnan(t_wake)


def test_a_chattering_run_fails_by_count():
    model = intwake_model.Model(synthetic())
    model.evaluations = intwake_model.MAX_EVALUATIONS
    with pytest.raises(intwake_model.ModelError):
        model.derivatives(0.0, np.zeros(7), -10.0, False, False)
