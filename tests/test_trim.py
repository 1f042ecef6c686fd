# ------------------------------------------------------------------------------
# test_trim.py  known-answer tests of the ramp thresholds
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import macro
import measure
import trim


def ramp_record(tmp_path, rise, fall, high_at_start=False):
    time = np.linspace(0, macro.RAMP[-1][0], 20001)
    vout = np.interp(time, *zip(*macro.RAMP))
    state, wake = high_at_start, []
    for now, level in zip(time, vout):
        if now > macro.RAMP_SETTLED or not high_at_start:
            state = level > rise if not state else level > fall
        wake.append(level if state else 0.0)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, vout, time, np.array(wake)]))
    return path


def test_rising_threshold_of_a_known_ramp(tmp_path):
    rise, time, vout, wake = trim.thresholds(ramp_record(tmp_path, 1.21, 1.13))
    assert rise == pytest.approx(1.21, abs=0.001)
    after = time >= macro.RAMP_UP_END
    assert measure.ramp_threshold(time[after], vout[after], wake[after], "fall") == pytest.approx(1.13, abs=0.001)


def test_thresholds_in_both_orders(tmp_path):
    low, *_ = trim.thresholds(ramp_record(tmp_path, 1.17, 1.10))
    high, *_ = trim.thresholds(ramp_record(tmp_path, 1.23, 1.10))
    assert high - low == pytest.approx(0.06, abs=0.002)


def test_wake_high_before_the_ramp_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(ramp_record(tmp_path, 0.9, 0.8))


def test_missing_ramp_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(tmp_path / "none.txt")
