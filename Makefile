# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of intwake
# ------------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF_OUT ?= build/signoff/intwake

.PHONY: all test signoff clean

all:

# ---- logic ---------------------------------------------------------------------
# ---- end logic -----------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/intwake.toml

clean:
	rm -rf build
