# ------------------------------------------------------------------------------
# intwake_model.py  behavioural model of the macro, fitted per corner
# ------------------------------------------------------------------------------
"""Start-up, burst trains and trim decisions of intwake as fitted equations.

    Ceff dVOUT/dt = Irect(VOUT, Pin, VB) - Iload(VOUT) - Iown(VOUT) - Ilim(VOUT, READY, SW)
    dVB/dt        = (VB_ss(VOUT) - VB) / tau_vb                (tau_vb_up or tau_vb_down)
    dVREF/dt      = (VREF_ss(VOUT - ref_shift_up) - VREF) / tau_ref_up while that is positive,
                    the shift fading out over the 50 mV below ref_knee,
                    else (VREF_ss(VOUT - ref_shift_down) - VREF) / tau_ref_down while that is
                    negative, faded in over the first 5 mV above the rising level, else 0
    dS/dt         = (VOUT - S) / tau_tap,  TAP = tap_share VOUT + (1 - tap_share) S
                    (the divider in VOUT units: its fast share through the feed-forward
                    capacitor differs from its DC share)
    dRD/dt        = gate(VREF) (VOUT - RD) / tau_rd, or -RD / tau_k while the reset latch is set,
                    or (VOUT + d_rd - RD) / tau_k while RD is above VOUT + d_rd
    dPK/dt        = (VOUT - d_pk - PK) / tau_pk                (tau_pk charging, tau_leak bleeding)
    dSW/dt        = (VOUT - SW) / tau_sw while READY is high; SW = 0 while READY is low

READY is RD above f_ready VOUT + READY_MARGIN with VOUT above READY_SUPPLY. The reset latch sets once VOUT falls
below both PK - d_pk and v_reset, and clears once VOUT is back above v_clear. The comparator decides against
VREF scaled thresholds, vth_rise (VREF / VREF0) while WAKE is low and vth_fall
(VREF / VREF0) while it is high, with the input-referred noise drawn once per
decision, and WAKE follows its decision after delay_rise or delay_fall (or
delay_ready when READY releases a decision already made). READY low holds the
comparator and WAKE low. Below v_gate of VREF the reference current that biases
the comparator is gone, and the comparator holds its last decision.
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

import fit

LOAD_UA = 2.0

# A tap time constant shorter than this is below the integration's resolution and
# is taken as none, since a state that fast makes the equations stiff for no gain.
TAP_FLOOR = 5e-9

# READY's buffer needs RD this far above its share of VOUT, so that an empty
# timer on a dead supply reads low.
READY_MARGIN = 0.05

# No gate of the macro gives a logic level below this output (V).
READY_SUPPLY = 0.3

# A stretch between two events that needs more evaluations than this is chattering
# on a discontinuity, and the run fails rather than crawl.
MAX_EVALUATIONS = 200000
LOAD_KNEE = 0.05
DBM_OFF = -99.0

# state vector
VOUT, VB, VREF, SLOW, RD, PK, SW = range(7)
NAMES = ("vout", "vb", "vref", "slow", "rd", "pk", "sw")


class ModelError(Exception):
    """The parameters or the stimulus cannot be modelled."""


# ---- parameters ----------------------------------------------------------------

@dataclass
class Params:
    corner: str
    temp: float

    # rectifier current (uA) on rect_levels at each of rect_dbm, with VB settled;
    # the VB = 0 curve at the reference power sets the share that VB adds
    rect_dbm: list
    rect_levels: list
    rect_ua: list
    rect_vb: float
    rect_vb0_ratio: list          # Irect(VB = 0) / Irect(VB settled) on rect_levels
    leak_levels: list             # RF off: reverse current into VOUT (uA) on leak_levels
    leak_ua: list
    ceff_pf: float

    # quasi-static curves on curve_levels (V)
    curve_levels: list
    own_ua: list
    lim_low_ua: list              # READY low: start-up clamp armed
    lim_high_ua: list             # READY high, start-up clamp released
    vref_ss: list
    vb_ss: list

    # time constants (s) and the timer
    tau_vb_up: float
    tau_vb_down: float
    tau_ref_up: float
    tau_ref_down: float
    ref_shift_up: float           # the reference starts at a higher VOUT on a fast edge
    ref_shift_down: float
    ref_knee: float               # above it the reference runs and the shift no longer holds
    tau_tap: float
    tap_share: float
    tau_rd: float
    d_rd: float                   # RD above VOUT as VOUT falls, through the timer's pfet
    v_gate: float                 # VREF at which the timer current starts
    f_ready: float
    tau_k: float
    d_pk: float
    tau_pk: float
    tau_leak: float
    v_reset: float
    v_clear: float
    tau_sw: float
    v_release: float              # VOUT - SW at which the start-up clamp lets go

    # detector at this corner, code 8, and the tap ratio of each code
    vref0: float
    vth_rise8: float
    vth_fall8: float
    tap_ratio: list               # rising tap / VOUT for codes 0 to 15
    delay_rise: float
    delay_fall: float
    delay_ready: float
    noise_v: float                # input-referred RMS at VOUT, from .noise

    # detector at 27 C, for the trim
    vth_rise8_27: float
    residuals: dict = field(default_factory=dict)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} is missing")
        try:
            return cls(**json.loads(path.read_text()))
        except (json.JSONDecodeError, TypeError) as error:
            raise ModelError(f"{path} holds no model parameters: {error}") from None


# ---- the macro ----------------------------------------------------------------

class Model:
    def __init__(self, params, code=8, seed=1):
        self.p = p = params
        if not 0 <= code <= 15:
            raise ModelError(f"code {code} is outside 0 to 15")
        self.code = code
        self.evaluations = 0
        self.rng = np.random.default_rng(seed)
        levels = np.asarray(p.curve_levels)
        self.own = PchipInterpolator(levels, p.own_ua, extrapolate=True)
        self.lim_low = PchipInterpolator(levels, p.lim_low_ua, extrapolate=True)
        self.lim_high = PchipInterpolator(levels, p.lim_high_ua, extrapolate=True)
        self.vref_ss = PchipInterpolator(levels, p.vref_ss, extrapolate=True)
        self.vb_ss = PchipInterpolator(levels, p.vb_ss, extrapolate=True)
        self.vb0_ratio = PchipInterpolator(p.rect_levels, p.rect_vb0_ratio, extrapolate=True)
        self.leak = PchipInterpolator(p.leak_levels, p.leak_ua, extrapolate=True)
        self.top = levels[-1]
        self.rect = [PchipInterpolator(p.rect_levels, row, extrapolate=True) for row in p.rect_ua]
        scale = p.tap_ratio[8] / p.tap_ratio[code]
        self.vth_rise = p.vth_rise8 * scale
        self.vth_fall = p.vth_fall8 * scale

    # ---- currents (uA) ----------------------------------------------------------

    def irect(self, vout, dbm, vb):
        """Rectifier current into VOUT; below the lowest fitted power it scales with power."""
        p = self.p
        if dbm <= DBM_OFF:
            return -float(self.leak(np.clip(vout, 0, p.leak_levels[-1])))
        powers = p.rect_dbm
        level = min(vout, p.rect_levels[-1])
        at = min(max(dbm, powers[0]), powers[-1])
        upper = min(int(np.searchsorted(powers, at, side="right")), len(powers) - 1)
        lower = upper - 1
        share = (at - powers[lower]) / (powers[upper] - powers[lower])
        current = max((1 - share) * float(self.rect[lower](level)) + share * float(self.rect[upper](level)), 0.0)
        if dbm < powers[0]:
            current *= 10 ** ((dbm - powers[0]) / 10)
        ratio = float(self.vb0_ratio(min(vout, p.rect_levels[-1])))
        share = ratio + (1 - ratio) * min(max(vb / p.rect_vb, 0.0), 1.0)
        return current * share

    def ilim(self, vout, ready, sw):
        v = min(vout, self.top)
        if not ready:
            return float(self.lim_low(v))
        armed = 1 / (1 + math.exp(-(vout - sw - self.p.v_release) / 0.02))
        return float(self.lim_high(v)) + armed * max(float(self.lim_low(v)) - float(self.lim_high(v)), 0.0)

    def iown(self, vout):
        return float(self.own(min(max(vout, 0.0), self.top)))

    # ---- continuous states --------------------------------------------------------

    def derivatives(self, t, x, dbm, ready, latch):
        self.evaluations += 1
        if self.evaluations > MAX_EVALUATIONS:
            raise ModelError(f"more than {MAX_EVALUATIONS} evaluations in one stretch at {t:g} s")
        p = self.p
        vout = max(x[VOUT], 0.0)
        current = (self.irect(vout, dbm, x[VB]) - LOAD_UA * math.tanh(vout / LOAD_KNEE) - self.iown(vout)
                   - self.ilim(vout, ready, x[SW]))
        dx = np.zeros(7)
        dx[VOUT] = current * 1e-6 / (p.ceff_pf * 1e-12)
        if x[VOUT] <= 0.0:
            dx[VOUT] = max(dx[VOUT], 0.0)
        target = float(self.vb_ss(min(vout, self.top)))
        dx[VB] = (target - x[VB]) / (p.tau_vb_up if target > x[VB] else p.tau_vb_down)
        shift = fit.knee_shift(x[VREF], p.ref_shift_up, p.ref_knee)
        rising = float(self.vref_ss(min(max(vout - shift, 0.0), self.top)))
        falling = float(self.vref_ss(min(max(vout - p.ref_shift_down, 0.0), self.top)))
        if rising > x[VREF]:
            dx[VREF] = (rising - x[VREF]) / p.tau_ref_up
        elif falling < x[VREF]:
            weight = min((x[VREF] - rising) / fit.SIDE_BAND, 1.0)
            dx[VREF] = weight * (falling - x[VREF]) / p.tau_ref_down
        dx[SLOW] = dx[VOUT] if p.tau_tap < TAP_FLOOR else (vout - x[SLOW]) / p.tau_tap
        gate = min(max((x[VREF] - p.v_gate) / 0.05, 0.0), 1.0)
        if latch:
            dx[RD] = -x[RD] / p.tau_k
        elif x[RD] > vout + p.d_rd:
            dx[RD] = (vout + p.d_rd - x[RD]) / p.tau_k
        else:
            dx[RD] = gate * (vout - x[RD]) / p.tau_rd
        peak = vout - p.d_pk
        dx[PK] = (peak - x[PK]) / (p.tau_pk if peak > x[PK] else p.tau_leak)
        dx[SW] = (vout - x[SW]) / p.tau_sw if ready else 0.0
        return dx

    # ---- detector ---------------------------------------------------------------

    def tap(self, x):
        """The divider's tap in VOUT units."""
        return self.p.tap_share * x[VOUT] + (1 - self.p.tap_share) * x[SLOW]

    def draw(self):
        """Input-referred noise of one decision (V), an estimate from .noise."""
        return float(self.rng.normal(0.0, self.p.noise_v)) if self.p.noise_v > 0 else 0.0

    def wakes_at(self, code, vout, temp27=True):
        """The detector's WAKE after a reset at code with VOUT held (the trim's trial)."""
        p = self.p
        rise = (p.vth_rise8_27 if temp27 else p.vth_rise8) * p.tap_ratio[8] / p.tap_ratio[code]
        return bool(vout + self.draw() >= rise)

    # ---- run ---------------------------------------------------------------------

    def run(self, bursts, stop, dbm=-10.0, step=5e-9, start=None):
        """VOUT, the states, READY and WAKE on a grid of step, for bursts [(on, off, dbm or None)].

        Time zero is the envelope's 50% point of a burst starting at 0. Returns a
        dict of arrays and the list of WAKE rising times.
        """
        if stop <= 0 or step <= 0:
            raise ModelError("the run needs a positive length and step")
        edges = sorted({0.0, stop, *[t for on, off, *_ in bursts for t in (on, off) if 0 < t < stop]})
        p = self.p
        x = np.zeros(7) if start is None else np.array(start, dtype=float)
        state = {"ready": False, "raw": False, "wake": False, "latch": False, "alive": False}
        pending = []                      # (time, wake level) scheduled by a decision
        offset = self.draw()
        grid = np.arange(0.0, stop + step / 2, step)
        out = {name: np.zeros(len(grid)) for name in (*NAMES, "ready", "wake", "latch")}
        rises = []

        def power(t):
            for on, off, *level in bursts:
                if on <= t < off:
                    return level[0] if level and level[0] is not None else dbm
            return DBM_OFF

        def record(k, vector):
            for j, name in enumerate(NAMES):
                out[name][k] = vector[j]
            out["ready"][k] = state["ready"]
            out["wake"][k] = state["wake"]
            out["latch"][k] = state["latch"]

        t = 0.0
        record(0, x)
        while t < stop - 1e-15:
            level = power(t + 1e-15)
            end = min([e for e in edges if e > t + 1e-15] + [stop])
            if pending:
                end = min(end, pending[0][0])

            # discrete transitions as events of the continuous states
            def threshold(vref):
                base = self.vth_fall if state["raw"] else self.vth_rise
                return base * vref / p.vref0 + (0.0 if state["raw"] else offset)

            def cross(tt, y, *_):
                return self.tap(y) - threshold(y[VREF])
            cross.terminal = True
            cross.direction = -1 if state["raw"] else 1

            def ready_edge(tt, y, *_):
                return min(y[RD] - p.f_ready * y[VOUT] - READY_MARGIN, y[VOUT] - READY_SUPPLY)
            ready_edge.terminal = True
            ready_edge.direction = -1 if state["ready"] else 1

            def reset(tt, y, *_):
                if state["latch"]:
                    return y[VOUT] - p.v_clear
                return y[VOUT] - min(y[PK] - p.d_pk, p.v_reset)
            reset.terminal = True
            reset.direction = 1 if state["latch"] else -1

            def alive_edge(tt, y, *_):
                return y[VREF] - p.v_gate
            alive_edge.terminal = True
            alive_edge.direction = -1 if state["alive"] else 1

            self.evaluations = 0
            events = [ready_edge, reset, alive_edge] + ([cross] if state["ready"] and state["alive"] else [])
            solution = solve_ivp(self.derivatives, (t, end), x, method="LSODA", events=events,
                                 args=(level, state["ready"], state["latch"]), max_step=2e-8,
                                 rtol=1e-6, atol=1e-9, dense_output=True)
            if solution.status < 0:
                raise ModelError(f"integration failed at {t:g} s: {solution.message}")
            t_new = solution.t[-1]
            inside = (grid > t) & (grid <= t_new)
            for j in np.flatnonzero(inside):
                record(j, solution.sol(grid[j]))
            x = solution.y[:, -1].copy()
            t = t_new
            fired = [n for n, times in enumerate(solution.t_events) if len(times)]

            # what the event or the scheduled time changes
            if pending and abs(t - pending[0][0]) < 1e-15 and not fired:
                _, level_wake = pending.pop(0)
                if level_wake and not state["wake"] and state["ready"]:
                    rises.append(t)
                state["wake"] = bool(level_wake) and state["ready"]
            for n in fired:
                name = events[n].__name__
                if name == "ready_edge":
                    state["ready"] = not state["ready"]
                    if state["ready"]:
                        x[SW] = 0.0
                        if state["alive"] and self.tap(x) >= threshold(x[VREF]):
                            state["raw"] = True
                            pending = [(t + p.delay_ready, True)]
                            offset = self.draw()
                    else:
                        state.update(raw=False, wake=False)
                        pending = []
                        x[SW] = 0.0
                elif name == "reset":
                    state["latch"] = not state["latch"]
                elif name == "alive_edge":
                    state["alive"] = not state["alive"]
                    above = self.tap(x) >= threshold(x[VREF])
                    if state["alive"] and state["ready"] and above != state["raw"]:
                        state["raw"] = above
                        pending = [(t + (p.delay_rise if above else p.delay_fall), above)]
                        offset = self.draw()
                elif name == "cross":
                    state["raw"] = not state["raw"]
                    delay = p.delay_rise if state["raw"] else p.delay_fall
                    pending = [(t + delay, state["raw"])]
                    offset = self.draw()
            # A step past the event keeps it from firing again at once.
            if fired:
                t = t + 1e-13
        return {"time": grid, **out}, rises


def startup(params, code, dbm=-10.0, stop=3e-6, seed=1):
    """Model start-up from zero state with RF on at time zero: (t_wake in s or nan, record)."""
    record, rises = Model(params, code, seed).run([(0.0, stop, dbm)], stop)
    return (rises[0] if rises else math.nan), record
