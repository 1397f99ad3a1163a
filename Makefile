XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# search pairs of one calibration in the line testbenches; the decks' repeats must match
TRIM_REPEATS ?= 1

SCHEDULES := $(addprefix build/cosim/,line.vec pedestal.vec readback.vec power.vec)
TRIM_MODEL := build/cosim/trim.so

.PHONY: all netlist symbols cosim line layout flow crossed cell-sizes datasheet model-records test clean

all: netlist cosim layout line

netlist: $(NETLISTS)

cosim: $(SCHEDULES) $(TRIM_MODEL)

# committed, so that the leaves can be placed in a user's schematic
SYMBOLS := $(LEAVES:%=xschem/%.sym)

symbols: $(SYMBOLS)

# make_symbol saves the schematic again, so it runs on a copy
xschem/%.sym: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/symbols
	rm -f build/symbols/$*.sym
	cp $< build/symbols/
	cd build/symbols && xschem -n -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; xschem exit closewindow' $*.sch
	sed 's/^template=\(.*\)$$/template=\1\ngenerated="by make symbols from $*.sch"/' build/symbols/$*.sym > $@
	@test -s $@

# xschem exits early without a user folder, and parallel runs need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

build/cosim/line.vec: MODE = 0
build/cosim/pedestal.vec: MODE = 1
build/cosim/readback.vec: MODE = 2
build/cosim/power.vec: MODE = 3
build/cosim/%.vec: tb/bonsam_sequencer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o build/cosim/$*.vvp -s bonsam_sequencer -P bonsam_sequencer.MODE=$(MODE) -P bonsam_sequencer.REPEATS=$(TRIM_REPEATS) -P 'bonsam_sequencer.FILE="$@"' $<
	vvp -n build/cosim/$*.vvp
	@test -s $@

# vlnggen names its library after the first .v source, so it is renamed here
$(TRIM_MODEL): tb/bonsam_trim_cosim.sv rtl/bonsam_trim.sv
	@mkdir -p build/cosim/verilator
	rm -rf build/cosim/verilator/* build/cosim/verilator/.so
	cd build/cosim/verilator && ngspice vlnggen -- -GREPEATS=$(TRIM_REPEATS) --top-module bonsam_trim_cosim $(addprefix $(CURDIR)/,$^)
	mv build/cosim/verilator/.so $@

# The folder is remade whole, because Magic writes a cell file for every
# generated device beside the top cell. bonsam_core.spice is the core's own
# extracted netlist with merged parallel fingers.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/bonsam_core.mag build/layout/bonsam_core.gds build/layout/bonsam_core.spice

layout: $(LAYOUT)

$(LAYOUT) &: layout/bonsam_core.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@for file in $(LAYOUT); do test -s $$file || exit 1; done
	@grep -q '^\.ends' build/layout/bonsam_core.spice

line: netlist cosim layout
	signoff sim signoff/bonsam.toml line --corner tt

# the trim logic through the stock OpenROAD flow, in build/flow; signoff runs it as bench flow
flow:
	python3 flow/run.py

# block testbenches at corners that cross the specification's ranges beyond
# the locked four; outside CI, results are kept in doc/crossed_corners.rst
CROSSED := ss_cold_high,ff_hot_low,ss_hot_lowrc,ff_cold_highrc,sf_cold,fs_hot
CROSSED_BENCHES := write_ac write_stb write_dc range_settle read_stb trim_dac comparator startup

crossed: netlist cosim layout
	signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 --out build/signoff/crossed

# switch sizings of the storage cell at one corner, in build/cellsizes;
# outside CI, results are kept in doc/cell_switches.rst
CELL_CORNER ?= ss_cold

cell-sizes: netlist
	python3 benches/cell_sizes.py --corner $(CELL_CORNER)

# the datasheet and its plots from the sign-off records in build/, after make test
RUN ?= sign-off run in build/

datasheet:
	python3 doc/datasheet.py "$(RUN)" build
	python3 doc/plot_readback.py build/signoff/bonsam/spec/line/tt doc/line_readback.png
	$(PYTHON_EXE) doc/plot_layout.py build/layout/bonsam_core.gds doc/core_layout.png

# records too long for CI, from the model, noise and trim_dac benches of a sign-off run in build/
model-records:
	python3 doc/model_records.py "$(RUN)" build/signoff/bonsam/spec doc/model_records.rst

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Sign-off runs on half the processors, and on two at least. A pedestal run
# took about 40 % more CPU time beside seven others than beside two, but the
# whole CI run gained only 3 % from it (224 against 217 CPU minutes).
JOBS ?= $(shell jobs=$$(( $$(nproc) / 2 )); [ $$jobs -ge 2 ] || jobs=2; echo $$jobs)

# every configuration runs, and any FAIL or ERROR fails the target
test: netlist cosim layout
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

clean:
	rm -rf build
