# -----------------------------------------------------------------------------
# test_sar_tester.py  trim tester in ngspice against a behavioural detector
# -----------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTER = ROOT / "benches" / "sar_tester.spice"
RTL = ROOT / "rtl" / "trim_sar.sv"
TIMEOUT_S = 30
LSB = 0.012

# Behavioural detector, a testbench part only: the code is read from the TRIM
# pins, WAKE is high while TRST is low and the code's threshold is not above
# VOUT, and it rises through 200 ns of RC.
DECK = """* trim tester against a behavioural detector
.include {tester}
.param code0={code0}
vforce vout 0 1.2
xtester wake t3 t2 t1 t0 trst done range vout 0 sartester tstart=2u
bcode code 0 v = 8*u(v(t3)-0.6) + 4*u(v(t2)-0.6) + 2*u(v(t1)-0.6) + u(v(t0)-0.6)
bcmp  cmp  0 v = 1.2 * u(0.6 - v(trst)) * u(1.2 - (code0 + {lsb}*v(code)) + 1e-6)
rwake cmp wake 10k
cwake wake 0 20p
.control
set num_threads=1
save v(t3) v(t2) v(t1) v(t0) v(done) v(range) v(trst)
tran 20n 50u
meas tran tdone when v(done)=0.6 rise=1
meas tran t3 find v(t3) at=49u
meas tran t2 find v(t2) at=49u
meas tran t1 find v(t1) at=49u
meas tran t0 find v(t0) at=49u
meas tran range find v(range) at=49u
meas tran trst_fifth_fall when v(trst)=0.6 fall=5
.endc
.end
"""


class SimulationError(Exception):
    pass


def measure(log, name):
    match = re.search(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"no {name} in the ngspice log")
    return float(match.group(1))


def run_tester(folder, code0, vvp):
    """Runs the tester and returns (code, range flag, time of DONE in us)."""
    if vvp is not None:
        shutil.copy(vvp, folder / "trim_sar.vvp")
    (folder / "deck.sp").write_text(DECK.format(tester=TESTER, code0=code0, lsb=LSB))

    # ngspice often hangs when Icarus cannot load the file, so load it in vvp
    # first.
    if not (folder / "trim_sar.vvp").is_file():
        raise SimulationError("no trim_sar.vvp in the run folder")
    try:
        check = subprocess.run(["vvp", "-n", "trim_sar.vvp"], cwd=folder, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError("vvp timed out on trim_sar.vvp")
    if check.returncode != 0:
        raise SimulationError(f"vvp cannot load trim_sar.vvp: {check.stdout}{check.stderr}")

    try:
        # Without a closed stdin, ngspice waits there when Icarus finds no file.
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    # A missing .vvp still exits 0 with the outputs at 0 V, so look for the
    # co-simulator's own complaints and insist on DONE.
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}")
    for sign in ("Unable to open", "mismatched XSPICE/co-simulator", "failed!"):
        if sign in log:
            raise SimulationError(f"ngspice log has '{sign}'")

    bits = [measure(log, f"t{bit}") > 0.6 for bit in (3, 2, 1, 0)]
    code = sum(8 >> i for i, bit in enumerate(bits) if bit)
    return code, measure(log, "range") > 0.6, measure(log, "tdone") * 1e6


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vvp")
    compiled = folder / "trim_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(RTL)], check=True)
    return compiled


# ---- found codes ---------------------------------------------------------------

@pytest.mark.parametrize("expected", [3, 12])
def test_finds_code(tmp_path, vvp, expected):
    code0 = 1.2 - LSB * expected - LSB / 2
    code, flag, done_us = run_tester(tmp_path, code0, vvp)
    assert code == expected
    assert not flag

    # start edge at 2.5 us, then 5 trials of 8 cycles
    assert done_us == pytest.approx(42.5, abs=0.1)


def test_below_range(tmp_path, vvp):
    code, flag, _ = run_tester(tmp_path, 1.25, vvp)
    assert code == 0
    assert flag


# ---- broken setup ---------------------------------------------------------------

def test_missing_vvp_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_tester(tmp_path, 1.2 - LSB * 3.5, None)


def test_garbled_vvp_fails(tmp_path):
    (tmp_path / "trim_sar.vvp").write_text("garbage\n")
    with pytest.raises(SimulationError):
        run_tester(tmp_path, 1.2 - LSB * 3.5, None)
