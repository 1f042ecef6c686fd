# ------------------------------------------------------------------------------
# test_bursts.py  known-answer tests of the false-wake count
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import bursts
import measure


def record(tmp_path, vout, wake):
    time = np.linspace(0, 1e-5, len(vout))
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([time, vout, time, wake]))
    return path


def ramp_with_wake_at(levels, tmp_path):
    vout = np.concatenate([np.linspace(0, 1.3, 200), np.linspace(1.3, 0.2, 200)] * 2)
    wake = np.zeros_like(vout)
    for start, level in zip((0, 400), levels):
        leg = slice(start, start + 200)
        wake[leg] = np.where(vout[leg] >= level, vout[leg], 0.0)
    return record(tmp_path, vout, wake)


def test_edge_below_window_counts(tmp_path):
    count, peak = bursts.false_wakes(ramp_with_wake_at([1.10, 1.20], tmp_path))
    assert count == 1
    assert peak == pytest.approx(1.3)


def test_order_of_edges_does_not_matter(tmp_path):
    assert bursts.false_wakes(ramp_with_wake_at([1.20, 1.10], tmp_path))[0] == 1
    assert bursts.false_wakes(ramp_with_wake_at([1.20, 1.18], tmp_path))[0] == 0
    assert bursts.false_wakes(ramp_with_wake_at([0.95, 1.05], tmp_path))[0] == 2


def test_wake_high_from_the_start_counts(tmp_path):
    vout = np.full(50, 0.8)
    assert bursts.false_wakes(record(tmp_path, vout, vout))[0] == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bursts.false_wakes(tmp_path / "none.txt")


def test_vref_figures_against_the_last_burst():
    time = np.linspace(0, 9e-6, 9001)
    vout = np.full_like(time, 1.4)
    ready = np.where((time > 1e-6) & (time < 3e-6) | (time > 5e-6), vout, 0.0)
    vref = np.full_like(time, 0.70)
    vref[(time > 0.99e-6) & (time < 1.01e-6)] = 0.77
    vref[(time > 4.99e-6) & (time < 5.01e-6)] = 0.735
    figures = bursts.vref_figures({"time": time, "vout": vout, "ready": ready, "vref": vref})
    assert figures["vref_settled_v"] == pytest.approx(0.70)
    assert figures["vref_ready_err_pct"] == pytest.approx(10.0, abs=0.2)
    assert figures["vref_peak_pct"] == pytest.approx(10.0, abs=0.01)


def test_vref_figures_without_ready_fails():
    time = np.linspace(0, 9e-6, 100)
    flat = np.full_like(time, 0.7)
    with pytest.raises(measure.MeasureError, match="READY"):
        bursts.vref_figures({"time": time, "vout": flat * 2, "ready": 0 * flat, "vref": flat})
