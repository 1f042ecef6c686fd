# -----------------------------------------------------------------------------
# test_run_logic.py  the logic bench on clean, broken and missing inputs
# -----------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "tests" / "logic" / "run_logic.py"
RTL = ROOT / "rtl" / "trim_sar.sv"


def run_bench(tmp_path, rtl, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--build", str(tmp_path / "build")],
                            capture_output=True, text=True, timeout=300, env=env)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "trim_sar.sv"
    path.write_text(text.replace(old, new))
    return path


def test_clean_design_passes(tmp_path):
    code, figures = run_bench(tmp_path, RTL)
    assert code == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_inverted_wake_fails(tmp_path):
    rtl = mutant(tmp_path, "passed  <= wake_sync;", "passed  <= !wake_sync;")
    code, figures = run_bench(tmp_path, rtl)
    assert code == 0
    assert figures["failures"] > 0


def test_short_wait_fails(tmp_path):
    rtl = mutant(tmp_path, "WAIT_CYCLES  = 3'd6", "WAIT_CYCLES  = 3'd5")
    code, figures = run_bench(tmp_path, rtl)
    assert code == 0
    assert figures["failures"] > 0


def test_unreset_code_is_unknown(tmp_path):
    rtl = mutant(tmp_path, "      trim        <= 4'b0000;\n", "")
    code, figures = run_bench(tmp_path, rtl)
    assert code == 0
    assert figures["unknown_outputs"] > 0


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, figures = run_bench(tmp_path, RTL, env={**os.environ, "PATH": str(empty)})
    assert code != 0
    assert figures == {}


def test_compile_error_fails(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "")
    code, figures = run_bench(tmp_path, rtl)
    assert code != 0
    assert figures == {}


def test_missing_rtl_fails(tmp_path):
    code, figures = run_bench(tmp_path, tmp_path / "nothing.sv")
    assert code != 0
    assert figures == {}
