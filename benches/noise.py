#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  wake detector noise referred to VOUT
# ------------------------------------------------------------------------------
import math
import re
import sys

import numpy as np

import macro
import measure

# Detector at code 8 with VOUT forced. The divider's HYS pin is held low (rising
# state) and the comparator's own HYS output drives a node of its own, because
# the hysteresis loop has no small-signal balance point.
CODE = 8
DETECTOR = """
XIREF   VOUT VREF IREP ICMP ILIM 0                     iref
XDIV    VOUT TAP TRIM3 TRIM2 TRIM1 TRIM0 HYSDIV 0      divider
XCMP    VOUT TAP VREF ICMP TRST WAKE HYSCMP READY 0    wakecmp
VIREP   IREP   0 0.4
VILIM   ILIM   0 0.4
VHYS    HYSDIV 0 0
CWVREF  VREF   0 10f
CWICMP  ICMP   0 5f
CWTAP   TAP    0 4f
CWHYS   HYSDIV 0 6f
CWREADY READY  0 8f
CWWAKE  WAKE   0 30f
"""
OUTPUT = "v(xcmp.pa)"
MIRROR = "v(xcmp.pd)"
POLY = "sky130_fd_pr__res_xhigh_po"
INSTANCES = {"iref": "xiref", "divider": "xdiv", "wakecmp": "xcmp"}
CHECKED_CELLS = ("divider", "wakecmp", "iref")

# Balance search: from zero to 1.10 V, a hold for READY, then 10 mV/us up and down
RAMP = [(0, 0), (2e-6, 1.10), (6e-6, 1.10), (26e-6, 1.30), (46e-6, 1.10)]
RAMP_START     = 6e-6
RAMP_TURN      = 26e-6
NEWTON_STEPS   = 3
NEWTON_DONE    = 0.1e-3
NEWTON_REACH   = 10e-3

# Operating point limits
HEADROOM       = 0.1
VREF_RANGE     = (0.65, 0.75)
READY_SHARE    = 0.9
SPLIT_LIMIT    = 0.05

# Noise band and checks
F_LOW          = 1e3
F_HIGH         = 1e9
PER_DECADE     = 20
CHECK_BAND     = (1e3, 2e3)
BAND_MARGIN    = 100
GAIN_AGREEMENT = 0.02
RATIO_LIMIT    = 3.0


# ---- noise maths ---------------------------------------------------------------

def band_power(freq, density, low, high):
    """Integral of density squared from low to high (V^2), trapezoidal in log frequency."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 3 or freq.shape != density.shape:
        raise measure.MeasureError("a spectrum needs three points or more, with one density for each frequency")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise measure.MeasureError("the spectrum's frequencies are not positive and rising")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise measure.MeasureError(f"band {low:g} to {high:g} Hz is outside the spectrum ({freq[0]:g} to {freq[-1]:g} Hz)")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside] ** 2 * freq[inside], np.log(freq[inside])))


def referred_rms(freq, output_density, gain):
    """RMS of the output noise over the whole spectrum, divided by the low-frequency gain."""
    if not gain > 0:
        raise measure.MeasureError(f"gain {gain!r} cannot refer noise")
    return math.sqrt(band_power(freq, output_density, freq[0], freq[-1])) / gain


def corner_frequency(freq, gain):
    """Frequency at which gain has fallen 3 dB below its first point, interpolated in log scale."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, float)
    level = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < level)
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the gain never falls 3 dB inside the sweep")
    k = below[0]
    share = (math.log(gain[k - 1]) - math.log(level)) / (math.log(gain[k - 1]) - math.log(gain[k]))
    return float(math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))))


def newton_step(split, slope):
    """VOUT change that brings PA - PD to zero along the low-frequency slope."""
    if not slope > 0:
        raise measure.MeasureError(f"PA - PD does not rise with VOUT (slope {slope:g})")
    step = -split / slope
    if abs(step) > NEWTON_REACH:
        raise measure.MeasureError(f"the balance is {step * 1e3:.1f} mV away, beyond the preamp's linear range")
    return step


# ---- ngspice output --------------------------------------------------------------

def read_spectrum(path, names):
    """{'frequency': ..., name: ...} from a wrdata file of the given real vectors."""
    columns = measure.read_wrdata(path, names)
    columns["frequency"] = columns.pop("time")
    return columns


def printed_block(text, tag):
    """{name: value} of the 'name = value' lines that ngspice printed between tag-begin and tag-end."""
    found = re.search(rf"^{tag}-begin\s*$(.*?)^{tag}-end\s*$", text, re.M | re.S)
    if not found:
        raise measure.MeasureError(f"the log holds no {tag} block")
    values = {}
    for line in found[1].splitlines():
        name, sign, rest = line.partition(" = ")
        if not sign:
            continue
        try:
            values[name.strip().lower()] = float(rest.split()[0])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"{tag}: {line.strip()!r} holds no number") from None
    if not values:
        raise measure.MeasureError(f"the {tag} block is empty")
    return values


def pick(values, names, what):
    if missing := [name for name in names if name not in values]:
        raise measure.MeasureError(f"{what}: ngspice printed no {', '.join(missing[:3])}")
    return [values[name] for name in names]


# ---- operating point ------------------------------------------------------------

def check_operating_point(nodes, vout, balanced=False):
    """Fail on a node outside the rails, VREF off its level, READY low or, once balanced, PA away from PD."""
    voltages = {name: value for name, value in nodes.items() if "#branch" not in name}
    highest = max(voltages, key=voltages.get)
    lowest = min(voltages, key=voltages.get)
    if voltages[highest] > vout + HEADROOM or voltages[lowest] < -HEADROOM:
        raise measure.MeasureError(f"false operating point: {highest} at {voltages[highest]:.3g} V, "
                                   f"{lowest} at {voltages[lowest]:.3g} V with VOUT at {vout:.4f} V")
    vref, ready, pa, pd = pick(voltages, ["vref", "ready", "xcmp.pa", "xcmp.pd"], "operating point")
    if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        raise measure.MeasureError(f"VREF is {vref:.4f} V at the operating point")
    if ready < READY_SHARE * vout:
        raise measure.MeasureError(f"READY is {ready:.3f} V at the operating point")
    if balanced and abs(pa - pd) > SPLIT_LIMIT:
        raise measure.MeasureError(f"PA is {(pa - pd) * 1e3:.0f} mV from PD at the balance point")
    return vref


def ramp_balance(time, vout, split, ready):
    """VOUT at which PA crosses PD, averaged over the up and down ramps so that the tap's lag cancels.

    READY must be high at both crossings, since while it is low PA is tied to the tail.
    """
    up = [t for t in measure.crossings(time, split, 0.0, "rise") if RAMP_START < t < RAMP_TURN]
    down = [t for t in measure.crossings(time, split, 0.0, "fall") if t > RAMP_TURN]
    if not up or not down:
        raise measure.MeasureError("PA never crosses PD on one of the ramps: the balance lies outside "
                                   f"{RAMP[2][1]:g} to {RAMP[3][1]:g} V")
    levels = [float(np.interp(t, time, vout)) for t in (up[0], down[0])]
    for moment, level in zip((up[0], down[0]), levels):
        if np.interp(moment, time, ready) < READY_SHARE * level:
            raise measure.MeasureError(f"READY is low when PA crosses PD at {moment * 1e6:.2f} us")
    return sum(levels) / 2


# ---- poly resistors -------------------------------------------------------------

def poly_resistors(netlist):
    """(cell, instance, line number) of every res_xhigh_po in the detector's cells."""
    found, cell = [], None
    for number, line in enumerate(netlist.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in INSTANCES and len(words) > 4 and words[4].lower() == POLY:
            found.append((cell, words[0].lower(), number))
    for cell in CHECKED_CELLS:
        if not any(entry[0] == cell for entry in found):
            raise measure.MeasureError(f"the netlist holds no {POLY} in {cell}")
    return found


def poly_path(cell, instance):
    return f"{INSTANCES[cell]}.{instance}"


def poly_probes(cell, instance):
    path = poly_path(cell, instance)
    return [f"v({path}.t1)", f"v({path}.t2)", f"@b.{path}.brbody[i]", f"@r.{path}.rend1[r]", f"@r.{path}.rend2[r]"]


def poly_values(values, resistors):
    """{(cell, instance): (body, whole)} resistances (ohm) at the operating point."""
    found = {}
    for cell, instance, _ in resistors:
        top, bottom, current, head1, head2 = pick(values, poly_probes(cell, instance), "poly resistors")
        body = (top - bottom) / current if current else math.inf
        if not 0 < body < 1e12:
            raise measure.MeasureError(f"{poly_path(cell, instance)} reads {body:g} ohm at the operating point")
        found[cell, instance] = body, body + head1 + head2
    return found


def shadow_name(cell, instance):
    return f"{INSTANCES[cell]}_{instance}"


def shadows(values):
    """A noisy resistor and a noiseless current of the opposite sign across every poly body.

    The kit's res_xhigh_po body is a behavioural source, which ngspice gives no
    noise, so each body gets its 4kT/R back from a plain resistor whose current
    a B source returns. The operating point does not move.
    """
    lines = []
    for (cell, instance), (body, _) in values.items():
        top, bottom = f"{poly_path(cell, instance)}.t1", f"{poly_path(cell, instance)}.t2"
        lines.append(f"RSH_{shadow_name(cell, instance)} {top} {bottom} {body:.6g}")
        lines.append(f"BSH_{shadow_name(cell, instance)} {top} {bottom} I = -v({top}, {bottom})/{body:.6g}")
    return "\n".join(lines)


def plain_netlist(netlist, resistors, values):
    """The netlist with each poly resistor replaced by a plain resistor of its whole value."""
    lines = netlist.splitlines()
    for cell, instance, number in resistors:
        words = lines[number].split()
        lines[number] = f"RPLAIN_{instance} {words[1]} {words[2]} {values[cell, instance][1]:.6g}"
    return "\n".join(lines) + "\n"


def group_power(totals, names):
    return sum(value ** 2 for value in pick(totals, [f"onoise_total_{name}" for name in names], "noise totals"))


def resistor_powers(figure_totals, plain_totals, resistors, with_shadows=True):
    """{cell: (output noise power of its poly resistors in the figure deck, the same as plain resistors)}.

    Plain resistors make 4kTR in ngspice, so the second power is what 4kTR predicts
    at PA. The comparison band is low enough that the poly resistors' own
    capacitance, which the plain ones lack, plays no part.
    """
    powers = {}
    for cell in CHECKED_CELLS:
        members = [instance for owner, instance, _ in resistors if owner == cell]
        kit = [f"r.{poly_path(cell, instance)}.{end}" for instance in members for end in ("rend1", "rend2")]
        added = [f"rsh_{shadow_name(cell, instance)}" for instance in members] if with_shadows else []
        plain = [f"r.{INSTANCES[cell]}.rplain_{instance}" for instance in members]
        powers[cell] = group_power(figure_totals, kit + added), group_power(plain_totals, plain)
    return powers


def noise_ratio(powers):
    """Poly resistor noise power against 4kTR over all the cells together."""
    simulated = sum(pair[0] for pair in powers.values())
    predicted = sum(pair[1] for pair in powers.values())
    if not predicted > 0:
        raise measure.MeasureError("the plain resistors make no noise at PA")
    return simulated / predicted


def check_ratios(powers):
    """Every cell's poly resistors must make 4kTR within RATIO_LIMIT, whichever way."""
    for cell, pair in powers.items():
        ratio = noise_ratio({cell: pair})
        if not 1 / RATIO_LIMIT <= ratio <= RATIO_LIMIT:
            raise measure.MeasureError(f"the poly resistors of {cell} make {ratio:.3g} times the noise of 4kTR")


# ---- decks ----------------------------------------------------------------------

def circuit(run, title, force, netlist=None, solver="", extra=""):
    return f"""* {title}
.include "{run.header}"
.include "{netlist or run.netlist}"
{solver}
VFORCE  VOUT 0 {force}
{DETECTOR}
{macro.straps(CODE)}
{extra}
"""


def held(run, vout, netlist=None, extra=""):
    """The detector at a fixed VOUT. The header selects KLU, under which .noise fails, so sparse replaces it."""
    return circuit(run, f"wake detector at VOUT = {vout:.5f} V, code {CODE}", f"DC {vout:.6f} AC 1",
                   netlist, ".options sparse", extra)


def ramp_deck(run):
    points = " ".join(f"{time:g} {volts:g}" for time, volts in RAMP)
    deck = circuit(run, f"wake detector from zero, VOUT ramped across the balance, code {CODE}", f"PWL({points})")
    return deck + macro.recorded(f"tran 20n {RAMP[-1][0]:g} uic", ["VOUT", "xcmp.pa", "xcmp.pd", "READY"], "ramp")


def operating_lines(resistors):
    probes = " ".join(probe for cell, instance, _ in resistors for probe in poly_probes(cell, instance))
    return ["op", "echo op-begin", "print all", "echo op-end",
            "echo poly-begin", f"print {probes}", "echo poly-end"]


def response_lines():
    return [f"ac dec {PER_DECADE} {F_LOW:g} {F_HIGH:g}",
            f"let gain = mag({OUTPUT})", f"let split = real({OUTPUT} - {MIRROR})",
            "wrdata response.txt gain split"]


def check_lines():
    return [f"noise {OUTPUT} VFORCE lin 2 {CHECK_BAND[0]:g} {CHECK_BAND[1]:g} 1",
            "echo devices-begin", "print all", "echo devices-end"]


def point_deck(run, vout, resistors):
    return held(run, vout) + macro.control(*operating_lines(resistors), *response_lines())


def noise_deck(run, vout, resistors, values):
    lines = [*operating_lines(resistors), *response_lines(),
             f"noise {OUTPUT} VFORCE dec {PER_DECADE} {F_LOW:g} {F_HIGH:g}",
             "setplot noise1", "wrdata spectrum.txt onoise_spectrum inoise_spectrum", *check_lines()]
    return held(run, vout, extra=f"* poly body noise\n{shadows(values)}") + macro.control(*lines)


def plain_deck(run, vout, netlist):
    return held(run, vout, netlist=netlist) + macro.control("op", *check_lines())


def simulate_sparse(run, name, deck):
    text = run.simulate(name, deck)
    solvers = re.findall(r"Using (\S+) .* as Direct Linear Solver", text)
    if not solvers or any(solver != "SPARSE" for solver in solvers):
        raise macro.BenchError(f"{name}: the analyses ran on {sorted(set(solvers)) or 'no named solver'}, not SPARSE")
    if re.search(r"transient op", text, re.I):
        raise macro.BenchError(f"{name}: the operating point fell back to a transient one")
    return text


# ---- bench ----------------------------------------------------------------------

def balance(run, resistors):
    """(VOUT, operating point values) at which PA equals PD, from a ramp and Newton steps."""
    run.simulate("ramp", ramp_deck(run))
    waves = measure.read_wrdata(run.folder / "ramp.txt", ["vout", "pa", "pd", "ready"])
    vout = ramp_balance(waves["time"], waves["vout"], waves["pa"] - waves["pd"], waves["ready"])
    for _ in range(NEWTON_STEPS):
        text = simulate_sparse(run, "point", point_deck(run, vout, resistors))
        nodes = printed_block(text, "op")
        check_operating_point(nodes, vout)
        response = read_spectrum(run.folder / "response.txt", ["gain", "split"])
        step = newton_step(nodes["xcmp.pa"] - nodes["xcmp.pd"], float(response["split"][0]))
        vout += step
        if abs(step) < NEWTON_DONE:
            return vout, printed_block(text, "poly")
    raise measure.MeasureError(f"the balance did not settle within {NEWTON_STEPS} steps")


def detector_noise(run):
    """Figures of the detector's noise at run's corner, as a dict; a resistor check that fails raises."""
    netlist = run.netlist.read_text()
    resistors = poly_resistors(netlist)
    vout, probes = balance(run, resistors)
    values = poly_values(probes, resistors)

    text = simulate_sparse(run, "noise", noise_deck(run, vout, resistors, values))
    vref = check_operating_point(printed_block(text, "op"), vout, balanced=True)
    response = read_spectrum(run.folder / "response.txt", ["gain", "split"])
    spectrum = read_spectrum(run.folder / "spectrum.txt", ["onoise", "inoise"])
    gain = float(response["gain"][0])
    noise_gain = float(spectrum["onoise"][0] / spectrum["inoise"][0])
    if abs(noise_gain / gain - 1) > GAIN_AGREEMENT:
        raise measure.MeasureError(f"the noise run's gain {noise_gain:.3g} differs from the ac run's {gain:.3g}")
    bandwidth = corner_frequency(response["frequency"], response["gain"])
    if not F_LOW * 10 < bandwidth < F_HIGH / BAND_MARGIN:
        raise measure.MeasureError(f"the preamp's bandwidth {bandwidth:.3g} Hz is too close to the ends of the band")
    # The output noise is integrated over the whole band, so the preamp's own
    # response sets the noise bandwidth, and it is referred to VOUT through the
    # gain at 1 kHz.
    rms = referred_rms(spectrum["frequency"], spectrum["onoise"], gain)

    plain_path = run.folder / "cells_plain.spice"
    plain_path.write_text(plain_netlist(netlist, resistors, values))
    plain_text = simulate_sparse(run, "plain", plain_deck(run, vout, plain_path))
    figure_totals, plain_totals = printed_block(text, "devices"), printed_block(plain_text, "devices")
    powers = resistor_powers(figure_totals, plain_totals, resistors)
    kit_powers = resistor_powers(figure_totals, plain_totals, resistors, with_shadows=False)
    check_ratios(powers)
    return {"noise_uv": rms * 1e6, "bandwidth_khz": bandwidth / 1e3, "balance_vout_v": vout, "gain_v_per_v": gain,
            "vref_v": vref, "resistor_noise_ratio": noise_ratio(powers),
            "kit_resistor_noise_ratio": noise_ratio(kit_powers)}


def main():
    figures = detector_noise(macro.Run())
    print(f"noise_uv = {figures['noise_uv']:.2f}")
    print(f"bandwidth_khz = {figures['bandwidth_khz']:.1f}")
    print(f"balance_vout_v = {figures['balance_vout_v']:.5f}")
    print(f"gain_v_per_v = {figures['gain_v_per_v']:.2f}")
    print(f"vref_v = {figures['vref_v']:.4f}")
    print(f"resistor_noise_ratio = {figures['resistor_noise_ratio']:.3f}")
    print(f"kit_resistor_noise_ratio = {figures['kit_resistor_noise_ratio']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
