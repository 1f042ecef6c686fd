# ------------------------------------------------------------------------------
# measure.py  waveform figures for the command benches
# ------------------------------------------------------------------------------
"""Edges, thresholds and settled values taken from ngspice's wrdata tables."""

import math
from pathlib import Path

import numpy as np

# WAKE counts as high above half of VOUT, and never below this level, because
# no load gate reads a level under 0.3 V as a one.
LOGIC_FLOOR = 0.3


class MeasureError(Exception):
    """The waveform is missing, garbled or too short to give the figure."""


# ---- reading -------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file as {name: array}, with 'time' from its first column.

    wrdata writes a time column before every vector, so a file of n vectors has
    2n columns, and every time column must be the same.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 3:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not {2 * len(names)} columns for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    times = table[:, 0]
    if np.any(np.diff(times) < 0) or any(not np.array_equal(times, table[:, 2 * k]) for k in range(len(names))):
        raise MeasureError(f"{path} has time columns that differ or run backwards")
    columns = {"time": times}
    columns.update({name: table[:, 2 * k + 1] for k, name in enumerate(names)})
    return columns


def read_printed(text, names):
    """Values that ngspice printed as 'name = number', for each of names; a missing one fails."""
    found = {}
    for line in text.splitlines():
        key, sign, rest = line.partition("=")
        key, value = key.strip().lower(), rest.split()
        if not sign:
            continue
        if key in names and value:
            try:
                found[key] = float(value[0])
            except ValueError:
                raise MeasureError(f"{key} was printed as {value[0]!r}, not a number") from None
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# ---- edges ---------------------------------------------------------------------

def crossings(time, signal, level, edge):
    """Times at which signal crosses level upward ('rise') or downward ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = np.asarray(signal) > level
    where = np.flatnonzero(above[1:] != above[:-1])
    times = []
    for k in where:
        rising = bool(above[k + 1])
        if rising != (edge == "rise"):
            continue
        span = signal[k + 1] - signal[k]
        share = (level - signal[k]) / span if span else 0.0
        times.append(time[k] + share * (time[k + 1] - time[k]))
    return times


def logic_high(wake, vout):
    """WAKE as a logic level of its own supply."""
    return np.asarray(wake) > np.maximum(0.5 * np.asarray(vout), LOGIC_FLOOR)


def logic_edges(time, wake, vout):
    """(rising times, falling times) of WAKE read as logic against VOUT."""
    level = logic_high(wake, vout).astype(float)
    return crossings(time, level, 0.5, "rise"), crossings(time, level, 0.5, "fall")


def settled(time, signal, start, stop):
    """Mean of signal between start and stop, which must lie inside the record."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ---- wake figures --------------------------------------------------------------

def wake_figures(time, vout, wake, t_on, settle_window):
    """Figures of one burst that starts at t_on (envelope 50% point).

    The wake edge is the last rising edge of WAKE, and it counts only if WAKE
    stays high to the end. Every rising edge before it is an early pulse, as is
    any edge at all before t_on.
    """
    rises, falls = logic_edges(time, wake, vout)
    stays = bool(logic_high(wake[-1:], vout[-1:])[0])
    high_from_start = bool(logic_high(wake[:1], vout[:1])[0])
    early = len(rises) - 1 if stays and rises else len(rises)
    early += int(high_from_start)
    figures = {
        "wake_ok": int(stays and len(rises) == 1 and not high_from_start and rises[0] > t_on),
        "early_wake_pulses": early,
        "t_wake_us": (rises[-1] - t_on) * 1e6 if stays and rises else math.nan,
        "vout_v": settled(time, vout, time[-1] - settle_window, time[-1]),
    }
    if stays and rises and rises[-1] < t_on:
        figures["t_wake_us"] = math.nan
    return figures


def wake_budget(time, vout, ready, wake, t_on, level):
    """Times from t_on to VOUT passing level, to READY and to WAKE (us), and VOUT when READY rises.

    READY and WAKE are read as logic levels of VOUT. Each time is taken at the
    first rising edge after t_on, and a signal that never rises fails.
    """
    marks = {}
    passes = [t for t in crossings(time, vout, level, "rise") if t > t_on]
    if not passes:
        raise MeasureError(f"VOUT never passes {level:g} V after the burst starts")
    marks["t_vout_us"] = passes[0]
    for name, signal in (("t_ready_us", ready), ("t_wake_edge_us", wake)):
        rises = [t for t in logic_edges(time, signal, vout)[0] if t > t_on]
        if not rises:
            raise MeasureError(f"{name[2:-3].replace('_edge', '').upper()} never rises after the burst starts")
        marks[name] = rises[0]
    figures = {name: (moment - t_on) * 1e6 for name, moment in marks.items()}
    figures["vout_at_ready_v"] = float(np.interp(marks["t_ready_us"], time, vout))
    return figures


def ramp_threshold(time, vout, wake, edge):
    """VOUT at the first WAKE edge of the given direction during a ramp."""
    rises, falls = logic_edges(time, wake, vout)
    chosen = rises if edge == "rise" else falls
    if not chosen:
        raise MeasureError(f"WAKE has no {edge} edge in the ramp")
    return float(np.interp(chosen[0], time, vout))


def code_from_pins(levels, high):
    """The 4-bit code from the strap levels [TRIM3, TRIM2, TRIM1, TRIM0] at logic level high."""
    if len(levels) != 4:
        raise MeasureError(f"a code has 4 bits, not {len(levels)}")
    code = 0
    for level in levels:
        if not -0.1 * high < level < 1.1 * high or 0.2 * high < level < 0.8 * high:
            raise MeasureError(f"a trim pin sits at {level:.3f} V, which is no logic level of {high:g} V")
        code = 2 * code + int(level > 0.5 * high)
    return code


# ---- wake fall -----------------------------------------------------------------

def wake_fall(time, vout, wake, gate, floor):
    """Figures of WAKE's fall after the burst ends, at GATE's falling 50% point.

    wake_fall_vout_v is VOUT at the first falling WAKE edge after the burst ends.
    If WAKE has not fallen, it is VOUT at the end of the record, which must then
    have reached floor, so that the figure shows how far VOUT fell with WAKE high.
    """
    offs = crossings(time, gate, 0.5, "fall")
    if not offs:
        raise MeasureError("the burst never ends")
    t_off = offs[0]
    if not logic_high([np.interp(t_off, time, wake)], [np.interp(t_off, time, vout)])[0]:
        raise MeasureError("WAKE is low when the burst ends")
    falls = [t for t in logic_edges(time, wake, vout)[1] if t > t_off]
    if falls:
        t_fall = falls[0]
    elif vout[-1] <= floor:
        t_fall = time[-1]
    else:
        raise MeasureError(f"the record ends with WAKE high and VOUT at {vout[-1]:.3f} V, above {floor:g} V")
    return {"t_off_us": t_off * 1e6, "wake_fell": int(bool(falls)), "t_fall_us": t_fall * 1e6,
            "wake_fall_vout_v": float(np.interp(t_fall, time, vout))}


def fall_delay(time, vout, t_off, t_fall, threshold):
    """Time (us) from VOUT falling through threshold after t_off to WAKE's fall at t_fall.

    Negative when WAKE falls before VOUT reaches the threshold.
    """
    passes = [t for t in crossings(time, vout, threshold, "fall") if t > t_off]
    if not passes:
        raise MeasureError(f"VOUT never falls through {threshold:.4f} V after the burst ends")
    return (t_fall - passes[0]) * 1e6


# ---- reference tracking --------------------------------------------------------

def vref_errors(time, vref, settled, moments):
    """Largest |VREF - settled| in percent of settled at the given moments."""
    if not settled > 0:
        raise MeasureError(f"settled VREF of {settled:g} V is no reference level")
    if not len(moments):
        raise MeasureError("no moment to read VREF at")
    errors = [abs(float(np.interp(t, time, vref)) - settled) for t in moments]
    return 100 * max(errors) / settled


def vref_peak(time, vref, settled):
    """Largest excursion of VREF above settled over the record, in percent of settled."""
    if not settled > 0:
        raise MeasureError(f"settled VREF of {settled:g} V is no reference level")
    return 100 * max(float(np.max(vref)) - settled, 0.0) / settled
