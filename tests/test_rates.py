# ------------------------------------------------------------------------------
# test_rates.py  false-wake and missed-wake counting rules
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import MeasureError
from rates import count_rates

US   = 1e-6
STEP = 0.5e-9


def record(corners, highs, stop):
    """VOUT through (us, V) corners, and WAKE at VOUT inside each (rise, fall) span in us."""
    time = np.arange(0.0, stop * US + STEP / 2, STEP)
    moments, levels = zip(*corners)
    vout = np.interp(time, np.array(moments) * US, levels)
    high = np.zeros(time.size, dtype=bool)
    for rise, fall in highs:
        high |= (time >= rise * US) & (time < fall * US)
    return time, vout, np.where(high, vout, 0.0)


def bursts_of(*spans):
    return [(start * US, stop * US) for start, stop in spans]


# ---- two bursts ----------------------------------------------------------------------
# VOUT rises at 0.5 V/us from 0.9 V to 1.30 V and decays at 0.2 V/us between bursts.
TWO_BURSTS = bursts_of((0, 3), (5, 8))
TWO_VOUT   = [(0, 0.9), (0.8, 1.30), (3, 1.30), (5, 0.90), (5.8, 1.30), (8, 1.30), (9, 1.10)]
CLEAN_WAKE = [(0.6, 3.8), (5.6, 8.8)]


def test_clean_wake_counts_nothing():
    rates = count_rates(*record(TWO_VOUT, CLEAN_WAKE, 9), TWO_BURSTS)
    assert rates["false_wakes"] == 0
    assert rates["intervals"] == 4
    assert rates["missed_wakes"] == 0
    assert rates["eligible_bursts"] == 2
    assert rates["false_wake_intervals"] == [] and rates["missed_bursts"] == []


def test_rise_at_1v10_is_one_false_wake_in_its_burst():
    rates = count_rates(*record(TWO_VOUT, [(0.4, 3.8), (5.6, 8.8)], 9), TWO_BURSTS)
    assert rates["false_wakes"] == 1
    assert rates["false_wake_intervals"] == [("burst", 0.0, 3 * US)]
    assert rates["missed_wakes"] == 0


def test_wake_high_at_0v95_is_one_false_wake_in_the_gap():
    # WAKE falls at 4.75 us, with VOUT at 0.95 V
    rates = count_rates(*record(TWO_VOUT, [(0.6, 4.75), (5.6, 8.8)], 9), TWO_BURSTS)
    assert rates["false_wakes"] == 1
    kind, start, stop = rates["false_wake_intervals"][0]
    assert kind == "gap"
    assert math.isclose(start, 3 * US) and math.isclose(stop, 5 * US)


def test_wake_high_through_a_gap_into_the_next_burst_counts_in_both():
    # VOUT falls to 0.50 V in the gap, and WAKE falls only 0.1 us into the next burst
    vout = [(0, 0.9), (0.8, 1.30), (3, 1.30), (5, 0.50), (6.6, 1.30), (8, 1.30)]
    rates = count_rates(*record(vout, [(0.6, 5.1), (6.4, 8)], 8), TWO_BURSTS)
    assert [kind for kind, _, _ in rates["false_wake_intervals"]] == ["gap", "burst"]
    assert rates["false_wake_intervals"][1][1] == 5 * US
    assert rates["intervals"] == 3


def test_two_faults_in_one_burst_count_once():
    # a rise at 0.95 V is both a rise below 1.16 V and WAKE high below 1.00 V
    rates = count_rates(*record(TWO_VOUT, [(0.1, 3.8), (5.6, 8.8)], 9), TWO_BURSTS)
    assert rates["false_wakes"] == 1


# ---- missed wakes --------------------------------------------------------------------
ONE_VOUT = [(0, 0.9), (0.8, 1.30), (4, 1.30)]


def test_long_burst_ending_with_wake_low_is_missed():
    rates = count_rates(*record(ONE_VOUT, [], 4), bursts_of((0, 3)))
    assert rates["missed_wakes"] == 1
    assert rates["eligible_bursts"] == 1
    assert rates["missed_bursts"] == [(0.0, 3 * US)]
    assert rates["false_wakes"] == 0 and rates["intervals"] == 2


def test_short_burst_ending_with_wake_low_is_no_miss():
    rates = count_rates(*record(ONE_VOUT, [], 4), bursts_of((0, 1.5)))
    assert rates["missed_wakes"] == 0
    assert rates["eligible_bursts"] == 0


@pytest.mark.parametrize("fall_us, missed", [(5.0, 0), (3.2, 1)])
def test_wake_high_when_the_burst_starts_is_no_miss(fall_us, missed):
    # VOUT stays above 1.20 V over the 0.5 us gap, and WAKE falls inside the
    # second burst (5.0 us) or inside the gap (3.2 us)
    vout = [(0, 0.9), (0.8, 1.30), (3, 1.30), (3.5, 1.20), (3.7, 1.30), (7, 1.30)]
    rates = count_rates(*record(vout, [(0.6, fall_us)], 7), bursts_of((0, 3), (3.5, 6.5)))
    assert rates["eligible_bursts"] == 2
    assert rates["missed_wakes"] == missed
    assert rates["false_wakes"] == 0


# ---- edge levels ---------------------------------------------------------------------

@pytest.mark.parametrize("level, expected", [(1.159, 1), (1.161, 0)])
def test_rise_level_edge(level, expected):
    rise_us = (level - 0.9) / 0.5
    rates = count_rates(*record(TWO_VOUT, [(rise_us, 3.8), (5.6, 8.8)], 9), TWO_BURSTS)
    assert rates["false_wakes"] == expected


@pytest.mark.parametrize("level, expected", [(0.999, 1), (1.001, 0)])
def test_high_level_edge(level, expected):
    fall_us = 3 + (1.30 - level) / 0.2
    rates = count_rates(*record(TWO_VOUT, [(0.6, fall_us), (5.6, 8.8)], 9), TWO_BURSTS)
    assert rates["false_wakes"] == expected


@pytest.mark.parametrize("peak, eligible", [(1.239, 0), (1.241, 1)])
def test_pass_level_edge(peak, eligible):
    vout = [(0, 0.9), (0.8, peak), (4, peak)]
    rates = count_rates(*record(vout, [], 4), bursts_of((0, 3)))
    assert rates["eligible_bursts"] == eligible
    assert rates["missed_wakes"] == eligible


@pytest.mark.parametrize("length_us, eligible", [(1.99, 0), (2.00, 1), (2.01, 1)])
def test_burst_length_edge(length_us, eligible):
    rates = count_rates(*record(ONE_VOUT, [], 4), bursts_of((1, 1 + length_us)))
    assert rates["eligible_bursts"] == eligible
    assert rates["missed_wakes"] == eligible


# ---- bad input -----------------------------------------------------------------------

def test_bad_records_fail():
    time, vout, wake = record(TWO_VOUT, CLEAN_WAKE, 9)
    unsorted = time.copy()
    unsorted[[10, 11]] = unsorted[[11, 10]]
    holed = vout.copy()
    holed[100] = np.nan
    for columns in ([], [], []), (unsorted, vout, wake), (time, vout[:-1], wake), (time, holed, wake):
        with pytest.raises(MeasureError):
            count_rates(*columns, TWO_BURSTS)


def test_bad_bursts_fail():
    columns = record(TWO_VOUT, CLEAN_WAKE, 9)
    for bursts in [], bursts_of((0, 3), (2, 8)), bursts_of((0, 3), (5, 10)), bursts_of((3, 1)):
        with pytest.raises(MeasureError):
            count_rates(*columns, bursts)


def test_false_wake_before_the_first_burst_fails():
    with pytest.raises(MeasureError):
        count_rates(*record(TWO_VOUT, [(0.1, 3.8)], 9), bursts_of((0.5, 3), (5, 8)))
