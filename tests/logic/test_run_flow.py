# -----------------------------------------------------------------------------
# test_run_flow.py  the flow script on a missing or broken flow
# -----------------------------------------------------------------------------
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"


def run_flow(tmp_path, **changes):
    env = {**os.environ, "FLOW_WORK": str(tmp_path / "work"), **changes}
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, timeout=300, env=env)


def test_unset_flow_home_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME=None)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_empty_flow_home_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_flow(tmp_path, FLOW_HOME=str(empty))
    assert result.returncode != 0
    assert " = " not in result.stdout
