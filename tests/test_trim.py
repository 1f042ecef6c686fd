# ------------------------------------------------------------------------------
# test_trim.py  known-answer tests of the ramp thresholds
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import macro
import measure
import trim


def ramp_record(tmp_path, rise, fall, untrimmed, high_at_start=False):
    time = np.linspace(0, macro.RAMP[-1][0], 30001)
    vout = np.interp(time, *zip(*macro.RAMP))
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


def test_wake_high_before_the_ramp_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(ramp_record(tmp_path, 0.9, 0.8, 1.2))


def test_missing_ramp_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trim.thresholds(tmp_path / "none.txt")
