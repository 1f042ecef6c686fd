# ------------------------------------------------------------------------------
# test_noise.py  known-answer tests of the detector noise figures
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
import noise

DENSITY = 1e-6
GAIN = 37.0
POLE = 300e3


def one_pole(density=DENSITY, pole=POLE):
    freq = np.logspace(3, 9, 121)
    return freq, density * GAIN / np.sqrt(1 + (freq / pole) ** 2)


def exact_rms(density=DENSITY, pole=POLE):
    return density * math.sqrt(pole * (math.atan(1e9 / pole) - math.atan(1e3 / pole)))


# ---- integration and referral ----------------------------------------------------

def test_white_noise_over_one_pole():
    freq, output = one_pole()
    assert noise.referred_rms(freq, output, GAIN) == pytest.approx(exact_rms(), rel=0.02)
    assert exact_rms() == pytest.approx(DENSITY * math.sqrt(math.pi / 2 * POLE), rel=0.01)


def test_twice_the_density_shows():
    freq, output = one_pole(2 * DENSITY)
    rms = noise.referred_rms(freq, output, GAIN)
    assert rms == pytest.approx(2 * exact_rms(), rel=0.02)
    assert rms > 1.9 * exact_rms()


def test_gain_divides_the_output():
    freq, output = one_pole()
    assert noise.referred_rms(freq, output, 2 * GAIN) == pytest.approx(exact_rms() / 2, rel=0.02)
    with pytest.raises(measure.MeasureError):
        noise.referred_rms(freq, output, 0.0)


def test_band_power_of_a_part():
    freq, output = one_pole()
    part = noise.band_power(freq, output / GAIN, 1e3, 1e4)
    assert part == pytest.approx(DENSITY ** 2 * POLE * (math.atan(1e4 / POLE) - math.atan(1e3 / POLE)), rel=0.01)
    with pytest.raises(measure.MeasureError, match="outside"):
        noise.band_power(freq, output, 1e2, 1e4)


def test_band_power_needs_rising_frequencies():
    freq, output = one_pole()
    with pytest.raises(measure.MeasureError):
        noise.band_power(freq[::-1], output[::-1], 1e3, 1e9)


def test_corner_frequency_of_one_pole():
    for pole in (300e3, 50e3):
        freq, output = one_pole(pole=pole)
        assert noise.corner_frequency(freq, output) == pytest.approx(pole, rel=0.02)


def test_corner_frequency_needs_a_fall():
    freq = np.logspace(3, 5, 41)
    with pytest.raises(measure.MeasureError, match="3 dB"):
        noise.corner_frequency(freq, np.full_like(freq, GAIN))


# ---- balance ---------------------------------------------------------------------

def test_newton_step_sign_and_limits():
    assert noise.newton_step(-0.036, 36.0) == pytest.approx(1e-3)
    assert noise.newton_step(0.036, 36.0) == pytest.approx(-1e-3)
    with pytest.raises(measure.MeasureError, match="rise"):
        noise.newton_step(0.01, -36.0)
    with pytest.raises(measure.MeasureError, match="linear"):
        noise.newton_step(0.5, 36.0)


def ramp_record(balance, lag):
    time = np.linspace(0, noise.RAMP[-1][0], 9201)
    vout = np.interp(time, [t for t, _ in noise.RAMP], [v for _, v in noise.RAMP])
    rising = np.gradient(vout, time) >= 0
    seen = np.where(rising, vout - lag, vout + lag)
    split = np.clip(37 * (seen - balance), -0.5, 0.5)
    return time, vout, split, np.where(time > 3e-6, vout, 0.0)


def test_ramp_balance_cancels_the_lag():
    for balance in (1.19, 1.17):
        assert noise.ramp_balance(*ramp_record(balance, 0.004)) == pytest.approx(balance, abs=2e-4)


def test_ramp_balance_outside_the_window_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        noise.ramp_balance(*ramp_record(1.35, 0.004))


def test_ramp_balance_needs_ready():
    time, vout, split, _ = ramp_record(1.19, 0.004)
    with pytest.raises(measure.MeasureError, match="READY"):
        noise.ramp_balance(time, vout, split, np.zeros_like(time))


def nodes(**changes):
    values = {"vout": 1.19, "vref": 0.69, "ready": 1.19, "xcmp.pa": 0.55, "xcmp.pd": 0.55,
              "xiref.pg": 0.6, "vforce#branch": -5.0}
    values.update(changes)
    return values


def test_operating_point_checks():
    assert noise.check_operating_point(nodes(), 1.19, balanced=True) == pytest.approx(0.69)
    for bad in ({"xiref.pg": 1.35}, {"xiref.pg": -0.2}, {"vref": 0.80}, {"ready": 0.1}):
        with pytest.raises(measure.MeasureError):
            noise.check_operating_point(nodes(**bad), 1.19)
    with pytest.raises(measure.MeasureError, match="PD"):
        noise.check_operating_point(nodes(**{"xcmp.pa": 0.65}), 1.19, balanced=True)
    noise.check_operating_point(nodes(**{"xcmp.pa": 0.65}), 1.19)


# ---- ngspice output ----------------------------------------------------------------

def test_spectrum_file_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        noise.read_spectrum(tmp_path / "spectrum.txt", ["onoise", "inoise"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-5 1e3\nError: no such vector inoise_spectrum\n")
    with pytest.raises(measure.MeasureError):
        noise.read_spectrum(garbled, ["onoise", "inoise"])
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([np.logspace(3, 4, 5)] * 2))
    with pytest.raises(measure.MeasureError, match="columns"):
        noise.read_spectrum(short, ["onoise", "inoise"])


def test_spectrum_file_read(tmp_path):
    freq, output = one_pole()
    path = tmp_path / "spectrum.txt"
    np.savetxt(path, np.column_stack([freq, output, freq, output / GAIN]))
    columns = noise.read_spectrum(path, ["onoise", "inoise"])
    assert columns["frequency"][0] == pytest.approx(1e3)
    assert columns["onoise"][0] / columns["inoise"][0] == pytest.approx(GAIN)


LOG = """Doing analysis at TEMP = 27.000000
devices-begin
onoise_total = 3.0e-02
onoise_total_rsh_xdiv_xrh = 1.0e-04
onoise_total_r.xdiv.xrh.rend1 = 2.0e-06
devices-end
"""


def test_printed_block_read():
    values = noise.printed_block(LOG, "devices")
    assert values["onoise_total_rsh_xdiv_xrh"] == pytest.approx(1e-4)
    assert "doing analysis at temp" not in values


def test_printed_block_missing_or_garbled():
    with pytest.raises(measure.MeasureError, match="no op block"):
        noise.printed_block(LOG, "op")
    with pytest.raises(measure.MeasureError, match="no number"):
        noise.printed_block(LOG.replace("1.0e-04", "nan-ish"), "devices")
    with pytest.raises(measure.MeasureError, match="empty"):
        noise.printed_block("devices-begin\ndevices-end\n", "devices")


# ---- poly resistors -----------------------------------------------------------------

NETLIST = """.subckt divider VOUT TAP VSS
XRH VOUT NH VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35.79
XRB1 NH VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=144.70
.ends divider
.subckt wakecmp VOUT SL3 VSS
XRL3 VOUT SL3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
.ends wakecmp
.subckt iref VOUT NS VSS
XR1 NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.7 l=200
.ends iref
"""


def test_poly_resistors_found_and_swapped():
    resistors = noise.poly_resistors(NETLIST)
    assert [(cell, name) for cell, name, _ in resistors] == [("divider", "xrh"), ("divider", "xrb1"),
                                                             ("wakecmp", "xrl3"), ("iref", "xr1")]
    values = {(cell, name): (1e6, 1.0002e6) for cell, name, _ in resistors}
    plain = noise.plain_netlist(NETLIST, resistors, values)
    assert "RPLAIN_xrh VOUT NH 1.0002e+06" in plain
    assert "res_xhigh_po" not in plain
    shadows = noise.shadows(values)
    assert "RSH_xdiv_xrh xdiv.xrh.t1 xdiv.xrh.t2 1e+06" in shadows
    assert "BSH_xdiv_xrh xdiv.xrh.t1 xdiv.xrh.t2 I = -v(xdiv.xrh.t1, xdiv.xrh.t2)/1e+06" in shadows


def test_poly_resistors_missing_cell_fails():
    with pytest.raises(measure.MeasureError, match="wakecmp"):
        noise.poly_resistors(NETLIST.replace("XRL3 VOUT SL3 VSS sky130_fd_pr__res_xhigh_po", "RL3 VOUT SL3"))


def test_poly_values_from_the_operating_point():
    resistors = noise.poly_resistors(NETLIST)
    probes = {}
    for cell, name, _ in resistors:
        top, bottom, current, head1, head2 = noise.poly_probes(cell, name)
        probes.update({top: 1.0, bottom: 0.8, current: 1e-7, head1: 100.0, head2: 100.0})
    values = noise.poly_values(probes, resistors)
    assert values["divider", "xrh"] == (pytest.approx(2e6), pytest.approx(2.0002e6))
    probes[noise.poly_probes("iref", "xr1")[2]] = 0.0
    with pytest.raises(measure.MeasureError, match="xiref.xr1"):
        noise.poly_values(probes, resistors)


def totals(shadow_scale):
    """Noise totals with 4kTR noise in the plain deck and the poly bodies scaled by shadow_scale."""
    resistors = noise.poly_resistors(NETLIST)
    figure, plain = {}, {}
    for cell, name, _ in resistors:
        figure[f"onoise_total_r.{noise.poly_path(cell, name)}.rend1"] = 1e-7
        figure[f"onoise_total_r.{noise.poly_path(cell, name)}.rend2"] = 1e-7
        figure[f"onoise_total_rsh_{noise.shadow_name(cell, name)}"] = 1e-5 * math.sqrt(shadow_scale.get(cell, 1.0))
        plain[f"onoise_total_r.{noise.INSTANCES[cell]}.rplain_{name}"] = 1e-5
    return figure, plain, resistors


def test_resistor_ratio_near_one():
    powers = noise.resistor_powers(*totals({}))
    assert noise.noise_ratio(powers) == pytest.approx(1.0, rel=1e-3)
    noise.check_ratios(powers)


def test_resistor_ratio_without_shadows_fails():
    powers = noise.resistor_powers(*totals({}), with_shadows=False)
    assert noise.noise_ratio(powers) < 1e-3
    with pytest.raises(measure.MeasureError, match="divider"):
        noise.check_ratios(powers)


def test_resistor_ratio_checked_in_every_cell_both_ways():
    for scale in (4.0, 0.25):
        for cell in ("divider", "iref"):
            powers = noise.resistor_powers(*totals({cell: scale}))
            with pytest.raises(measure.MeasureError, match=cell):
                noise.check_ratios(powers)
    noise.check_ratios(noise.resistor_powers(*totals({"divider": 2.5, "iref": 0.4})))


def test_missing_total_fails():
    figure, plain, resistors = totals({})
    del figure["onoise_total_rsh_xcmp_xrl3"]
    with pytest.raises(measure.MeasureError, match="rsh_xcmp_xrl3"):
        noise.resistor_powers(figure, plain, resistors)
