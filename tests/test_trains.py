# ------------------------------------------------------------------------------
# test_trains.py  known-answer tests of the burst-train replays
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
import trains
from test_model import synthetic


def test_trains_repeat_with_the_seed_and_stay_in_range():
    first, again = trains.random_trains(seed=3, count=4), trains.random_trains(seed=3, count=4)
    assert first == again
    assert first != trains.random_trains(seed=4, count=4)
    for train in first:
        for (on, off, dbm), following in zip(train, train[1:] + [None]):
            assert trains.ON_RANGE[0] <= off - on <= trains.ON_RANGE[1]
            assert trains.DBM_RANGE[0] <= dbm <= trains.DBM_RANGE[1]
            if following:
                assert trains.OFF_RANGE[0] <= following[0] - off <= trains.OFF_RANGE[1]


def test_shortest_burst_is_the_one_that_reaches_the_threshold():
    # 8 uA net into 5 pF: VOUT reaches the 1.20 V threshold after 0.75 us of RF
    length = trains.shortest(synthetic(), 8, -10.0, after_gap=False)
    assert length == pytest.approx(0.75e-6, abs=0.03e-6)


def test_no_burst_wakes_at_a_power_too_low():
    assert math.isnan(trains.shortest(synthetic(), 8, -30.0, after_gap=False))


def test_power_sweep_falls_with_power():
    times = trains.power_sweep(synthetic(), 8)
    found = [t for t in times if not math.isnan(t)]
    assert len(found) >= 10
    assert np.all(np.diff(found) <= 1e-9)


def test_a_missing_transistor_train_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        trains.compare_train(synthetic(), 8, tmp_path / "train.txt")
