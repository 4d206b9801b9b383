# spuhold

SHELL := /bin/bash
XSCHEMRC := cells/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
STDCELLS := $(addprefix build/stdcells/sky130_fd_sc_hd__,$(addsuffix .spice,inv_1 buf_1 dlygate4sd3_1 nand2_2 nand2_4 and2_4 o21a_2))

.PHONY: all build netlist reduced test check typ cal corners mc drift badinputs crossings rtl model layout plots clean

all: build

# netlists, the drawn core and bias block, the core's reduced extraction, and the compiled calibration logic
build: netlist build/layout/spuhold_core.gds build/layout/bias/bias.gds build/layout/spuhold_core.reduced.spice \
  build/spuhold_cal.vvp spice/cal_logic.spice build/cal_logic_fixed.spice $(STDCELLS)

# the kit cells of the clock generator and the trim drivers, extracted with their junctions
$(STDCELLS) &: scripts/stdcells.tcl
	tclsh scripts/stdcells.tcl

# draw the core and the bias block, and write the schematic that the core is compared with
build/layout/spuhold_core.gds build/layout/bias/bias.gds &: $(NETLISTS) spice/spuhold_core.spice $(wildcard layout/*.tcl)
	tclsh layout/run.tcl draw

# extract the drawn core and merge its logic couplings to VSS, for the macro's benches
build/layout/spuhold_core.reduced.spice: build/layout/spuhold_core.gds layout/reduce.tcl
	signoff extract signoff/core.toml spuhold_core
	tclsh layout/reduce.tcl build/extracted/spuhold_core.spice $@

# the same after a fresh drawing, whatever the file times say
reduced: netlist
	tclsh layout/run.tcl draw
	signoff extract signoff/core.toml spuhold_core
	tclsh layout/reduce.tcl build/extracted/spuhold_core.spice build/layout/spuhold_core.reduced.spice

build/spuhold_cal.vvp: rtl/spuhold_cal.sv rtl/spuhold_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s spuhold_cal_cosim $^

# the co-simulated logic, and the same pins held at a fixed code for the forced-code runs
spice/cal_logic.spice build/cal_logic_fixed.spice &: spice/cal_logic.tcl
	tclsh $<

# netlist every leaf cell
netlist: $(NETLISTS)

build/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch) | build/.xschem
	HOME=$(CURDIR)/build xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build/.xschem:
	mkdir -p build/.xschem

clean:
	rm -rf build spec

# short tests of the project's own measurement scripts and the walk
test: build/spuhold_cal.vvp build/cal_logic_fixed.spice
	tclsh tests/run.tcl

# the README's test command: tests, then the sign-off of the drawn core and of the whole macro
# The core's sign-off runs beside the macro's, and its log is printed once both have ended.
check: build test
	signoff run signoff/core.toml > build/core_signoff.log 2>&1 & core_pid=$$!; \
	  signoff run signoff/spuhold.toml; macro=$$?; \
	  wait $$core_pid; core=$$?; cat build/core_signoff.log; exit $$(( core || macro ))

# parallel simulations of the targets below, raised with JOBS=N
JOBS ?= 2
export JOBS

# calibration alone at typical, on transistors
cal: build
	MAKE_COMMAND='make $@' tclsh scripts/macro_run.tcl cal cal tt 0

# whole macro at typical: calibration, then one sample per converter code and full-scale steps,
# split into forced-code runs (CODE=N skips the calibration, READY_CYCLES=N sets READY's cycle,
# CHUNKS=N sets the number of runs, TYP_CODES=N shortens the ramp for a trial)
export CODE READY_CYCLES CHUNKS TYP_CODES
typ: build
	MAKE_COMMAND='make $@' tclsh scripts/macro_run.tcl typ typ tt 0

# outside CI: the same at the slow and fast corners (result in doc/runs/corners.txt)
corners: build
	MAKE_COMMAND='make $@' tclsh scripts/macro_run.tcl corners typ ss_cold,ff_hot 0

# outside CI: the macro bench and the fixed-code bench over the fixed-seed mismatch run at typical
# (CORNERS=ss_cold,ff_hot moves the macro bench's runs; results in doc/runs/mc.txt and doc/runs/hold_mc.txt)
mc: build
	MAKE_COMMAND='make $@$(if $(SAMPLES), SAMPLES=$(SAMPLES))$(if $(CORNERS), CORNERS=$(CORNERS))' \
	  tclsh scripts/macro_run.tcl mc macro $(or $(CORNERS),tt) $(or $(SAMPLES),30); \
	  macro=$$?; tclsh scripts/hold_mc.tcl $(or $(SAMPLES),30) && exit $$macro

# outside CI: calibrate at one end of the temperature and supply ranges, hold at the other
# (SAMPLES=0 runs the nominal part alone; result in doc/runs/drift.txt)
drift: build
	tclsh scripts/drift.tcl $(or $(SAMPLES),6)

# outside CI: bad inputs during calibration, then normal operation (CASES="clock_high ..." runs some;
# result in doc/runs/badinputs.txt)
badinputs: build
	tclsh scripts/badinputs.tcl $(CASES)

# outside CI: the blocks' shortest benches at the crossings of the ranges (result in doc/runs/crossings.txt)
crossings: build
	tclsh scripts/crossings.tcl

# calibration logic: the walk bench, the reset test and the bench around the model in Icarus,
# and the OpenROAD flow
rtl: build/spuhold_cal.vvp
	tclsh tests/walk_bench.tcl
	tclsh tests/rtl_bench.tcl
	tclsh flow/run.tcl

# datasheet plots from the signoff sim runs at tt in build/signoff (gnuplot comes from the Debian
# package gnuplot-nox); CORNERS=tt,ss_cold,ff_hot and MACRO_CORNERS=... plot more corners
plots: build/layout/spuhold_core.gds
	tclsh scripts/plots.tcl -corners $(or $(CORNERS),tt) -macro_corners $(or $(MACRO_CORNERS),tt) \
	  $(if $(PLOTS),-only $(PLOTS))

# the model bench at the three corners one after another, then its fits, code and agreement side by side
model: build
	status=0; for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/spuhold.toml model --corner $$corner --out build/signoff/model-$$corner || status=1; \
	done; tclsh scripts/model_table.tcl tt ss_cold ff_hot && exit $$status

# drawn core and bias block: Magic drawing, Magic and KLayout DRC, netgen LVS, extraction, the datasheet
# pictures, and a calibration at typical on the extracted core
layout: build
	tclsh layout/run.tcl

