#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_logic.py  build and run the trim search testbenches
# -----------------------------------------------------------------------------
import argparse
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
TIMEOUT_S = 120

BENCHES = [
    # testbench, its sources besides the RTL, figure, end marker
    ("trim_sar_tb", ["detector_model.sv", "trim_sar_tb.sv"], "failures", "bench finished"),
    ("trim_sar_reset_tb", ["trim_sar_reset_tb.sv"], "unknown_outputs", "reset test finished"),
]


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def figure(output, name, marker):
    if marker not in output.splitlines():
        raise BenchError(f"simulation did not reach '{marker}'")
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default="rtl/trim_sar.sv")
    parser.add_argument("--build", default="build/logic")
    args = parser.parse_args()

    rtl = pathlib.Path(args.rtl)
    build = pathlib.Path(args.build)
    build.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        if not rtl.is_file():
            raise BenchError(f"no RTL at {rtl}")
        for top, sources, name, marker in BENCHES:
            compiled = build / f"{top}.vvp"
            compiled.unlink(missing_ok=True)
            run(["iverilog", "-g2012", "-s", top, "-o", str(compiled), str(rtl)]
                + [str(HERE / source) for source in sources], build / f"{top}.compile.log")
            output = run(["vvp", "-n", str(compiled)], build / f"{top}.log")
            figures[name] = figure(output, name, marker)
            if figures[name]:
                sys.stderr.write(output)
    except BenchError as error:
        sys.stderr.write(f"run_logic: {error}\n")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
