# ------------------------------------------------------------------------------
# test_procedure.py  Python trim search against hand-worked answers and the RTL
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

import procedure

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
LOGIC = ROOT / "tests" / "logic"
TOP = "trim_procedure_tb"
TIMEOUT_S = 60
VOUT_MV = 1200.0


class BenchError(Exception):
    pass


class Detector:
    """Threshold code0 + lsb * code against VOUT, moved to confirm_code0 for the fifth trial."""

    def __init__(self, code0_mv, lsb_mv, confirm_code0_mv=None):
        self.code0_mv = code0_mv
        self.lsb_mv = lsb_mv
        self.confirm_code0_mv = confirm_code0_mv
        self.calls = 0

    def __call__(self, code):
        self.calls += 1
        code0_mv = self.code0_mv
        if self.calls == procedure.TRIALS and self.confirm_code0_mv is not None:
            code0_mv = self.confirm_code0_mv
        return code0_mv + self.lsb_mv * code <= VOUT_MV


def table(answers):
    return lambda code: answers[code]


# ---- procedure alone -----------------------------------------------------------

def test_threshold_at_vout_keeps_the_bit():
    # 1104 + 12 * code mV: code 8 sits exactly at 1200 mV, code 9 at 1212 mV
    code, range_error, trials = procedure.search(Detector(1104.0, 12.0))
    assert trials == [(8, True), (12, False), (10, False), (9, False), (8, True)]
    assert (code, range_error) == (8, False)


def test_search_climbs_to_code_7():
    # 1130 + 10 * code mV: 8 fails at 1210, 4, 6 and 7 pass
    code, range_error, trials = procedure.search(Detector(1130.0, 10.0))
    assert trials == [(8, False), (4, True), (6, True), (7, True), (7, True)]
    assert (code, range_error) == (7, False)


def test_failed_bit_is_cleared_before_the_next_trial():
    answers = {8: True, 12: False, 10: True, 11: False}
    code, range_error, trials = procedure.search(table(answers))
    assert [trial for trial, _ in trials] == [8, 12, 10, 11, 10]
    assert (code, range_error) == (10, False)


@pytest.mark.parametrize("confirm, code, range_error", [
    (False, 0, True),
    (True, 0, False),
])
def test_code_0_flag_follows_the_confirming_trial(confirm, code, range_error):
    answers = {8: False, 4: False, 2: False, 1: False, 0: confirm}
    assert procedure.search(table(answers))[:2] == (code, range_error)


@pytest.mark.parametrize("confirm, code, range_error", [
    (True, 15, True),
    (False, 15, False),
])
def test_code_15_flag_follows_the_confirming_trial(confirm, code, range_error):
    calls = []

    def wakes(code):
        calls.append(code)
        return True if len(calls) < procedure.TRIALS else confirm

    assert procedure.search(wakes)[:2] == (code, range_error)
    assert calls == [8, 12, 14, 15, 15]


def test_mid_range_confirm_low_raises_no_flag():
    answers = {8: False, 4: True, 6: True, 7: False}
    calls = []

    def wakes(code):
        calls.append(code)
        return False if len(calls) == procedure.TRIALS else answers[code]

    assert procedure.search(wakes)[:2] == (6, False)


def test_detector_error_stops_the_search():
    calls = []

    def broken(code):
        calls.append(code)
        if code == 12:
            raise RuntimeError("no supply")
        return True

    with pytest.raises(procedure.TrimError, match="code 12") as caught:
        procedure.search(broken)
    assert isinstance(caught.value.__cause__, RuntimeError)
    assert calls == [8, 12]


@pytest.mark.parametrize("answer", [1, 0, 1.0, None, "high"])
def test_non_bool_answer_fails(answer):
    with pytest.raises(procedure.TrimError, match="not a bool"):
        procedure.search(lambda code: answer)


# ---- RTL cross-check -----------------------------------------------------------

# Threshold k placed 6 mV below VOUT and k + 1 6 mV above, so k is the answer.
IN_RANGE = [(f"code {k}", 1194.0 - 12.0 * k, 12.0, None, k, False) for k in range(1, 15)]

CASES = IN_RANGE + [
    # name                                   code0    lsb    confirm  code  flag
    ("code 13 at 7.5 mV",                    1100.0,  7.5,   None,    13,   False),
    ("code 9 at 16 mV",                      1050.0,  16.0,  None,    9,    False),
    ("code 9 exactly at VOUT",               1092.0,  12.0,  None,    9,    False),
    ("code 14 below code 15",                1026.0,  12.0,  None,    14,   False),

    # every threshold above VOUT
    ("far below code 0",                     1250.0,  12.0,  None,    0,    True),
    ("just below code 0",                    1200.5,  12.0,  None,    0,    True),

    # every threshold at or below VOUT
    ("far above code 15",                    1000.0,  12.0,  None,    15,   True),
    ("just above code 15",                   1019.5,  12.0,  None,    15,   True),
    ("code 15 exactly at VOUT",              1020.0,  12.0,  None,    15,   True),

    # ends reached legitimately
    ("code 0 in range",                      1194.0,  12.0,  None,    0,    False),
    ("code 0 exactly at VOUT",               1200.0,  12.0,  None,    0,    False),
    ("code 15, confirming trial low",        1000.0,  12.0,  1300.0,  15,   False),
    ("code 0, confirming trial high",        1250.0,  12.0,  1000.0,  0,    False),

    # flag from the confirming trial alone
    ("code 0, confirming trial low",         1194.0,  12.0,  1300.0,  0,    True),
    ("code 6, confirming trial low",         1122.0,  12.0,  1300.0,  6,    False),
]


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(output):
    if "search finished" not in output.splitlines():
        raise BenchError(f"simulation did not finish:\n{output}")
    figures = {}
    for name in ("code", "range_error"):
        values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
        figures[name] = int(values[0])
    trials = [(int(code), wake == "1") for code, wake in re.findall(r"^trial = (\d+) ([01])$", output, re.MULTILINE)]
    if len(trials) != procedure.TRIALS:
        raise BenchError(f"expected {procedure.TRIALS} trials, found {len(trials)}")
    if figures["range_error"] not in (0, 1):
        raise BenchError(f"range_error = {figures['range_error']}")
    return figures["code"], bool(figures["range_error"]), trials


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("logic") / f"{TOP}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(compiled), str(RTL),
         str(LOGIC / "detector_model.sv"), str(LOGIC / f"{TOP}.sv")])
    return compiled


def simulate(bench, code0_mv, lsb_mv, confirm_code0_mv=None):
    command = ["vvp", "-n", str(bench), f"+code0_mv={code0_mv!r}", f"+lsb_mv={lsb_mv!r}"]
    if confirm_code0_mv is not None:
        command.append(f"+confirm_code0_mv={confirm_code0_mv!r}")
    return parse(run(command))


@pytest.mark.parametrize("name, code0_mv, lsb_mv, confirm_code0_mv, code, range_error", CASES,
                         ids=[case[0] for case in CASES])
def test_rtl_and_procedure_agree(bench, name, code0_mv, lsb_mv, confirm_code0_mv, code, range_error):
    detector = Detector(code0_mv, lsb_mv, confirm_code0_mv)
    python = procedure.search(detector)
    rtl = simulate(bench, code0_mv, lsb_mv, confirm_code0_mv)
    assert rtl == python
    assert python[:2] == (code, range_error)
    assert detector.calls == procedure.TRIALS


def test_cases_cover_every_code():
    steady = {code for _, _, _, confirm, code, flag in CASES if confirm is None and not flag}
    assert set(range(15)) <= steady
    assert {(0, True), (15, True), (0, False), (15, False)} <= {(case[4], case[5]) for case in CASES}


def test_bench_without_settings_fails(bench):
    with pytest.raises(BenchError, match="exited with"):
        parse(run(["vvp", "-n", str(bench), "+code0_mv=1104.0"]))


def test_unfinished_output_fails():
    with pytest.raises(BenchError, match="did not finish"):
        parse("trial = 8 1\ncode = 8\n")
    with pytest.raises(BenchError, match="5 trials"):
        parse("trial = 8 1\ncode = 8\nrange_error = 0\nsearch finished\n")
