# ---------------------------------------------------------------------------
# Makefile    build, tests and benches of the Kitrac filter
# ---------------------------------------------------------------------------
SHELL   := bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORNER  ?= tt
CONFIG  ?= signoff/kitrac.toml

.PHONY: setup cosim test whole signoff fit clean

# ---------------------------------------------------------------------------
# Set-up on a fresh machine
# ---------------------------------------------------------------------------
setup: $(VENV)/.done cosim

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
# Tests of the measurement code, the search and the logic
# ---------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q

# ---------------------------------------------------------------------------
# Main job: the whole filter calibrating and filtering at one corner
# ---------------------------------------------------------------------------
whole: setup
	signoff sim $(CONFIG) whole --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Capacitor fit at tt; prints the .param lines of kitrac_core
# ---------------------------------------------------------------------------
fit: setup
	$(PYTHON) tools/fit_caps.py

clean:
	rm -rf build
