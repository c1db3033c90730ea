# ==================================================================================================
# Makefile  Benches, own runs, tests and sign-off of Centaz
# ==================================================================================================

CONFIG  ?= signoff/centaz.toml
CORNER  ?= tt_1v80_27c
SAMPLES ?= 0
VENV    ?= build/venv
PYTHON  ?= $(VENV)/bin/python
JOBS    ?= $(shell nproc)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

BENCHES   = decide offset preamp latch noise startup model
OWN_RUNS  = operating switches
CROSSINGS = ff_1v70_125c_rchi,ss_1v70_m40c_rclo,ss_1v70_125c,sf_1v70_m40c,fs_1v70_125c

.PHONY: all rtl $(BENCHES) $(OWN_RUNS) cosim cosim_chop corners budget crossings startup-samples datasheet-runs chop-curve offset-population isolation-paths chop-drop latch-sensitivity layout strap-caps plots test signoff clean

all: decide

# --------------------------------------------------------------------------------------------------
# One bench at one corner
# --------------------------------------------------------------------------------------------------

$(BENCHES) switches:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out build/sim/$@

cosim: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) --out build/sim/$@

cosim_chop: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 3 -j $(JOBS) --out build/sim/$@

# Own runs at the three corners of the specification. The operating run reads device
# parameters by instance name, which only the schematic keeps.
corners:
	signoff sim $(CONFIG) switches --corner tt_1v80_27c,ss_1v70_m40c,ff_1v90_125c -j $(JOBS) --out build/sim/corners
	signoff sim $(CONFIG) operating --schematic --corner tt_1v80_27c,ss_1v70_m40c,ff_1v90_125c -j $(JOBS) --out build/sim/corners_operating

operating:
	signoff sim $(CONFIG) $@ --schematic --corner $(CORNER) -j $(JOBS) --out build/sim/$@

# Offset budget in the offset run's own samples, 30 at the typical and slow corners
budget:
	signoff sim $(CONFIG) offset --corner tt_1v80_27c,ss_1v70_m40c --samples 30 -j $(JOBS) --out build/sim/budget
	python3 benches/budget.py build/sim/budget tt_1v80_27c ss_1v70_m40c

# Every block once at the crossings of the ranges, decisions and offset with 10 samples, the
# history, chop and power-up benches on nominal devices, and the second storage's pole and vrefl
crossings:
	signoff sim crossings/centaz_crossings.toml switches preamp latch startup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/sim/crossings_blocks
	signoff sim crossings/centaz_crossings.toml operating --schematic --corner $(CROSSINGS) -j $(JOBS) --out build/sim/crossings_operating
	signoff sim crossings/centaz_crossings.toml decide offset --corner $(CROSSINGS) --samples 10 -j $(JOBS) --out build/sim/crossings_channel
	signoff sim crossings/centaz_crossings.toml history chop powerup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/sim/crossings_history
	signoff sim $(RUNS) gain bias --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/sim/crossings_storage

# Start-up with mismatch at the three corners
startup-samples:
	signoff sim $(CONFIG) startup --corner tt_1v80_27c,ss_1v70_m40c,ff_1v90_125c --samples 5 -j $(JOBS) --out build/sim/startup_samples

# Runs behind the datasheet's tables and curves, at the three corners
CORNERS = tt_1v80_27c,ss_1v70_m40c,ff_1v90_125c

datasheet-runs:
	signoff sim $(CONFIG) decide latch model --corner $(CORNERS) -j $(JOBS) --out build/sim/datasheet
	signoff sim $(CONFIG) noise --corner $(CORNERS) --at temp=125 -j $(JOBS) --out build/sim/datasheet_noise
	signoff sim $(CONFIG) offset --corner $(CORNERS) --samples 30 -j $(JOBS) --out build/sim/datasheet_offset
	signoff sim $(CONFIG) preamp --corner tt_1v80_27c --samples 30 -j $(JOBS) --out build/sim/datasheet_preamp
	signoff sim $(CONFIG) history chop switches --corner $(CORNERS) -j $(JOBS) --out build/sim/datasheet_chop

# Test-mode offset reading on the model against an injected residual, unchopped and chopped, with
# the parameters of a model bench run at tt_1v80_27c (make model)
CHOP_RUN ?= build/sim/model/spec/model/tt_1v80_27c

chop-curve: $(VENV)/bin/python
	python3 benches/chop_curve.py $(CHOP_RUN) build/sim/chop_curve
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/curves.py build/sim doc/plots chop_curve

# Residual offset over 100 samples at the slow corner, where CI's 30 leave the 3 sigma uncertain
offset-population:
	signoff sim $(CONFIG) offset --corner ss_1v70_m40c --samples 100 -j $(JOBS) --out build/sim/offset_population
	python3 benches/offset_population.py build/sim/offset_population --corner ss_1v70_m40c --samples 100

# Own runs of the chop review, from a configuration outside signoff/ so that CI never runs them.
# The isolation run reads device currents by instance name, which only the schematic keeps, and
# the switches bench gives the extracted sampler's total beside it.
RUNS = crossings/centaz_runs.toml

isolation-paths:
	signoff sim $(RUNS) isolation_paths --schematic --corner fs_1v70_125c -j 1 --out build/sim/isolation_paths
	signoff sim $(RUNS) switches --corner fs_1v70_125c -j 1 --out build/sim/isolation_extracted

chop-drop:
	signoff sim $(RUNS) chop_drop --corner ss_1v70_m40c,ff_1v90_125c -j $(JOBS) --out build/sim/chop_drop

# The latch's trip shift for 1 mV on each device group's threshold, at the three corners and the
# crossing of its 30-sample runs. Devices are altered by instance name, which only the schematic keeps.
latch-sensitivity:
	signoff sim $(RUNS) latch_sensitivity --schematic --corner tt_1v80_27c,ss_1v70_m40c,ff_1v90_125c,fs_1v70_125c -j $(JOBS) --out build/sim/latch_sensitivity

# --------------------------------------------------------------------------------------------------
# Test-mode logic for the cosim benches
# --------------------------------------------------------------------------------------------------

COSIM_VVP      = build/rtl/centaz_testmode_cosim.vvp
COSIM_CHOP_VVP = build/rtl/centaz_testmode_cosim_chop.vvp

rtl: $(COSIM_VVP) $(COSIM_CHOP_VVP)

$(COSIM_VVP): benches/cosim/centaz_testmode_cosim.sv rtl/centaz_testmode.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(COSIM_CHOP_VVP): benches/cosim/centaz_testmode_cosim_chop.sv rtl/centaz_testmode.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# --------------------------------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------------------------------

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Leaf cells and the assembled channel, then the channel's LEF abstract by Magic
layout:
	$(LAYOUT_PYTHON) layout/centaz_core.py build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef.log 2>&1 || (cat build/lef.log; exit 1)
	test -s build/lef/centaz_channel.lef

# Capacitance that the assembly's straps add to its cells, as the lines typed at the end of
# spice/centaz_channel.spice
strap-caps: layout
	signoff run signoff/centaz_core.toml --only pex
	signoff run signoff/centaz_channel.toml --only pex
	$(LAYOUT_PYTHON) layout/strap_caps.py build/signoff/centaz_channel/netlists/centaz_channel.spice \
		build/signoff/centaz_core/netlists "make strap-caps"

# Curves of the datasheet from the runs above, with matplotlib in the project's own environment
plots: layout $(VENV)/bin/python
	$(LAYOUT_PYTHON) layout/plot.py build/gds doc/plots
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/curves.py build/sim doc/plots

# --------------------------------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------------------------------

# pytest lives in a virtual environment of its own, made on first use
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest

test: $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build spec
