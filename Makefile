# ============================================================================
# Makefile  build, benches and tests of tumble-ramp
# ============================================================================

SHELL   := /bin/bash
PYTHON  := .venv/bin/python
CELLS   := bias opamp integrator sample_hold comparator level_up
CONFIG  := signoff/adc.toml

RANGE   ?= fine
VIN     ?= 0.85
CORNER  ?= tt

NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/ramp_ctrl/ramp_ctrl_cosim.vvp
GATES    := build/ramp_ctrl/ramp_ctrl.spice

.PHONY: all venv schematics netlists rtl adc opamp test pytest signoff clean
.DELETE_ON_ERROR:

all: venv netlists rtl

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Schematics: typed out by their generators, then netlisted to SPICE
# ----------------------------------------------------------------------------
GENERATED := bias opamp level_up sample_hold comparator

schematics:
	cd xschem/generate && for cell in $(GENERATED); do python3 $$cell.py ../$$cell.sch; done

# xschem keeps its history under HOME, which may be empty in CI.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch > /dev/null
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Control logic: Icarus image for d_cosim, gate netlist for ngspice
# ----------------------------------------------------------------------------
rtl: $(COSIM) $(GATES)

$(COSIM): rtl/ramp_ctrl.sv rtl/ramp_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/ramp_ctrl/ramp_ctrl_synth.v: rtl/ramp_ctrl.sv flow/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -s flow/synth.ys

$(GATES): build/ramp_ctrl/ramp_ctrl_synth.v flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $@

# ----------------------------------------------------------------------------
# User commands
# ----------------------------------------------------------------------------
adc: all
	@$(PYTHON) -m model.commands adc --range "$(RANGE)" --vin "$(VIN)" --corner "$(CORNER)"

opamp: all
	@$(PYTHON) -m model.commands opamp --corner "$(CORNER)"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
