# ==================================================================================================
# Makefile  Benches, own runs, tests and sign-off of Centaz
# ==================================================================================================

CONFIG  ?= signoff/centaz.toml
CORNER  ?= tt_1v80_27c
SAMPLES ?= 0
VENV    ?= build/venv
PYTHON  ?= $(VENV)/bin/python
JOBS    ?= $(shell nproc)

BENCHES  = decide offset preamp noise startup
OWN_RUNS = operating switches

.PHONY: all $(BENCHES) $(OWN_RUNS) corners test signoff clean

all: decide

# --------------------------------------------------------------------------------------------------
# One bench at one corner
# --------------------------------------------------------------------------------------------------

$(BENCHES) $(OWN_RUNS):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out build/sim/$@

# Own runs at the three corners of the specification
corners:
	signoff sim $(CONFIG) $(OWN_RUNS) --corner tt_1v80_27c,ss_1v70_m40c,ff_1v90_125c -j $(JOBS) --out build/sim/corners

# --------------------------------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------------------------------

# pytest lives in a virtual environment of its own, made on first use
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest

test: $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build spec
