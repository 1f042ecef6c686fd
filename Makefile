# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of intwake
# ------------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF_OUT ?= build/signoff/intwake

.PHONY: all test signoff clean crossings

all: build/trim_sar.vvp layout

# ---- layout --------------------------------------------------------------------
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout

layout: layout/core.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null >build/layout.log 2>&1 \
		|| { cat build/layout.log; exit 1; }
	@test -s build/layout/replica.gds && test -s build/layout/follower.gds && test -s build/layout/rect.gds \
		|| { echo "layout: a cell's GDS was not written"; exit 1; }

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

# ---- crossings ------------------------------------------------------------------
# Each block's shortest bench at the crossings of the ranges, outside CI.
CROSSINGS ?= ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
TRIM_CROSSINGS ?= sf,fs,ss_passives_low,ff_passives_high,ff_hot_low

# Both runs go ahead when a row misses, and the target then fails.
crossings: all
	status=0; \
	signoff sim signoff/crossings/intwake.toml startup limdc stab benefit iq --corner $(CROSSINGS) \
		--out build/signoff/crossings-blocks || status=$$?; \
	signoff sim signoff/crossings/intwake.toml trim --corner $(TRIM_CROSSINGS) --at temp=27 --samples 0 \
		--out build/signoff/crossings-trim || status=$$?; \
	exit $$status

# ---- trim span ------------------------------------------------------------------
# The 27 C trim at the process and passives crossings, then 20 mismatch samples at
# the crossing whose untrimmed threshold lies farthest from 1.20 V. Every code
# must keep one code to spare at each end of the range.
SPAN_CROSSINGS ?= sf,fs,ss_passives_low,ff_passives_high
SPAN_OUT ?= build/signoff/trim-span
SPAN_JOBS ?=
.PHONY: trim-span

trim-span: all
	signoff sim signoff/crossings/intwake.toml trim --corner $(SPAN_CROSSINGS) --at temp=27 --samples 0 \
		$(if $(SPAN_JOBS),-j $(SPAN_JOBS)) --out $(SPAN_OUT)
	worst=$$($(PYTHON) benches/trim_span.py --farthest $(SPAN_OUT)/spec/values.csv); \
	signoff sim signoff/crossings/intwake.toml trim --corner $$worst --at temp=27 --samples 20 \
		$(if $(SPAN_JOBS),-j $(SPAN_JOBS)) --out $(SPAN_OUT)-mismatch
	$(PYTHON) benches/trim_span.py --crossings $(SPAN_OUT)/spec/trim/*/command.log \
		--samples $(SPAN_OUT)-mismatch/spec/trim/*_sample_*/command.log

# ---- model trains ---------------------------------------------------------------
# The model's fits at the three corners, the wake bench at -15, -10 and -5 dBm and
# one transistor burst train at tt, then the model's burst trains, shortest waking
# bursts and t_wake against power, with the curves for the datasheet.
TRAIN_OUT ?= build/signoff/model-trains
TRAIN_JOBS ?= 3
.PHONY: model-trains

model-trains: all
	signoff sim signoff/intwake.toml model --corner tt,ss_cold,ff_hot -j $(TRAIN_JOBS) --out $(TRAIN_OUT)/fits
	signoff sim signoff/crossings/intwake.toml wake_m15 wake wake_m5 train --corner tt -j $(TRAIN_JOBS) \
		--out $(TRAIN_OUT)/transistor
	$(PYTHON) model/trains.py $(foreach c,tt ss_cold ff_hot,$(c)=$(TRAIN_OUT)/fits/spec/model/$(c)/params.json) \
		--train $(TRAIN_OUT)/transistor/spec/train/tt/train.txt --out $(TRAIN_OUT)
	$(PYTHON) doc/plot_model.py $(TRAIN_OUT)

# ---- rewake gap sweep -------------------------------------------------------------
# The rewake bench at ss_cold with the gap stepped from 1 to 3 us by 0.05 us, each gap
# in a folder of its own, then one table of the second burst's figures.
SWEEP_OUT ?= build/signoff/rewake-sweep
SWEEP_JOBS ?= 4
SWEEP_GAPS ?= $(shell $(PYTHON) -c "print(' '.join(f'{1 + 0.05 * k:.2f}u' for k in range(41)))")
.PHONY: rewake-sweep

rewake-sweep: all
	printf '%s\n' $(SWEEP_GAPS) | xargs -P $(SWEEP_JOBS) -I GAP \
		signoff sim signoff/crossings/intwake.toml rewake_gap --corner ss_cold -D gap=GAP --out $(SWEEP_OUT)/gap_GAP
	$(PYTHON) benches/rewake_sweep.py $(SWEEP_OUT)/gap_*

clean:
	rm -rf build
