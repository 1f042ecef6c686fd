# ------------------------------------------------------------------------------
# rates.py  false-wake and missed-wake counts of a burst train
# ------------------------------------------------------------------------------
"""False and missed wakes of one sampled record, counted per burst and per gap."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, crossings, logic_edges, logic_high  # noqa: E402

# ---- counting levels -------------------------------------------------------------
RISE_FLOOR_V     = 1.16
HIGH_FLOOR_V     = 1.00
PASS_LEVEL_V     = 1.24
WAKE_TIME_S      = 2e-6

# Times are compared with a slack of this share of the record, so that a burst
# list and a simulator's time axis that differ in the last digits still agree.
TIME_TOLERANCE   = 1e-9


# ---- input checks ----------------------------------------------------------------

def checked_record(time, vout, wake):
    """The three columns as float arrays; an empty, unsorted, ragged or non-finite record fails."""
    columns = [np.asarray(column, dtype=float) for column in (time, vout, wake)]
    if any(column.ndim != 1 for column in columns):
        raise MeasureError("time, vout and wake must each be one column")
    if len({column.size for column in columns}) != 1:
        raise MeasureError(f"time, vout and wake have {columns[0].size}, {columns[1].size} and {columns[2].size} points")
    if columns[0].size < 2:
        raise MeasureError(f"the record holds {columns[0].size} points, fewer than two")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("the record holds values that are not finite")
    if np.any(np.diff(columns[0]) < 0):
        raise MeasureError("the record's time runs backwards")
    if columns[0][-1] <= columns[0][0]:
        raise MeasureError("the record spans no time")
    return columns


def checked_bursts(bursts, time, slack):
    """Bursts as (start, stop) pairs, in order, apart from each other and inside the record."""
    bursts = [(float(start), float(stop)) for start, stop in bursts]
    if not bursts:
        raise MeasureError("there is no burst to count")
    for start, stop in bursts:
        if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
            raise MeasureError(f"a burst from {start:g} to {stop:g} s is no interval")
        if start < time[0] - slack or stop > time[-1] + slack:
            raise MeasureError(f"the burst from {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    for (_, stop), (start, _) in zip(bursts, bursts[1:]):
        if start <= stop:
            raise MeasureError(f"a burst starts at {start:g} s, not after the one before it ends at {stop:g} s")
    return bursts


# ---- intervals -------------------------------------------------------------------

def intervals_of(bursts, end, slack):
    """(kind, start, stop) of every burst and of every gap after one, the tail included if it has length."""
    intervals = []
    for index, (start, stop) in enumerate(bursts):
        intervals.append(("burst", start, stop))
        gap_end = bursts[index + 1][0] if index + 1 < len(bursts) else end
        if gap_end > stop + slack:
            intervals.append(("gap", stop, gap_end))
    return intervals


def segment(time, signal, start, stop):
    """Time and signal from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    return moments, np.interp(moments, time, signal)


def high_stretches(time, vout, wake):
    """(start, stop) of every stretch with WAKE high as logic, the record's ends closing open ones."""
    rises, falls = logic_edges(time, wake, vout)
    starts = list(rises)
    if logic_high(wake[:1], vout[:1])[0]:
        starts.insert(0, float(time[0]))
    stops = list(falls)
    if logic_high(wake[-1:], vout[-1:])[0]:
        stops.append(float(time[-1]))
    if len(starts) != len(stops):
        raise MeasureError("WAKE's rising and falling edges do not pair up")
    return list(zip(starts, stops))


# ---- false wakes -----------------------------------------------------------------

def false_wake_spans(time, vout, wake):
    """Moments and stretches that make a false wake, as (start, stop) spans.

    A WAKE rise below RISE_FLOOR_V is a span of zero length at its edge. Every
    stretch with WAKE high and VOUT below HIGH_FLOOR_V is a span of its own.
    """
    spans = []
    rises = logic_edges(time, wake, vout)[0]
    for moment in rises:
        if np.interp(moment, time, vout) < RISE_FLOOR_V:
            spans.append((moment, moment))

    for start, stop in high_stretches(time, vout, wake):
        moments, levels = segment(time, vout, start, stop)
        if levels.min() >= HIGH_FLOOR_V:
            continue
        edges = sorted([(moment, "fall") for moment in crossings(moments, levels, HIGH_FLOOR_V, "fall")]
                       + [(moment, "rise") for moment in crossings(moments, levels, HIGH_FLOOR_V, "rise")])
        below_from = start if levels[0] <= HIGH_FLOOR_V else None
        for moment, edge in edges:
            if edge == "fall" and below_from is None:
                below_from = moment
            elif edge == "rise" and below_from is not None:
                spans.append((below_from, moment))
                below_from = None
        if below_from is not None:
            spans.append((below_from, stop))
    return spans


def holds(span, interval, closed):
    """True if the span meets the interval, which is half-open unless closed."""
    first, last = span
    _, start, stop = interval
    if last < start:
        return False
    return first < stop or (closed and first <= stop)


# ---- counts ----------------------------------------------------------------------

def count_rates(time, vout, wake, bursts):
    """False and missed wakes of a record against its bursts, with their denominators.

    Bursts and gaps are half-open, [start, stop), and the last interval is closed
    at the record's end. A burst or gap counts once however many false wakes it
    holds. A false wake before the first burst lies in no interval and fails.
    """
    time, vout, wake = checked_record(time, vout, wake)
    slack = TIME_TOLERANCE * float(time[-1] - time[0])
    bursts = checked_bursts(bursts, time, slack)
    intervals = intervals_of(bursts, float(time[-1]), slack)

    # false wakes
    spans = false_wake_spans(time, vout, wake)
    if any(first < bursts[0][0] for first, _ in spans):
        raise MeasureError("a false wake comes before the first burst, in no burst or gap")
    false_intervals = [interval for number, interval in enumerate(intervals)
                       if any(holds(span, interval, number == len(intervals) - 1) for span in spans)]

    # missed wakes
    eligible, missed = [], []
    for start, stop in bursts:
        if stop - start < WAKE_TIME_S - slack:
            continue
        if segment(time, vout, start, stop)[1].max() <= PASS_LEVEL_V:
            continue
        eligible.append((start, stop))
        at_start = logic_high([np.interp(start, time, wake)], [np.interp(start, time, vout)])[0]
        at_stop = logic_high([np.interp(stop, time, wake)], [np.interp(stop, time, vout)])[0]
        if not at_start and not at_stop:
            missed.append((start, stop))

    return {
        "false_wakes": len(false_intervals),
        "intervals": len(intervals),
        "missed_wakes": len(missed),
        "eligible_bursts": len(eligible),
        "false_wake_intervals": false_intervals,
        "missed_bursts": missed,
    }
