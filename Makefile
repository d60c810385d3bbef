# wenmere-vco: netlists, benches and sign-off

SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := vco_pair vco_tail vco_bank vco_buffer
BENCHES := coil startup kick tune wake pd push tail_fm model
LEAVES := vco_pair vco_tail vco_bank
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

NETLISTS := $(BLOCKS:%=build/%.spice)
COSIM := build/cosim/wake_seq_cosim.so

.PHONY: all netlist cosim layout extract figures pex typ corners mismatch model wake test clean

all: netlist cosim extract

netlist: $(NETLISTS) build/vco_core.spice build/vco_tail_cut.spice

# the drawn core and its three leaves in one netlist, for LVS and the schematic view
build/vco_core.spice: spice/vco_core.spice $(LEAVES:%=build/%.spice)
	cat $^ > $@

# the tail with its fast-charge loop cut at the detector's gate, for the loop-gain bench
build/vco_tail_cut.spice: build/vco_tail.spice
	sed -e 's/^\.subckt vco_tail \(.*\)$$/.subckt vco_tail_cut \1 filtered_gate detector_gate/' \
	    -e 's/^XMDT detect filtered_gate /XMDT detect detector_gate /' \
	    -e 's/^\.ends$$/.ends vco_tail_cut/' $< > $@
	@test $$(grep -c -e '^\.subckt vco_tail_cut ' -e '^XMDT detect detector_gate ' $@) = 2 || \
	  { echo "error: $@ has no cut at the detector's gate"; rm -f $@; exit 1; }

# xschem wants a ~/.xschem folder, and undo in memory when several start at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# Magic writes no error status, so each GDS is removed first and must reappear
build/layout/%.gds: layout/%.tcl layout/resistor_layers.py
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "error: Magic wrote no $@"; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

build/layout/vco_core.gds: $(LEAVES:%=build/layout/%.gds)

layout: build/layout/vco_core.gds

# Magic's extraction of the core, and the same with each device's fingers merged back into one
# instance and each folded resistor joined: the netlist that every bench simulates and on which
# the band holds (the README, Set-up, make extract). The extraction reads layout/extract.toml,
# because signoff/vco_core.toml names the merged netlist itself.
EXTRACTED := build/extracted/vco_core_merged.spice
$(EXTRACTED): build/layout/vco_core.gds build/vco_core.spice layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice $@

extract: $(EXTRACTED)

# every leaf sheet as a figure, through xschem's SVG export and rsvg-convert
.PHONY: schematics
schematics:
	$(PYTHON) doc/schematics.py

# the drawn core for the docs, from its GDS
figures: build/layout/vco_core.gds
	@mkdir -p doc/figures
	$(PYTHON) layout/plot.py $< doc/figures/vco_core.png

# extracted core at typ in every bench, and the restarts of signoff/vco_restart.toml beside them
pex: netlist cosim extract
	signoff sim signoff/vco_restart.toml pd_pulse --corner typ --samples 0 --out build/restart & restart=$$!; \
	signoff sim signoff/vco.toml $(BENCHES) --corner typ --samples 0 -j $(words $(BENCHES)); status=$$?; \
	wait $$restart && exit $$status

cosim: $(COSIM)

# vlnggen names its library after a .v source, so with .sv sources it is renamed here
$(COSIM): rtl/wake_seq_cosim.sv rtl/wake_seq.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module wake_seq_cosim $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# every bench side by side, one ngspice thread each, so the longest one (pd_pulse) sets the time
typ: netlist cosim extract
	signoff sim signoff/vco_restart.toml pd_pulse --corner typ --samples 0 --out build/restart & restart=$$!; \
	signoff sim signoff/vco.toml $(BENCHES) --corner typ --samples 0 -j $(words $(BENCHES)); status=$$?; \
	wait $$restart && exit $$status

# the model's parameters at typ, then the model against the transistors at every code
model: netlist cosim extract
	signoff sim signoff/vco.toml model --corner typ --samples 0 --out build/model
	@grep '^code' build/model/spec/model/typ/command.log

# the wake-up on the transistors at typ, then the sequencer around the model
wake: netlist cosim extract
	signoff sim signoff/vco.toml wake --corner typ --samples 0 --out build/wake
	bench/seq_run.sh bench

# outside CI: both write their section of doc/corners.rst
corners: netlist cosim
	$(PYTHON) bench/crossings.py crossings

mismatch: netlist cosim
	$(PYTHON) bench/crossings.py mismatch

# the configurations run side by side, each into its own log, printed in turn once all are done
test: netlist cosim extract
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/signoff; pids=(); \
	for config in $(CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  echo "signoff run $$config > $$log"; \
	  signoff run $$config > $$log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	echo "signoff/pending, what is not met yet:"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no rows)"; fi; \
	exit $$status

clean:
	rm -rf build

.PHONY: flow
flow:
	$(PYTHON) flow/seq_flow.py

# sequencer bench and reset test in Icarus
.PHONY: seq
seq:
	bench/seq_run.sh bench
	bench/seq_run.sh reset

# datasheet plots from the last complete sign-off run
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/vco

# A fresh run of every configuration, then the plots and the table of rows. The table marks a
# missed row as not met, so the datasheet is written whatever the verdicts.
.PHONY: datasheet
datasheet: netlist cosim extract
	@mkdir -p build/signoff; pids=(); \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	for pid in $${pids[@]}; do wait $$pid; done; \
	for config in $(CONFIGS); do tail -n 1 build/signoff/$$(basename $$config .toml).log; done
	$(PYTHON) doc/plots.py build/signoff/vco
	$(PYTHON) doc/datasheet.py --run "make datasheet of $$(date +%F)"
