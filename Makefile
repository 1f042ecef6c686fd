# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of intwake
# ------------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF_OUT ?= build/signoff/intwake

.PHONY: all test signoff clean

all: build/trim_sar.vvp

# ---- logic ---------------------------------------------------------------------
.PHONY: logic-bench flow-bench

logic-bench:
	$(PYTHON) tests/logic/run_logic.py --rtl rtl/trim_sar.sv --build build/logic

flow-bench:
	bash flow/run_flow.sh

# ngspice lowers the case of d_cosim's sim_args, so the file name stays lower case.
build/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build
	iverilog -g2012 -o build/trim_sar.vvp rtl/trim_sar.sv

# ---- end logic -----------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/intwake.toml

clean:
	rm -rf build
