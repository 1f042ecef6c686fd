# ------------------------------------------------------------------------------
# fit.py  parameters of the model from block runs
# ------------------------------------------------------------------------------
"""Fits of the model's curves, lags and delays to sampled block waveforms.

Every fit returns its parameter and its residual, so the bench can print the
largest. A record too short or garbled for a fit raises FitError.
"""

import numpy as np
from scipy.optimize import least_squares, minimize_scalar


# the band above a two-sided state's rising level over which its fall fades in (V)
SIDE_BAND = 0.005

# the band below a knee over which a start-up shift fades out (V)
KNEE_BAND = 0.05


class FitError(Exception):
    """The record cannot give the parameter."""


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise FitError("the record holds fewer than three samples")
    if np.any(np.diff(time) <= 0):
        raise FitError("the record's time does not rise")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise FitError("a signal is not finite or not as long as its time")
        out.append(signal)
    return time, out


# ---- levels --------------------------------------------------------------------

def cycle_mean(time, signal, stop, cycles, period):
    """Mean of signal over the whole RF cycles that end at stop, so that ripple does not alias."""
    time, (signal,) = _check(time, signal)
    start = stop - cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise FitError(f"window {start:g} to {stop:g} s is outside the record")
    grid = np.linspace(start, stop, 40 * cycles + 1)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def step_levels(time, signal, count, hold, cycles, period):
    """The settled value at the end of each of count held steps of length hold."""
    return [cycle_mean(time, signal, (k + 1) * hold, cycles, period) for k in range(count)]


def held_means(time, signal, count, hold, share=0.2):
    """Mean over the last share of each of count held steps (no ripple to respect)."""
    time, (signal,) = _check(time, signal)
    means = []
    for k in range(count):
        stop = (k + 1) * hold
        keep = (time >= stop - share * hold) & (time <= stop)
        if keep.sum() < 2:
            raise FitError(f"step {k} holds fewer than two samples")
        means.append(float(np.mean(signal[keep])))
    return means


# ---- rectifier -------------------------------------------------------------------

def capacitance(time, vout, current, window, period):
    """C (F) that best gives C dVOUT = current dt over the window, and the residual in %.

    VOUT is first averaged over one RF period, so that the ripple does not enter
    the fit, and C is fitted to the charge of each 10 ns step. current is a
    function of VOUT (A). The residual is the largest error of the charging time
    across the window, in % of the window.
    """
    time, (vout,) = _check(time, vout)
    if window[0] - period < time[0] or window[1] > time[-1]:
        raise FitError("the window does not fit inside the record")
    fine = np.arange(window[0] - period, window[1], period / 20)
    smooth = np.convolve(np.interp(fine, time, vout), np.ones(20) / 20, mode="valid")
    fine = fine[19:]
    grid = np.arange(window[0], window[1], 10e-9)
    if len(grid) < 10:
        raise FitError("the window holds fewer than ten steps")
    level = np.interp(grid, fine, smooth)
    drive = np.array([current(v) for v in level])
    rise = np.diff(level)
    charge = 0.5 * (drive[1:] + drive[:-1]) * np.diff(grid)
    if np.sum(rise) <= 0:
        raise FitError("the output does not rise in the window")
    farad = float(np.sum(rise * charge) / np.sum(rise * rise))
    if not farad > 0:
        raise FitError(f"fitted capacitance {farad:g} F is not positive")
    model_t = grid[0] + np.concatenate([[0.0], np.cumsum(farad * rise / np.maximum(charge / np.diff(grid), 1e-12))])
    return farad, float(100 * np.max(np.abs(model_t - grid)) / (grid[-1] - grid[0]))


def block_capacitance(time, vout, current, levels, static, window):
    """C (F) of a block whose current is static(VOUT) plus C dVOUT/dt over window, and the RMS
    residual in % of its largest current."""
    time, (vout, current) = _check(time, vout, current)
    keep = (time >= window[0]) & (time <= window[1])
    if keep.sum() < 10:
        raise FitError("the window holds fewer than ten samples")
    t, v, i = time[keep], vout[keep], current[keep]
    slope = np.gradient(v, t)
    rest = i - np.interp(v, levels, static)
    farad = float(np.sum(rest * slope) / np.sum(slope * slope))
    if not farad > 0:
        raise FitError(f"fitted capacitance {farad:g} F is not positive")
    return farad, rms_pct((farad * slope - rest) / np.max(np.abs(i)))


# ---- curves against VOUT ---------------------------------------------------------

def against(vout, signal, levels):
    """signal read at each of levels of a VOUT that rises monotonically over the record's part used."""
    vout = np.asarray(vout, dtype=float)
    signal = np.asarray(signal, dtype=float)
    order = np.maximum.accumulate(vout)
    rising = np.concatenate([[True], np.diff(order) > 0])
    if order[-1] < levels[-1] - 1e-3 or order[0] > levels[0] + 1e-3:
        raise FitError(f"VOUT spans {order[0]:.3f} to {order[-1]:.3f} V, not {levels[0]:g} to {levels[-1]:g} V")
    return [float(x) for x in np.interp(levels, order[rising], signal[rising])]


# ---- first-order lags -----------------------------------------------------------

def lag(time, target, tau_up, tau_down, start):
    """A state following target(t) with one time constant rising and another falling."""
    out = np.empty(len(time))
    out[0] = start
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        tau = tau_up if target[k] > out[k - 1] else tau_down
        out[k] = target[k] + (out[k - 1] - target[k]) * np.exp(-step / tau)
    return out


def fit_lag(time, target, response, symmetric=False, scale=None):
    """(tau_up, tau_down, RMS residual in % of scale) of response lagging target."""
    time, (target, response) = _check(time, target, response)
    scale = scale or float(np.max(np.abs(response)))
    if not scale > 0:
        raise FitError("the response is flat at zero")

    def error(logs):
        up, down = np.exp(logs[0]), np.exp(logs[-1])
        return (lag(time, target, up, down, response[0]) - response) / scale

    guess = np.log([1e-7] if symmetric else [1e-7, 1e-7])
    found = least_squares(error, guess, bounds=(np.log(1e-10), np.log(1e-4)))
    up, down = float(np.exp(found.x[0])), float(np.exp(found.x[-1]))
    return up, down, rms_pct(error(found.x))


def two_share(time, vout, share, tau):
    """share VOUT plus (1 - share) of VOUT lagged by tau: a divider whose fast share differs from its DC share."""
    return share * vout + (1 - share) * lag(time, vout, tau, tau, vout[0])


def fit_two_share(time, vout, response, scale):
    """(share, tau, RMS residual in % of scale) of response as a two-share divider of VOUT."""
    time, (vout, response) = _check(time, vout, response)

    def error(x):
        return (two_share(time, vout, x[0], np.exp(x[1])) - response) / scale

    found = least_squares(error, [1.0, np.log(1e-7)], bounds=([0.0, np.log(1e-10)], [4.0, np.log(1e-4)]))
    return float(found.x[0]), float(np.exp(found.x[1])), rms_pct(error(found.x))


def knee_shift(state, shift, knee):
    """The shift, faded out over KNEE_BAND below knee, so that the target moves smoothly with the state."""
    return shift * min(max((knee - state) / KNEE_BAND, 0.0), 1.0)


def knee_lag(time, vout, levels, static, up, down, shift, knee, start):
    """A state lagging static(VOUT - shift) below knee and static(VOUT) above it."""
    out = np.empty(len(time))
    out[0] = start
    for k in range(1, len(time)):
        target = np.interp(vout[k] - knee_shift(out[k - 1], shift, knee), levels, static)
        tau = up if target > out[k - 1] else down
        out[k] = target + (out[k - 1] - target) * np.exp(-(time[k] - time[k - 1]) / tau)
    return out


def fit_shifted_lag(time, vout, levels, static, response, scale, knee, windows=None):
    """(tau_up, tau_down, shift in V, RMS residual in %) of response lagging static(VOUT - shift).

    The shift stands for a start-up that needs more supply on a fast edge than
    on a slow ramp, and holds only while the state is below knee, so that it
    settles on the static curve. windows, boolean masks of the record, fit
    several stretches at once, each started from its own first sample.
    """
    time, (vout, response) = _check(time, vout, response)
    if not scale > 0:
        raise FitError("the scale must be positive")
    windows = [np.ones(len(time), dtype=bool)] if windows is None else windows
    if any(np.count_nonzero(window) < 3 for window in windows):
        raise FitError("a window holds fewer than three samples")

    def error(x):
        parts = []
        for window in windows:
            model = knee_lag(time[window], vout[window], levels, static, np.exp(x[0]), np.exp(x[1]), x[2], knee,
                             response[window][0])
            parts.append((model - response[window]) / scale)
        return np.concatenate(parts)

    found = least_squares(error, [np.log(1e-7), np.log(5e-7), 0.0],
                          bounds=([np.log(1e-10)] * 2 + [-0.5], [np.log(1e-4)] * 2 + [0.5]))
    return float(np.exp(found.x[0])), float(np.exp(found.x[1])), float(found.x[2]), rms_pct(error(found.x))


def two_sided(time, vout, levels, static, up, shift_up, down, shift_down, knee, start=0.0):
    """A state that rises toward static(VOUT - shift_up), or static(VOUT) once above knee, and
    falls toward static(VOUT - shift_down).

    The fall fades in over SIDE_BAND above the rising level, so that the state
    rests there instead of chattering between the two branches.
    """
    falling = np.interp(vout - shift_down, levels, static)
    out = np.empty(len(time))
    out[0] = start
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        rising = np.interp(vout[k] - knee_shift(out[k - 1], shift_up, knee), levels, static)
        if rising > out[k - 1]:
            out[k] = rising + (out[k - 1] - rising) * np.exp(-step / up)
        elif falling[k] < out[k - 1]:
            weight = min((out[k - 1] - rising) / SIDE_BAND, 1.0)
            out[k] = falling[k] + (out[k - 1] - falling[k]) * np.exp(-weight * step / down)
        else:
            out[k] = out[k - 1]
    return out


def rms_pct(error):
    return float(100 * np.sqrt(np.mean(np.square(error))))


# ---- detector ----------------------------------------------------------------------

def edge_times(time, level, threshold, edge):
    """Times at which level crosses threshold in the given direction, interpolated."""
    time, (level,) = _check(time, level)
    above = level > threshold
    where = np.flatnonzero(above[1:] != above[:-1])
    times = []
    for k in where:
        if bool(above[k + 1]) != (edge == "rise"):
            continue
        share = (threshold - level[k]) / (level[k + 1] - level[k])
        times.append(float(time[k] + share * (time[k + 1] - time[k])))
    return times


def edge_delay(time, level, edges, after, edge):
    """Time from level crossing zero in the given direction after 'after' to the first of edges after it.

    An edge before the crossing means the level's model is wrong, and fails.
    """
    crossing = first_after(edge_times(time, level, 0.0, edge), after, f"{edge} crossing")
    found = first_after(edges, after, f"{edge} edge")
    if found < crossing:
        raise FitError(f"the {edge} edge at {found * 1e6:.3f} us comes before the crossing at {crossing * 1e6:.3f} us")
    return found - crossing


def first_after(times, moment, what):
    later = [t for t in times if t > moment]
    if not later:
        raise FitError(f"no {what} after {moment * 1e6:.2f} us")
    return later[0]


def timer(time, vout, vref, rd, f_ready, stop, margin=0.0):
    """(tau_rd in s, v_gate in V, residual in % of the READY time) of READY's timer up to stop.

    The model's RD charges toward VOUT with tau_rd once VREF passes v_gate. The
    residual compares the times at which RD reaches f_ready VOUT + margin.
    """
    time, (vout, vref, rd) = _check(time, vout, vref, rd)
    keep = time <= stop
    t, v, r, q = time[keep], vout[keep], vref[keep], rd[keep]

    def simulate(tau, v_gate):
        out = np.full(len(t), q[0])
        for n in range(1, len(t)):
            gate = min(max((r[n - 1] - v_gate) / 0.05, 0.0), 1.0)
            out[n] = v[n] + (out[n - 1] - v[n]) * np.exp(-gate * (t[n] - t[n - 1]) / tau)
        return out

    def error(x):
        return (simulate(np.exp(x[0]), x[1]) - q) / max(float(np.max(v)), 1e-3)

    found = least_squares(error, [np.log(1e-6), 0.45], bounds=([np.log(1e-8), 0.0], [np.log(1e-4), 1.0]))
    tau, v_gate = float(np.exp(found.x[0])), float(found.x[1])
    model = simulate(tau, v_gate)
    measured = edge_times(t, q - f_ready * v - margin, 0.0, "rise")
    fitted = edge_times(t, model - f_ready * v - margin, 0.0, "rise")
    if not measured or not fitted:
        raise FitError("RD never reaches the READY level in the record or in the fit")
    return tau, v_gate, float(100 * abs(fitted[0] - measured[0]) / measured[0])


def leave_one_out(levels, values):
    """Largest error (in % of the largest |value|) of each interior point predicted from the others."""
    from scipy.interpolate import PchipInterpolator

    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or len(levels) < 4 or not np.all(np.isfinite(values)):
        raise FitError("a curve needs four or more finite points")
    scale = float(np.max(np.abs(values)))
    if not scale > 0:
        raise FitError("the curve is flat at zero")
    worst = 0.0
    for k in range(1, len(levels) - 1):
        keep = np.arange(len(levels)) != k
        guess = float(PchipInterpolator(levels[keep], values[keep])(levels[k]))
        worst = max(worst, abs(guess - values[k]))
    return 100 * worst / scale


def settle_value(time, signal, start, stop):
    time, (signal,) = _check(time, signal)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise FitError("the window holds fewer than two samples")
    return float(np.mean(signal[keep]))


def best_scalar(error, low, high):
    """The scalar in [low, high] with the least error(x)."""
    found = minimize_scalar(error, bounds=(low, high), method="bounded")
    return float(found.x), float(found.fun)
