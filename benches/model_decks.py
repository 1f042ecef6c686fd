# ------------------------------------------------------------------------------
# model_decks.py  block runs that the model is fitted to
# ------------------------------------------------------------------------------
"""Decks of the model bench. Each block sees its output forced, as in the plan of section 7."""

import macro

RF_PERIOD = 1 / 433e6

# ---- rectifier -----------------------------------------------------------------

# VOUT is stepped through these levels, each held for LEVEL_TIME, and the current
# is averaged over the last AVERAGE_CYCLES whole RF cycles of each level.
RECT_LEVELS = (0.0, 0.15, 0.3, 0.45, 0.6, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9)
LEVEL_TIME = 0.25e-6
AVERAGE_CYCLES = 43
RECT_DBM = (-20, -17, -14, -12, -10, -7, -3, 0)
REFERENCE_DBM = -10
ZERO_STATE_STOP = 1.0e-6


def stepped(levels, hold, edge=10e-9):
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        points += [(k * hold, levels[k - 1]), (k * hold + edge, level)]
    points.append((len(levels) * hold, levels[-1]))
    return " ".join(f"{t:.4g} {v:g}" for t, v in points)


def rect_deck(run, vb):
    """Rectifier alone with VB forced and VOUT stepped, at each power and once more with VB at 0 V."""
    stop = len(RECT_LEVELS) * LEVEL_TIME
    runs = [(dbm, vb) for dbm in RECT_DBM] + [(REFERENCE_DBM, 0.0)]
    lines = []
    for k, (dbm, bias) in enumerate(runs):
        lines += [f"alterparam dbm={dbm}", f"alterparam vbias={bias:g}", "reset",
                  f"tran 0.1n {stop:g} 0 0.05n uic", f"wrdata rect{k}.txt i(vhold)"]
    return f"""* rectifier alone: VOUT stepped at each power
{run.includes(macro.ROOT / "benches/rfsource.spice")}
.param dbm=-10 vbias={vb:g}
XSRC   RF  0 rfsource dbm={{dbm}} ton=-1n toff=1
XDUT   RF  VB VOUT 0 rect
VBIAS  VB  0 {{vbias}}
VHOLD  VOUT 0 PWL({stepped(RECT_LEVELS, LEVEL_TIME)})
.save i(vhold)
{macro.control(*lines)}""", runs


def zero_deck(run):
    """Rectifier with VB at 0 V charging cstore and the 2 uA load from zero state at the reference power."""
    return f"""* rectifier from zero state into cstore
{run.includes(macro.ROOT / "benches/rfsource.spice")}
XSRC   RF  0 rfsource dbm={REFERENCE_DBM} ton=-1n toff=1
XDUT   RF  0 VOUT 0 rect
XCAP   VOUT 0 cstore
CWIRE  VOUT 0 40f
BLOAD  VOUT 0 I = {{2u*tanh(v(VOUT)/0.05)}}
.save v(VOUT)
{macro.control(f"tran 0.1n {ZERO_STATE_STOP:g} 0 0.05n uic", "wrdata zero.txt v(VOUT)")}"""


# ---- the other blocks ------------------------------------------------------------

# Slow ramp for the quasi-static currents and levels; start-up-like ramp with a
# gap for the reference's lag, READY's timer, its reset and re-arm, and SW.
SLOW = [(0, 0), (19e-6, 1.9), (20e-6, 1.9)]
FAST = [(0, 0), (0.2e-6, 0.45), (0.4e-6, 0.8), (0.67e-6, 1.2), (1.0e-6, 1.4), (1.4e-6, 1.5), (4e-6, 1.52),
        (5.6e-6, 0.4), (6.5e-6, 0.4), (7.25e-6, 1.5), (10e-6, 1.5), (20e-6, 1.5)]
# The released clamp: READY held high from the start, VOUT up to 1.0 V, then up slowly.
HIGH = [(0, 0), (1e-6, 1.0), (20e-6, 1.95)]
BLOCKS_STOP = 20e-6


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4g} {v:g}" for t, v in points) + ")"


def core(tag, code=8):
    """Every block but the rectifier's pump and cstore, on node V{tag}, measured through VI{tag}.

    The limiter hangs on its own copy of the ramp (VL{tag}), so its current is
    read apart, and a rectifier with RF grounded loads VB as in the macro.
    """
    straps = " ".join("V" + tag if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    return f"""XREP{tag}  VREP{tag} 0 replica
XFOL{tag}  V{tag} VREP{tag} VB{tag} 0 follower
XIREF{tag} V{tag} VREF{tag} VREP{tag} ICMP{tag} ILIM{tag} 0 iref
XLIM{tag}  VL{tag} VREF{tag} ILIM{tag} READY{tag} 0 limiter
XDIV{tag}  V{tag} TAP{tag} {straps} HYS{tag} 0 divider
XCMP{tag}  V{tag} TAP{tag} VREF{tag} ICMP{tag} 0 WAKE{tag} HYS{tag} READY{tag} 0 wakecmp
XRECT{tag} 0 VB{tag} VR{tag} 0 rect
XWINV{tag} WAKE{tag} 0 0 V{tag} V{tag} WB{tag} sky130_fd_sc_hd__inv_1
CWW{tag}   WAKE{tag} 0 20f
CVB{tag}   VB{tag} 0 3f
CVREP{tag} VREP{tag} 0 5f
CVREF{tag} VREF{tag} 0 10f
CTAP{tag}  TAP{tag} 0 4f
CRDY{tag}  READY{tag} 0 8f
"""


def blocks_deck(run):
    """Slow ramp (S), start-up ramp with a gap (F) and the limiter with READY low (L) and high (H)."""
    return f"""* blocks with the output forced: quasi-static currents, lags, the ready timer and the clamps
{run.includes(run.kit_inverter())}

* ---- slow ramp ----
{core("S")}
VS   RS  0 {pwl(SLOW)}
VIS  RS  VS 0
VLS  VLS 0 {pwl(SLOW)}
VRS  VRS 0 {pwl(SLOW)}

* ---- start-up ramp with a gap ----
{core("F")}
VF   RF  0 {pwl(FAST)}
VIF  RF  VF 0
VLF  RLF 0 {pwl(FAST)}
VILF RLF VLF 0
VRF  VRF 0 {pwl(FAST)}

* ---- clamps, READY low and READY high ----
XIREFL VBL VREFL VREPL ICMPL ILIML 0 iref
XREPL  VREPL 0 replica
VBL    VBL 0 {pwl(SLOW)}
XLIML  VLL VREFL ILIML 0 0 limiter
VLL    RLL 0 {pwl(SLOW)}
VILL   RLL VLL 0
XIREFH VBH VREFH VREPH ICMPH ILIMH 0 iref
XREPH  VREPH 0 replica
VBH    VBH 0 {pwl(HIGH)}
XLIMH  VLH VREFH ILIMH VLH 0 limiter
VLH    RLH 0 {pwl(HIGH)}
VILH   RLH VLH 0

.save v(VS) i(VIS) i(VLS) i(VRS) v(VREFS) v(VBS) v(READYS)
.save v(VF) i(VIF) i(VILF) v(VREFF) v(VBF) v(TAPF) v(READYF) v(WAKEF) v(xcmpf.rd) v(xcmpf.pk) v(xlimf.sw) v(xcmpf.rg)
.save v(VLL) i(VILL) v(VLH) i(VILH) v(xlimh.sw)
{macro.control(f"tran 5n {BLOCKS_STOP:g} 0 5n uic",
               "wrdata slow.txt v(VS) i(VIS) i(VLS) i(VRS) v(VREFS) v(VBS) v(READYS)",
               "wrdata fast.txt v(VF) i(VIF) i(VILF) v(VREFF) v(VBF) v(TAPF) v(READYF) v(WAKEF) "
               "v(xcmpf.rd) v(xcmpf.pk) v(xlimf.sw) v(xcmpf.rg)",
               "wrdata clamps.txt v(VLL) i(VILL) v(VLH) i(VILH) v(xlimh.sw)")}"""


SLOW_NAMES = ["vout", "i_core", "i_lim", "i_rect", "vref", "vb", "ready"]
FAST_NAMES = ["vout", "i_core", "i_lim", "vref", "vb", "tap", "ready", "wake", "rd", "pk", "sw", "rg"]
CLAMP_NAMES = ["v_low", "i_low", "v_high", "i_high", "sw_high"]


# ---- detector --------------------------------------------------------------------

# Start-up to 1.05 V, then 10 mV/us up and down across the window for the
# thresholds, then the start-up slope up and the decay slope down for the delays.
DETECTOR = [(0, 0), (2e-6, 1.05), (6e-6, 1.05), (28e-6, 1.27), (50e-6, 1.05), (51e-6, 1.05),
            (51.3e-6, 1.5), (53e-6, 1.5), (53.86e-6, 0.9), (55e-6, 0.9)]
SLOW_WINDOW = (6e-6, 50e-6)
FAST_WINDOW = (51e-6, 55e-6)
TAP_CODES = range(16)
TAP_HOLD = 3e-6


def detector_deck(run, temps):
    """iref, divider and wakecmp on the detector ramp at code 8 at each temperature, and the tap of every code."""
    code_pins = []
    for bit in (3, 2, 1, 0):
        points = []
        for code in TAP_CODES:
            level = 1.2 if code >> bit & 1 else 0.0
            points += [(code * TAP_HOLD + 10e-9, level), ((code + 1) * TAP_HOLD, level)]
        code_pins.append(f"VT{bit} TT{bit} 0 PWL(0 0 " + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")")
    lines = []
    for temp in temps:
        lines += [f"option temp={temp:g}", f"tran 5n {DETECTOR[-1][0]:g} 0 5n uic",
                  f"wrdata detector_{temp:g}.txt v(VD) v(TAPD) v(VREFD) v(READYD) v(WAKED) v(TAPT)"]
    return f"""* detector on slow and fast ramps, and the divider's tap at every code
{run.includes(run.kit_inverter())}
XIREFD VD VREFD VREPD ICMPD ILIMD 0 iref
XREPD  VREPD 0 replica
XDIVD  VD TAPD VD 0 0 0 HYSD 0 divider
XCMPD  VD TAPD VREFD ICMPD 0 WAKED HYSD READYD 0 wakecmp
XWINV  WAKED 0 0 VD VD WBD sky130_fd_sc_hd__inv_1
CWW    WAKED 0 20f
CTAPD  TAPD 0 4f
CVREFD VREFD 0 10f
VD     VD 0 {pwl(DETECTOR)}

* ---- taps: VOUT at 1.20 V, rising state ----
XDIVT  VT TAPT TT3 TT2 TT1 TT0 0 0 divider
VT     VT 0 1.2
{chr(10).join(code_pins)}

.save v(VD) v(TAPD) v(VREFD) v(READYD) v(WAKED) v(TAPT)
{macro.control(*lines)}"""


DETECTOR_NAMES = ["vout", "tap", "vref", "ready", "wake", "tap_code"]
