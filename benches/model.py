#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block fits, model start-up and transistor start-up at one corner
# ------------------------------------------------------------------------------
import math
import sys

import numpy as np

import macro
import measure
import model_decks as decks
import noise

sys.path.insert(0, str(macro.ROOT / "model"))
sys.path.insert(0, str(macro.ROOT / "trim"))
import fit  # noqa: E402
import intwake_model  # noqa: E402
import procedure  # noqa: E402

CURVE_LEVELS = [round(0.1 * k, 1) for k in range(20)]
SLOW_SLOPE = 0.1e6
TRANSISTOR_STOP = 3e-6
MODEL_STOP = 3e-6
TON = 100e-9
DBM = -10
TRIM_TEMP = 27
FIRST_STARTUP = 2e-6
RAMP_START = 0.02e-6

# XMK empties RD within tens of ns; the model takes this time constant and fits none.
RESET_TAU = 10e-9

# The reference's start-up shift holds until VREF is this share of its level at 1.20 V.
REF_KNEE = 0.9

# WAKE above this level is past its logic threshold (half of VOUT) at every corner,
# since VOUT at -10 dBm settles above 1.3 V.
WAKE_STOP = 1.2


# ---- rectifier -----------------------------------------------------------------

def rect_fits(run, vb):
    deck, runs = decks.rect_deck(run, vb)
    run.simulate("rect", deck)
    count = len(decks.RECT_LEVELS)
    curves = []
    for k in range(len(runs)):
        waves = measure.read_wrdata(run.folder / f"rect{k}.txt", ["i"])
        levels = fit.step_levels(waves["time"], waves["i"], count, decks.LEVEL_TIME, decks.AVERAGE_CYCLES,
                                 decks.RF_PERIOD)
        curves.append([1e6 * value for value in levels])
    settled, grounded = curves[:-1], curves[-1]
    reference = settled[decks.RECT_DBM.index(decks.REFERENCE_DBM)]
    residual = max(fit.leave_one_out(decks.RECT_LEVELS, curve) for curve in settled if max(curve) > 1.0)
    ratio = [g / s for g, s in zip(grounded, reference)]
    return settled, ratio, residual


def ceff_fit(run, model):
    """Capacitance of the rectifier with cstore, from its zero-state charge with VB at 0 V."""
    run.simulate("zero", decks.zero_deck(run))
    waves = measure.read_wrdata(run.folder / "zero.txt", ["vout"])

    def current(vout):
        load = intwake_model.LOAD_UA * math.tanh(vout / intwake_model.LOAD_KNEE)
        return 1e-6 * (model.irect(vout, decks.REFERENCE_DBM, 0.0) - load)

    stop = fit.first_after(fit.edge_times(waves["time"], waves["vout"], 1.3, "rise"), 0, "VOUT at 1.3 V")
    return fit.capacitance(waves["time"], waves["vout"], current, (0.1e-6, stop), decks.RF_PERIOD)


# ---- blocks --------------------------------------------------------------------

def block_fits(run):
    run.simulate("blocks", decks.blocks_deck(run))
    slow = measure.read_wrdata(run.folder / "slow.txt", decks.SLOW_NAMES)
    fast = measure.read_wrdata(run.folder / "fast.txt", decks.FAST_NAMES)
    clamps = measure.read_wrdata(run.folder / "clamps.txt", decks.CLAMP_NAMES)
    found, residuals = {}, {}
    time = fast["time"]
    vout = fast["vout"]

    # capacitance on VOUT of the blocks with the limiter, from the start-up ramp while READY is low
    ramp_end = decks.FAST[5][0]
    own_slow = fit.against(slow["vout"], slow["i_core"], CURVE_LEVELS)
    low_slow = fit.against(clamps["v_low"], clamps["i_low"], CURVE_LEVELS)
    static = [own + low for own, low in zip(own_slow, low_slow)]
    found["c_blocks"], residuals["c_blocks"] = fit.block_capacitance(
        time, vout, fast["i_core"] + fast["i_lim"], CURVE_LEVELS, static, (RAMP_START, ramp_end))

    # quasi-static curves; the capacitive current of the slow ramp is taken off the own current
    # The blocks draw nothing at zero supply, whatever the ramp's first sample holds.
    found["own_ua"] = [0.0] + [max(1e6 * (i - found["c_blocks"] * SLOW_SLOPE), 0.0) for i in own_slow[1:]]
    found["lim_low_ua"] = [0.0] + [1e6 * i for i in low_slow[1:]]
    high = fit.against(clamps["v_high"], clamps["i_high"], CURVE_LEVELS)
    found["lim_high_ua"] = [0.0] + [1e6 * (i if v >= decks.HIGH[1][1] + 0.1 else low)
                                    for v, i, low in zip(CURVE_LEVELS[1:], high[1:], low_slow[1:])]
    found["vref_ss"] = fit.against(slow["vout"], slow["vref"], CURVE_LEVELS)
    found["vb_ss"] = fit.against(slow["vout"], slow["vb"], CURVE_LEVELS)
    found["leak_ua"] = [0.0] + [max(-1e6 * i, 0.0) for i in fit.against(slow["vout"], slow["i_rect"], CURVE_LEVELS)[1:]]

    # lags of VB and VREF behind their quasi-static levels
    target_vb = np.interp(vout, CURVE_LEVELS, found["vb_ss"])
    found["tau_vb_up"], found["tau_vb_down"], residuals["vb"] = fit.fit_lag(time, target_vb, fast["vb"])

    # The rise is fitted on the first start-up and the re-arm after the gap, and the
    # fall on the decay into the gap, each with its own shift, so that the settled
    # stretches outweigh neither.
    rise = [time <= FIRST_STARTUP, (time >= decks.FAST[8][0]) & (time <= decks.FAST[8][0] + FIRST_STARTUP)]
    fall = (time >= decks.FAST[6][0]) & (time <= decks.FAST[8][0])
    scale = found["vref_ss"][12]
    found["ref_knee"] = REF_KNEE * scale
    found["tau_ref_up"], _, found["ref_shift_up"], rising = fit.fit_shifted_lag(
        time, vout, CURVE_LEVELS, found["vref_ss"], fast["vref"], scale, found["ref_knee"], windows=rise)
    _, found["tau_ref_down"], found["ref_shift_down"], falling = fit.fit_shifted_lag(
        time[fall], vout[fall], CURVE_LEVELS, found["vref_ss"], fast["vref"][fall], scale, knee=math.inf)
    model_vref = fit.two_sided(time, vout, CURVE_LEVELS, found["vref_ss"], found["tau_ref_up"],
                               found["ref_shift_up"], found["tau_ref_down"], found["ref_shift_down"],
                               found["ref_knee"])
    residuals["vref"] = fit.rms_pct((model_vref - fast["vref"]) / scale)

    # READY: its level, its timer, the held peak and the reset
    first = fit.first_after(measure.logic_edges(time, fast["ready"], vout)[0], 0.0, "READY rise")
    found["f_ready"] = float((np.interp(first, time, fast["rd"]) - intwake_model.READY_MARGIN)
                             / np.interp(first, time, vout))
    found["tau_rd"], found["v_gate"], residuals["ready"] = fit.timer(time, vout, model_vref, fast["rd"],
                                                                     found["f_ready"], decks.FAST[6][0],
                                                                     intwake_model.READY_MARGIN)
    # The held peak charges fast and bleeds toward VOUT. The reset empties RD once
    # VOUT is below its peak and below the level at which XMG lets RG rise, and
    # lets go once VOUT is back above the level at which XMG clears RG.
    peak_until = decks.FAST[6][0]
    keep = time <= peak_until
    found["d_pk"] = float(vout[keep][-1] - fast["pk"][keep][-1])
    emptied = fit.first_after(fit.edge_times(time, fast["rd"], 0.1, "fall"), peak_until, "RD emptied")
    held = time <= emptied
    found["tau_pk"], found["tau_leak"], residuals["pk"] = fit.fit_lag(
        time[held], np.maximum(vout[held] - found["d_pk"], 0), fast["pk"][held])
    found["v_reset"] = float(np.interp(emptied, time, vout))
    decay = (time >= decks.FAST[6][0] + 0.2e-6) & (time <= emptied - 0.1e-6)
    found["d_rd"] = float(np.median(fast["rd"][decay] - vout[decay]))
    gap_end = decks.FAST[8][0]
    rg_held = float(np.interp(gap_end, time, fast["rg"]))
    cleared = fit.first_after(fit.edge_times(time, fast["rg"], 0.5 * rg_held, "fall"), gap_end, "RG cleared")
    found["v_clear"] = float(np.interp(cleared, time, vout))
    found["tau_k"] = RESET_TAU

    # SW: the start-up clamp's release after READY
    after = (time >= first) & (time <= decks.FAST[6][0])
    found["tau_sw"], _, residuals["sw"] = fit.fit_lag(time[after], vout[after], fast["sw"][after], symmetric=True)
    level_low = np.interp(clamps["v_high"], CURVE_LEVELS, found["lim_low_ua"])
    gap = [t for t in fit.edge_times(clamps["time"], clamps["i_high"] * 1e6 - 0.5 * level_low, 0.0, "fall")
           if t > decks.HIGH[1][0] + 1e-6]
    if not gap:
        raise fit.FitError("the start-up clamp never lets go with READY high")
    at = gap[0]
    found["v_release"] = float(np.interp(at, clamps["time"], clamps["v_high"] - clamps["sw_high"]))

    # WAKE after READY, with the tap far above the threshold
    wake_rises = measure.logic_edges(time, fast["wake"], vout)[0]
    found["delay_ready"] = fit.first_after(wake_rises, first - 1e-9, "WAKE rise") - first
    return found, residuals


# ---- detector ------------------------------------------------------------------

def detector_fits(run):
    """Thresholds at code 8 at the corner's and the trim's temperature, and every code's tap ratio."""
    temps = sorted({run.temp, TRIM_TEMP})
    run.simulate("detector", decks.detector_deck(run, temps))
    found = {}
    for temp in temps:
        waves = measure.read_wrdata(run.folder / f"detector_{temp:g}.txt", decks.DETECTOR_NAMES)
        time, vout = waves["time"], waves["vout"]
        slow = (time >= decks.SLOW_WINDOW[0]) & (time <= decks.SLOW_WINDOW[1])
        rise = measure.ramp_threshold(time[slow], vout[slow], waves["wake"][slow], "rise")
        down = slow & (time >= decks.DETECTOR[3][0])
        fall = measure.ramp_threshold(time[down], vout[down], waves["wake"][down], "fall")
        vref0 = fit.settle_value(time, waves["vref"], decks.SLOW_WINDOW[0], decks.SLOW_WINDOW[1])
        found[temp] = {"rise": rise, "fall": fall, "vref0": vref0}
        if temp == run.temp:
            taps = fit.held_means(time, waves["tap_code"], len(decks.TAP_CODES), decks.TAP_HOLD)
            found["tap_ratio"] = [tap / 1.2 for tap in taps]
            found["waves"] = waves
    return found


def tap_fit(run, detector):
    """The divider as two shares of VOUT, from the start-up ramp with its gap, in VOUT units.

    The tap is divided by the rising or the falling ratio as WAKE (and so HYS) stands.
    """
    fast = measure.read_wrdata(run.folder / "fast.txt", decks.FAST_NAMES)
    keep = fast["time"] <= decks.FAST[-2][0]
    time, vout = fast["time"][keep], fast["vout"][keep]
    corner = detector[run.temp]
    rising = detector["tap_ratio"][8]
    ratio = np.where(measure.logic_high(fast["wake"][keep], vout), rising * corner["rise"] / corner["fall"], rising)
    return fit.fit_two_share(time, vout, fast["tap"][keep] / ratio, max(vout))


def delays(run, detector, share, tau):
    """(rising, falling) delay of WAKE after the tap crosses the VREF-scaled thresholds on the fast ramps.

    The tap is modelled from the start of each ramp's window, where VOUT has been held.
    """
    waves, corner = detector["waves"], detector[run.temp]
    time, vout = waves["time"], waves["vout"]
    rises, falls = measure.logic_edges(time, waves["wake"], vout)
    found = []
    for after, threshold, edges, edge in ((decks.FAST_WINDOW[0], corner["rise"], rises, "rise"),
                                          (decks.DETECTOR[7][0], corner["fall"], falls, "fall")):
        keep = time >= after
        tap = fit.two_share(time[keep], vout[keep], share, tau)
        level = tap - threshold * waves["vref"][keep] / corner["vref0"]
        found.append(fit.edge_delay(time[keep], level, edges, after, edge))
    return tuple(found)


# ---- transistor start-up ------------------------------------------------------

def transistor_startup(run, code):
    """t_wake (s) of the whole macro from zero state; the run stops once WAKE is past its logic level."""
    names = ["VOUT", "WAKE", "xdut.ready", "xdut.vref"]
    deck = f"""* whole macro, RF on at {DBM} dBm from zero state, trim code {code}
{run.includes(macro.ROOT / "benches/rfsource.spice", run.kit_inverter())}
.param dbm={DBM} ton={TON} toff=1
{macro.macro_environment()}
{macro.straps(code)}
.save {" ".join(f"v({name})" for name in names)}
{macro.control(f"stop when v(WAKE) > {WAKE_STOP}", f"tran 0.1n {TRANSISTOR_STOP:g} 0 0.05n uic",
               "wrdata startup.txt " + " ".join(f"v({name})" for name in names))}"""
    run.simulate("startup", deck, minutes=15)
    waves = measure.read_wrdata(run.folder / "startup.txt", ["vout", "wake", "ready", "vref"])
    rises = [t for t in measure.logic_edges(waves["time"], waves["wake"], waves["vout"])[0] if t > TON]
    if not rises:
        raise measure.MeasureError(f"WAKE never rises within {TRANSISTOR_STOP * 1e6:g} us on the transistors")
    return rises[0] - TON, waves


# ---- bench ---------------------------------------------------------------------

def parameters(run, noise_v):
    detector = detector_fits(run)
    blocks, residuals = block_fits(run)
    share, tau_tap, residuals["tap"] = tap_fit(run, detector)
    delay_rise, delay_fall = delays(run, detector, share, tau_tap)
    vb = blocks["vb_ss"][12]
    rect, ratio, residuals["rect"] = rect_fits(run, vb)
    corner = detector[run.temp]
    params = intwake_model.Params(
        corner=run.corner, temp=run.temp,
        rect_dbm=list(decks.RECT_DBM), rect_levels=list(decks.RECT_LEVELS), rect_ua=rect, rect_vb=vb,
        rect_vb0_ratio=ratio, leak_levels=CURVE_LEVELS, leak_ua=blocks["leak_ua"], ceff_pf=1.0,
        curve_levels=CURVE_LEVELS, own_ua=blocks["own_ua"], lim_low_ua=blocks["lim_low_ua"],
        lim_high_ua=blocks["lim_high_ua"], vref_ss=blocks["vref_ss"], vb_ss=blocks["vb_ss"],
        tau_vb_up=blocks["tau_vb_up"], tau_vb_down=blocks["tau_vb_down"], tau_ref_up=blocks["tau_ref_up"],
        tau_ref_down=blocks["tau_ref_down"], ref_shift_up=blocks["ref_shift_up"],
        ref_shift_down=blocks["ref_shift_down"], ref_knee=blocks["ref_knee"], tau_tap=tau_tap, tap_share=share, tau_rd=blocks["tau_rd"], d_rd=blocks["d_rd"],
        v_gate=blocks["v_gate"], f_ready=blocks["f_ready"], tau_k=blocks["tau_k"], d_pk=blocks["d_pk"],
        tau_pk=blocks["tau_pk"], tau_leak=blocks["tau_leak"], v_reset=blocks["v_reset"],
        v_clear=blocks["v_clear"], tau_sw=blocks["tau_sw"],
        v_release=blocks["v_release"], vref0=corner["vref0"], vth_rise8=corner["rise"], vth_fall8=corner["fall"],
        tap_ratio=detector["tap_ratio"], delay_rise=delay_rise, delay_fall=delay_fall,
        delay_ready=blocks["delay_ready"], noise_v=noise_v, vth_rise8_27=detector[TRIM_TEMP]["rise"])
    rect_farad, residuals["ceff"] = ceff_fit(run, intwake_model.Model(params))
    params.ceff_pf = 1e12 * (rect_farad + blocks["c_blocks"])
    params.residuals = residuals
    return params


def main():
    run = macro.Run()
    noise_figures = noise.detector_noise(run)
    params = parameters(run, noise_figures["noise_uv"] * 1e-6)
    params.save(run.folder / "params.json")

    # the model's own trim at 27 C, then its start-up with that code
    model = intwake_model.Model(params, seed=1)
    model_code, model_range, _ = procedure.search(lambda code: model.wakes_at(code, macro.TRIM_LEVEL))
    t_model, record = intwake_model.startup(params, model_code, DBM, MODEL_STOP, seed=1)
    np.savetxt(run.folder / "model_startup.txt",
               np.column_stack([record["time"], record["vout"], record["wake"] * record["vout"],
                                record["ready"] * record["vout"], record["vref"]]))

    # the transistors: trim at 27 C, then the same start-up
    code, range_error, _ = macro.trim(run)
    t_transistor, _ = transistor_startup(run, code)

    print(f"code = {code}")
    print(f"range_error = {range_error}")
    print(f"model_code = {model_code}")
    print(f"model_range_error = {int(model_range)}")
    print(f"code_difference = {model_code - code}")
    print(f"t_wake_transistor_us = {t_transistor * 1e6:.4f}")
    print(f"t_wake_model_us = {t_model * 1e6:.4f}" if math.isfinite(t_model) else "t_wake_model_us = nan")
    if not math.isfinite(t_model):
        raise intwake_model.ModelError("the model never raises WAKE at -10 dBm")
    print(f"startup_err_pct = {100 * abs(t_model - t_transistor) / t_transistor:.3f}")
    for name, value in sorted(params.residuals.items()):
        print(f"residual_{name}_pct = {value:.3f}")
    print(f"fit_residual_pct = {max(params.residuals.values()):.3f}")
    print(f"noise_uv = {noise_figures['noise_uv']:.2f}")
    print(f"ceff_pf = {params.ceff_pf:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError, fit.FitError, intwake_model.ModelError) as error:
        sys.exit(f"model: {error}")
