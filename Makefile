# ---------------------------------------------------------------------------
# Makefile    build, tests and benches of the Kitrac filter
# ---------------------------------------------------------------------------
SHELL   := bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORNER  ?= tt
CONFIG  ?= signoff/kitrac.toml

.PHONY: setup cosim model layout picture test whole signoff antennas fit model-sweep crossings hd3-floor calsweep opsweep flow clean

# ---------------------------------------------------------------------------
# Set-up on a fresh machine
# ---------------------------------------------------------------------------
setup: $(VENV)/.done cosim model

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib
	touch $@

# ---------------------------------------------------------------------------
# Search logic for ngspice's d_cosim (Icarus)
# ---------------------------------------------------------------------------
cosim: build/cosim/kitrac_cal_cosim.vvp

build/cosim/kitrac_cal_cosim.vvp: rtl/kitrac_cal_cosim.sv rtl/kitrac_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Verilog-A model of the filter for ngspice (OSDI)
# ---------------------------------------------------------------------------
model: build/model/kitrac_filter.osdi

build/model/kitrac_filter.osdi: model/kitrac_filter.va
	mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Opamp layout, its Magic extraction and the merged-finger netlist
# ---------------------------------------------------------------------------
layout: build/gds/opamp_core.gds build/pex/opamp_core.spice

$(VENV)/.layout: $(VENV)/.done
	$(PYTHON) -m pip install --quiet gdstk klayout psutil
	touch $@

build/gds/opamp_core.gds: layout/opamp_core.py $(VENV)/.layout
	$(PYTHON) layout/opamp_core.py $@

build/pex/opamp_core.spice: build/gds/opamp_core.gds layout/merge_fingers.py cells/opamp_core.spice
	signoff extract -D merged= --to build/magic signoff/opamp.toml opamp_core
	mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py build/magic/opamp_core.spice $@

picture: build/gds/opamp_core.gds
	$(PYTHON) layout/opamp_core.py --png $< doc/opamp_core.png

# ---------------------------------------------------------------------------
# Tests of the measurement code, the search and the logic
# ---------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q

# ---------------------------------------------------------------------------
# Main job: the whole filter calibrating and filtering at one corner
# ---------------------------------------------------------------------------
whole: setup layout
	signoff sim $(CONFIG) whole --corner $(CORNER)

signoff: setup layout
	signoff run $(CONFIG)

# signoff checks no antennas on a drawn block, so the kit's deck runs on each
antennas: setup layout
	$(PYTHON) -m kitrac.antenna

# ---------------------------------------------------------------------------
# Capacitor fit on the model at tt; prints the .param lines of kitrac_core
# ---------------------------------------------------------------------------
fit: setup layout
	$(PYTHON) tools/fit_caps.py

# ---------------------------------------------------------------------------
# Long records of the model at tt, outside CI: plots and a table in build/
# ---------------------------------------------------------------------------
model-sweep: setup layout
	$(PYTHON) tools/model_sweep.py

# ---------------------------------------------------------------------------
# Shortest bench of each block at the crossings, outside CI
# ---------------------------------------------------------------------------
crossings: setup layout
	signoff sim benches/crossings.toml startup opamp_loop rbank_dc comparator \
	    --corner slow_cold,fast_hot_low,slow_low_rc,fast_high_rc --out build/crossings -j 2

# ---------------------------------------------------------------------------
# Mismatch sweep of the calibration deck, outside CI (about 85 min, 3 cores)
# ---------------------------------------------------------------------------
calsweep: setup layout
	$(PYTHON) tools/calsweep.py --corners tt,slow_cold --samples 30 --jobs 3

# ---------------------------------------------------------------------------
# Mismatch sweep of the opamp's operating point and HD3, outside CI (about 20 min, 2 cores)
# ---------------------------------------------------------------------------
opsweep: setup layout
	$(PYTHON) tools/opsweep.py --corners tt,slow_cold --samples 30 --jobs 2

# ---------------------------------------------------------------------------
# HD3 measurement floor at tt: tighter reltol, then half the swing
# ---------------------------------------------------------------------------
hd3-floor: setup layout
	signoff sim $(CONFIG) hd3 --corner tt --at hd3_reltol=1e-5 --out build/signoff/hd3_reltol
	signoff sim $(CONFIG) hd3 --corner tt --at hd3_swing=0.5 --out build/signoff/hd3_half

# ---------------------------------------------------------------------------
# kitrac_cal through the stock OpenROAD flow, in build/flow
# ---------------------------------------------------------------------------
flow:
	flow/run_flow.sh

clean:
	rm -rf build
