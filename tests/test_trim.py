# ------------------------------------------------------------------------------
# test_trim.py  known-answer tests of the ramp thresholds
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import macro
import measure
import trim


def implied_code(untrimmed):
    return round(macro.UNTRIMMED_CODE + (1.20 - untrimmed) / macro.LSB)


def ramp_record(tmp_path, rise, fall, untrimmed, high_at_start=False, code=None):
    points = macro.ramp_points(implied_code(untrimmed) if code is None else code)
    time = np.linspace(0, points[-1][0], 30001)
    vout = np.interp(time, *zip(*points))
    state, wake = high_at_start, []
    for now, level in zip(time, vout):
        threshold = rise if now < macro.RAMP_SWITCH else untrimmed
        if macro.RAMP_SWITCH <= now < macro.RAMP_SWITCH + 2e-6:
            state = False
        elif now > macro.RAMP_SETTLED or not high_at_start:
            state = level > threshold if not state else level > fall
        wake.append(level if state else 0.0)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, vout, time, np.array(wake)]))
    return path


def test_thresholds_of_a_known_ramp(tmp_path):
    rise, fall, untrimmed = trim.thresholds(ramp_record(tmp_path, 1.21, 1.13, 1.26))
    assert rise == pytest.approx(1.21, abs=0.001)
    assert fall == pytest.approx(1.13, abs=0.001)
    assert untrimmed == pytest.approx(1.26, abs=0.001)


def test_thresholds_in_both_orders(tmp_path):
    low = trim.thresholds(ramp_record(tmp_path, 1.17, 1.10, 1.30))
    high = trim.thresholds(ramp_record(tmp_path, 1.23, 1.10, 1.12))
    assert high[0] - low[0] == pytest.approx(0.06, abs=0.002)
    assert low[2] - high[2] == pytest.approx(0.18, abs=0.002)


def test_untrimmed_ramp_follows_the_code():
    low, high = macro.untrimmed_window(13)
    assert (low + high) / 2 == pytest.approx(1.12, abs=1e-6)
    low, high = macro.untrimmed_window(4)
    assert (low + high) / 2 == pytest.approx(1.264, abs=1e-6)


def test_untrimmed_threshold_outside_its_ramp_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(ramp_record(tmp_path, 1.20, 1.12, 1.30, code=13))


def test_wake_high_before_the_ramp_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(ramp_record(tmp_path, 0.9, 0.8, 1.2))


def test_missing_ramp_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(tmp_path / "none.txt")
