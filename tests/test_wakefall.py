# ------------------------------------------------------------------------------
# test_wakefall.py  known-answer tests of the WAKE fall figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import measure
import wakefall


def write(path, columns):
    time = columns[0]
    table = []
    for column in columns[1:]:
        table += [time, column]
    np.savetxt(path, np.column_stack(table))
    return path


def threshold_record(tmp_path, fall_at=1.12, high_at_start=True):
    time = np.linspace(0, wakefall.FALL[-1][0], 4601)
    vout = np.interp(time, [t for t, _ in wakefall.FALL], [v for _, v in wakefall.FALL])
    high = time > 1.5e-6 if high_at_start else time > 9e-6
    high &= ~((time > wakefall.FALL_START) & (vout < fall_at))
    return write(tmp_path / "threshold.txt", [time, vout, np.where(high, vout, 0.0)])


def test_falling_threshold_known_level(tmp_path):
    assert wakefall.falling_threshold(threshold_record(tmp_path, 1.12)) == pytest.approx(1.12, abs=0.001)
    assert wakefall.falling_threshold(threshold_record(tmp_path, 1.09)) == pytest.approx(1.09, abs=0.001)


def test_falling_threshold_needs_wake_high_first(tmp_path):
    with pytest.raises(measure.MeasureError, match="low"):
        wakefall.falling_threshold(threshold_record(tmp_path, high_at_start=False))


def fall_record(tmp_path, fall_at):
    time = np.linspace(0, 5e-6, 5001)
    vout = np.where(time < 1e-6, 1.5 * time / 1e-6, 1.5)
    vout = np.where(time > 2e-6, np.maximum(1.5 - 0.7e6 * (time - 2e-6), 0.6), vout)
    wake = np.where((time > 0.9e-6) & ~((time > 2e-6) & (vout < fall_at)), vout, 0.0)
    ready = np.where(time > 0.8e-6, vout, 0.0)
    vref = np.full_like(time, 0.70)
    tap = 0.61 * vout
    gate = np.where(time < 2e-6, 1.0, 0.0)
    return write(tmp_path / "fall.txt", [time, vout, wake, ready, vref, tap, gate])


def test_fall_figures_known_answer(tmp_path):
    figures = wakefall.fall_figures(fall_record(tmp_path, 1.05), threshold=1.11)
    assert figures["wake_fall_vout_v"] == pytest.approx(1.05, abs=0.002)
    assert figures["vout_at_off_v"] == pytest.approx(1.5, abs=0.002)
    assert figures["fall_delay_us"] == pytest.approx(0.06 / 0.7, abs=0.003)
    assert figures["tap_at_fall_v"] == pytest.approx(0.61 * 1.05, abs=0.002)
    assert figures["ready_at_fall"] == 1


def test_fall_figures_missing_column_fails(tmp_path):
    path = write(tmp_path / "fall.txt", [np.linspace(0, 1, 10)] * 4)
    with pytest.raises(measure.MeasureError):
        wakefall.fall_figures(path, threshold=1.11)
