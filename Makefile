XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists schematics sequencer sim test signoff undershoot clean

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
	signoff run -j $$(( $$(nproc) < 6 ? $$(nproc) : 6 )) signoff/easematch.toml

# ANALYSIS OUTSIDE CI
# The match line after a one-digit miss with the eight high search lines released together, then one by one.
undershoot: netlists
	signoff sim benches/analysis/undershoot.toml ml_undershoot --corner ff_hot,tt,ss_cold --at stagger=0,1n \
	  --out build/analysis/undershoot

clean:
	rm -rf build
