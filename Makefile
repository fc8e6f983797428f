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

.PHONY: all venv netlists rtl adc opamp test pytest signoff clean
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
# Schematics netlisted to SPICE
# ----------------------------------------------------------------------------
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
# Latch-up and wide-metal rules on the drawn amplifier
# ----------------------------------------------------------------------------
.PHONY: rules

rules: venv
	@test -f build/layout/opamp.gds || { echo "rules: build/layout/opamp.gds is missing, the amplifier is not drawn yet" >&2; exit 1; }
	$(PYTHON) layout/rules.py build/layout/opamp.gds

# ----------------------------------------------------------------------------
# Runs outside CI: device voltages and corner crossings
# ----------------------------------------------------------------------------
.PHONY: voltages crossings

EXTRA     := benches/crossings.toml
CROSSINGS := slow_cold,ss_cold_high,ff_hot_low,ss_bcs,ff_wcs,tt_high_low,tt_low_high
CROSSED   := signoff sim $(EXTRA) --corner $(CROSSINGS) --samples 0 -j 3

voltages: all
	signoff sim $(EXTRA) voltages --corner "$(CORNER)" --samples 0 --out build/signoff/voltages.$(CORNER) -j 1
	$(PYTHON) -m model.voltages build/signoff/voltages.$(CORNER)/spec/voltages/$(CORNER)

# A crossing where a block fails must still reach the table, so each run's
# exit status is left to the gatherer, which fails on any missing figure.
crossings: all
	rm -rf build/crossings
	$(PYTHON) -m model.crossings stamp build/crossings
	-$(CROSSED) startup opamp slope --out build/signoff/crossings.blocks > build/crossings/blocks.log 2>&1
	-$(CROSSED) adc --at vin=0.85 --at coarse=0 --out build/signoff/crossings.fine > build/crossings/fine.log 2>&1
	-$(CROSSED) adc --at vin=1.6 --at coarse=1 --out build/signoff/crossings.coarse > build/crossings/coarse.log 2>&1
	$(PYTHON) -m model.crossings table build/crossings --crossings $(CROSSINGS) --out doc/crossings.rst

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
