# spuhold

SHELL := /bin/bash
XSCHEMRC := cells/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all build netlist test check typ cal clean

all: build

# netlists and the compiled calibration logic
build: netlist build/spuhold_cal.vvp spice/cal_logic.spice

build/spuhold_cal.vvp: rtl/spuhold_cal.sv rtl/spuhold_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s spuhold_cal_cosim $^

spice/cal_logic.spice: spice/cal_logic.tcl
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
test: build/spuhold_cal.vvp
	tclsh tests/run.tcl

# the README's test command: tests, then the whole sign-off
check: build test
	signoff run signoff/spuhold.toml

# calibration alone at typical, on transistors
cal: build
	tclsh scripts/macro_run.tcl cal

# whole macro at typical: calibration, then one sample per converter code
typ: build
	tclsh scripts/macro_run.tcl typ
