XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists schematics sequencer sim test signoff crossings clean

all: netlists sequencer

# LEAF CELLS
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch | build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# The schematics are typed out by their scripts and committed; this remakes them.
schematics:
	for script in cells/*.py; do $(PYTHON) $$script || exit 1; done

# SEQUENCER GATES
sequencer: build/sequencer/wake_seq.spice

build/sequencer/wake_seq.v: rtl/wake_seq.sv tools/synth.tcl
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/synth.log -c tools/synth.tcl

build/sequencer/wake_seq.spice: build/sequencer/wake_seq.v tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $@

# RUNS
sim: all
	signoff sim signoff/easematch.toml search --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run -j 6 signoff/easematch.toml

# Outside CI: the block benches at the crossings of the ranges, about two and a half hours on two cores.
crossings: all
	$(PYTHON) tools/crossings.py run
	$(PYTHON) tools/crossings.py report

clean:
	rm -rf build
