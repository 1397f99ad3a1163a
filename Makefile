XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# search pairs of one calibration
TRIM_REPEATS ?= 4

COSIM_SOURCES := tb/bonsam_cosim.sv tb/bonsam_sequencer.sv rtl/bonsam_trim.sv
COSIM := $(addprefix build/cosim/,line.vvp pedestal.vvp readback.vvp power.vvp)

.PHONY: all netlist cosim line test clean

all: netlist cosim line

netlist: $(NETLISTS)

cosim: $(COSIM)

# xschem exits early without a user folder, and parallel runs need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

build/cosim/line.vvp: MODE = 0
build/cosim/pedestal.vvp: MODE = 1
build/cosim/readback.vvp: MODE = 2
build/cosim/power.vvp: MODE = 3
build/cosim/%.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s bonsam_cosim -P bonsam_cosim.MODE=$(MODE) -P bonsam_cosim.REPEATS=$(TRIM_REPEATS) $(COSIM_SOURCES)

line: netlist cosim
	signoff sim signoff/bonsam.toml line --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and any FAIL or ERROR fails the target
test: netlist cosim
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
