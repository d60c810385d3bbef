# wenmere-vco: netlists, benches and sign-off

SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := vco_pair vco_tail vco_bank vco_buffer
BENCHES := coil startup kick tune wake pd push
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

NETLISTS := $(BLOCKS:%=build/%.spice)
COSIM := build/cosim/wake_seq_cosim.so

.PHONY: all netlist cosim typ corners mismatch test clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder, and undo in memory when several start at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

cosim: $(COSIM)

# vlnggen names its library after a .v source, so with .sv sources it is renamed here
$(COSIM): rtl/wake_seq_cosim.sv rtl/wake_seq.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module wake_seq_cosim $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# every bench side by side, one ngspice thread each, so the wake bench alone sets the time
typ: netlist cosim
	signoff sim signoff/vco.toml $(BENCHES) --corner typ --samples 0 -j $(words $(BENCHES))

# outside CI: both write their section of doc/corners.rst
corners: netlist cosim
	$(PYTHON) bench/crossings.py crossings

mismatch: netlist cosim
	$(PYTHON) bench/crossings.py mismatch

test: netlist cosim
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
