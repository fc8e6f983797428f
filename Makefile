# ============================================================================
# Makefile  build, benches and tests of tumble-ramp
# ============================================================================

SHELL   := /bin/bash
PYTHON  := .venv/bin/python
CELLS   := bias opamp integrator sample_hold comparator level_up
DRAWN   := opamp integrator
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RANGE   ?= fine
VIN     ?= 0.85
TRIM    ?= 7
CORNER  ?= tt
CELL    ?= opamp

NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/ramp_ctrl/ramp_ctrl_cosim.vvp
GATES    := build/ramp_ctrl/ramp_ctrl.cdl

.PHONY: all venv netlists rtl adc opamp extract test pytest signoff clean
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

$(GATES): build/ramp_ctrl/ramp_ctrl_synth.v flow/write_cdl.tcl
	openroad -no_init -exit flow/write_cdl.tcl > $(@D)/write_cdl.log 2>&1 || { tail -5 $(@D)/write_cdl.log; exit 1; }

# ----------------------------------------------------------------------------
# User commands
# ----------------------------------------------------------------------------
adc: all layout
	@$(PYTHON) -m commands.make_targets adc --range "$(RANGE)" --vin "$(VIN)" --trim "$(TRIM)" --corner "$(CORNER)"

opamp: all layout
	@$(PYTHON) -m commands.make_targets opamp --corner "$(CORNER)"

.PHONY: trim

trim: all layout
	@$(PYTHON) -m commands.make_targets trim --corner "$(CORNER)"

.PHONY: linearity

linearity: all layout
	@$(PYTHON) -m commands.make_targets linearity --range "$(RANGE)" --vin "$(VIN)" --corner "$(CORNER)"

# ----------------------------------------------------------------------------
# Latch-up and wide-metal rules on every drawn cell
# ----------------------------------------------------------------------------
.PHONY: rules

rules: venv layout
	@status=0; for cell in $(DRAWN); do \
	    $(PYTHON) layout/rules.py build/layout/$$cell.gds || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Runs outside CI: device voltages, corner crossings, reset history and
# temperature
# ----------------------------------------------------------------------------
.PHONY: voltages crossings history temperature hold_droop

EXTRA     := commands/review.toml
CROSSINGS := slow_cold,ss_cold_high,ff_hot_low,ss_bcs,ff_wcs,tt_high_low,tt_low_high
COMMA     := ,
CROSSED   := signoff sim $(EXTRA) --samples 0 -j 3

voltages: all layout
	signoff sim $(EXTRA) voltages --corner "$(CORNER)" --samples 0 --out build/signoff/voltages.$(CORNER) -j 1
	$(PYTHON) -m commands.voltages build/signoff/voltages.$(CORNER)/spec/voltages/$(CORNER)

# One crossing a run, so that signoff's row lines speak of that crossing. A
# crossing where a block fails must still reach the table, so each run's exit
# status is left to the gatherer, which fails on a missing log or run.
crossings: all layout
	rm -rf build/crossings
	$(PYTHON) -m commands.crossings stamp build/crossings
	for crossing in $(subst $(COMMA), ,$(CROSSINGS)); do \
	    $(CROSSED) --corner $$crossing startup opamp slope --out build/signoff/crossings.$$crossing > build/crossings/$$crossing.blocks.log 2>&1; \
	    $(CROSSED) --corner $$crossing adc --at vin=0.85 --at coarse=0 --out build/signoff/crossings.$$crossing.fine > build/crossings/$$crossing.fine.log 2>&1; \
	    $(CROSSED) --corner $$crossing adc --at vin=1.6 --at coarse=1 --out build/signoff/crossings.$$crossing.coarse > build/crossings/$$crossing.coarse.log 2>&1; \
	done; true
	$(PYTHON) -m commands.crossings table build/crossings --crossings $(CROSSINGS) --out doc/crossings.rst

# The first conversion after a 1 us pause against a back-to-back one, every
# corner, both ranges. Each corner's log must reach the table, as above.
HISTORY_CORNERS := tt slow slow_cold fast

history: all layout
	rm -rf build/history
	$(PYTHON) -m commands.history stamp build/history
	for corner in $(HISTORY_CORNERS); do \
	    signoff sim $(EXTRA) history --corner $$corner --at vin=0.6,0.65,0.85 --at coarse=0,1 --samples 0 -j 2 \
	        --out build/signoff/history.$$corner > build/history/$$corner.log 2>&1; \
	done; true
	$(PYTHON) -m commands.history table build/history --out doc/reset_history.rst

# An input that falls 0.5 V in the hold, at tt and slow, fine at 1.05 V and
# coarse at 1.55 V (trim code 1 at slow, where 1.55 V reads 255 untrimmed).
# The table sets these runs against the logs of an earlier state of the
# sample switch, which HOLD_BEFORE names (a folder this target wrote then).
hold_droop: all layout
	rm -rf build/hold_droop
	$(PYTHON) -m commands.hold_droop stamp build/hold_droop
	signoff sim $(EXTRA) hold_droop --corner tt --at vin=1.05 --at coarse=0 --samples 0 \
	    --out build/signoff/hold_droop.tt_fine > build/hold_droop/tt_fine.log 2>&1; \
	signoff sim $(EXTRA) hold_droop --corner slow --at vin=1.05 --at coarse=0 --samples 0 \
	    --out build/signoff/hold_droop.slow_fine > build/hold_droop/slow_fine.log 2>&1; \
	signoff sim $(EXTRA) hold_droop --corner tt --at vin=1.55 --at coarse=1 --samples 0 \
	    --out build/signoff/hold_droop.tt_coarse > build/hold_droop/tt_coarse.log 2>&1; \
	signoff sim $(EXTRA) hold_droop --corner slow --at vin=1.55 --at coarse=1 --at trim=1 --samples 0 \
	    --out build/signoff/hold_droop.slow_coarse > build/hold_droop/slow_coarse.log 2>&1; true
	$(PYTHON) -m commands.hold_droop table $(HOLD_BEFORE) build/hold_droop --out doc/hold_droop.rst

# VDDA to OUT in the integrating connection from 3.5 to 300 MHz, fine and
# coarse, with each element's share of the current that enters the ramp
.PHONY: supply_path

supply_path: all layout
	signoff sim $(EXTRA) supply_path --corner "$(CORNER)" --at coarse=0,1 --samples 0 -j 2 \
	    --out build/signoff/supply_path.$(CORNER)
	@for range in 0 1; do echo "shares of the entry current, coarse=$$range, $(CORNER):"; \
	    cat build/signoff/supply_path.$(CORNER)/spec/supply_path/$(CORNER)_coarse_$$range.0/shares.txt || exit 1; done

# The ramp under 1 ns edges at tt, from a supply_edge run on an earlier
# circuit (EDGE_BEFORE, a run folder) and one on this tree, into the
# datasheet's plot. EDGE_LABEL names the earlier run in the legend.
.PHONY: edge_plot

edge_plot: all layout
	signoff sim signoff/adc.toml supply_edge --corner tt --at coarse=0 --samples 0 --out build/signoff/edge_plot
	$(PYTHON) -m commands.edge_plot --run "$(EDGE_LABEL)" "$(EDGE_BEFORE)" \
	    --run "after, commit $$(git rev-parse --short HEAD)" build/signoff/edge_plot/spec/supply_edge/tt_coarse_0.0 \
	    --out doc/datasheet_edge.png

# Fine codes at -20, 27 and 110 C with the trim code found at 27 C held, at tt
# and at ss with wcs passives (review finding R16), into doc/temperature.rst
temperature: all layout
	$(PYTHON) -m commands.temperature run build/temperature --out doc/temperature.rst

# ----------------------------------------------------------------------------
# Drawn cells and their pictures
# ----------------------------------------------------------------------------
.PHONY: layout layout_png

layout: $(DRAWN:%=build/layout/%.gds)

# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names and deletes them, so klayout runs that overlap, as
# the planted faults' builds do, each get a temporary folder of their own.
build/layout/%.gds build/layout/%.png: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	@tmp=$$(mktemp -d) && echo "KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$*.py" && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$*.py; \
	status=$$?; rm -rf $$tmp; exit $$status

layout_png: $(DRAWN:%=build/layout/%.png)
	for cell in $(DRAWN); do cp build/layout/$$cell.png doc/$${cell}_layout.png; done

# DRC, LVS and extraction of one drawn cell (CELL), then its figures at CORNER
FIGURES_opamp      = @$(PYTHON) -m commands.make_targets opamp --corner "$(CORNER)"
FIGURES_integrator = signoff sim signoff/integrator.toml ramp --corner "$(CORNER)" --samples 0

extract: all layout
	@test -n "$(filter $(CELL),$(DRAWN))" || { echo "CELL must be one of: $(DRAWN)"; exit 1; }
	signoff run signoff/$(CELL).toml --only drc,lvs,pex
	$(FIGURES_$(CELL))

# ----------------------------------------------------------------------------
# Datasheet from the last sign-off run
# ----------------------------------------------------------------------------
.PHONY: datasheet

# A fresh clone has neither, so the missing runs are made first. A sign-off
# run that fails still gives a datasheet, which states its verdict.
SIGNOFF_REPORTS := $(CONFIGS:signoff/%.toml=build/signoff/%/report.json)

datasheet: all layout
	@if ! ls $(SIGNOFF_REPORTS) > /dev/null 2>&1; then \
	    echo "make datasheet: build/signoff holds no whole sign-off run, so make signoff runs first"; \
	    $(MAKE) --no-print-directory signoff || true; fi
	@if [ ! -f build/temperature/commit ]; then \
	    echo "make datasheet: build/temperature holds no run, so make temperature runs first"; \
	    $(MAKE) --no-print-directory temperature; fi
	$(PYTHON) doc/datasheet.py

# ----------------------------------------------------------------------------
# Control logic: testbench, reset test and the OpenROAD flow
# ----------------------------------------------------------------------------
.PHONY: logic flow

logic: venv
	$(PYTHON) flow/logic_bench.py --out build/logic --strict

flow: venv
	$(PYTHON) flow/flow.py --out build/flow

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# make test starts every configuration first and runs the Python tests and
# layout/rules.py while they run, so the converter's long runs start at once.
test: all layout
	@$(MAKE) --no-print-directory signoff ALONGSIDE="pytest rules"

pytest: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, each with its own log. The converter's
# configuration starts first with every core: its power run alone takes a
# quarter of an hour and starts only once the runs of the rows before it have
# started, and its planted faults wait for its table, so the power run is the
# path that sets the wall time. The short analog configurations start once
# the converter's last bench has started (its run folder LAST_BENCH exists,
# the converter's run has ended, or 900 checks a second apart have passed),
# as the converter's other runs come to an end. They take a third of the
# cores each (three of 8, one of 2) at a lower priority (nice 10), so that
# the power run keeps its core; their runs may wait meanwhile, so their time
# limits allow for it. The targets in ALONGSIDE run meanwhile. A failed one
# does not stop the others, and the verdicts and every failed item are
# printed last.
LONG_CONFIG := signoff/adc.toml
LAST_BENCH  := build/signoff/adc/spec/supply_edge

signoff: all layout
	@mkdir -p build
	@rm -rf $(LAST_BENCH)
	@signoff run $(LONG_CONFIG) > build/$$(basename $(LONG_CONFIG) .toml).signoff.log 2>&1 & pids=$$!; \
	status=0; for target in $(ALONGSIDE); do $(MAKE) --no-print-directory $$target || status=1; done; \
	for check in $$(seq 900); do [ -d $(LAST_BENCH) ] && break; kill -0 $$pids 2> /dev/null || break; sleep 1; done; \
	for config in $(filter-out $(LONG_CONFIG),$(CONFIGS)); do \
	    nice -n 10 signoff run $$config -j $$(( ($$(nproc) + 2) / 3 )) > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "==== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "==== verdicts, and every failed item"; \
	for config in $(CONFIGS); do log=build/$$(basename $$config .toml).signoff.log; \
	    echo "-- $$config"; grep -E '^(FAIL|ERROR)|^ +(fail|error) |^SIGNOFF' $$log; \
	    grep -qE '^SIGNOFF (PASS|OPEN)' $$log || { echo "last lines of $$log:"; tail -5 $$log; }; done; \
	exit $$status

clean:
	rm -rf build
