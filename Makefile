XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
VENV := build/venv
VENV_PACKAGES := numpy matplotlib pytest

.PHONY: all netlists schematics sequencer layout layout-plot venv sim test signoff undershoot crossings timing \
	wake-period datasheet datasheet-ci flag-setup clean

all: netlists sequencer layout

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

# WORD LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
WORD_SCHEMATIC := build/xschem/tcam_cell8t.spice build/xschem/ml_sense.spice spice/tcam_digit.sp spice/tcam_word.sp

layout: build/layout/tcam_word.gds build/layout/tcam_word.spice build/layout/tcam_word_stack.spice \
	build/layout/tcam_array.gds build/layout/tcam_dummy.spice build/layout/tcam_tie.spice build/layout/tcam_array.spice

# Magic reloads any .mag left in its folder, so every run starts from an empty one.
build/layout/tcam_word.gds: layout/tcam_word.tcl layout/paint.tcl
	rm -rf build/layout/magic && mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/tcam_word.tcl \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^DRC' build/layout/magic/magic.log | grep -v '^DRC style'
	@for cell in tcam_word tcam_word_stack; do \
	  test -f build/layout/magic/$$cell.gds || { echo "Magic wrote no $$cell.gds"; exit 1; }; \
	  cp build/layout/magic/$$cell.gds build/layout/; done

build/layout/tcam_word_stack.gds: build/layout/tcam_word.gds

# The schematic of the word in one file, for LVS.
build/layout/tcam_word.spice: $(WORD_SCHEMATIC)
	mkdir -p build/layout
	{ echo '* tcam_word schematic for LVS, joined from its netlists by make'; \
	  for file in $^; do grep -vi '^\.include' $$file; echo; done; } >$@

build/layout/tcam_word_stack.spice: $(WORD_SCHEMATIC) spice/tcam_word_stack.sp
	mkdir -p build/layout
	{ echo '* tcam_word_stack schematic for LVS, joined from its netlists by make'; \
	  for file in $^; do grep -vi '^\.include' $$file; echo; done; } >$@

# ARRAY LAYOUT
# The array script loads the word's cells from their own run, in a folder of its own.
ARRAY_CELLS := tcam_dummy tcam_tie tcam_array

build/layout/tcam_array.gds: layout/tcam_array.tcl layout/paint.tcl build/layout/tcam_word.gds
	rm -rf build/layout/array && mkdir -p build/layout/array
	cp build/layout/magic/tcam_cell8t.mag build/layout/magic/ml_sense.mag build/layout/magic/tcam_word.mag \
	  build/layout/array/
	cd build/layout/array && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/tcam_array.tcl \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^DRC' build/layout/array/magic.log | grep -v '^DRC style'
	@for cell in $(ARRAY_CELLS); do \
	  test -f build/layout/array/$$cell.gds || { echo "Magic wrote no $$cell.gds"; exit 1; }; \
	  cp build/layout/array/$$cell.gds build/layout/; done

build/layout/tcam_dummy.gds build/layout/tcam_tie.gds: build/layout/tcam_array.gds

build/layout/tcam_dummy.spice: build/xschem/tcam_dummy.spice
build/layout/tcam_tie.spice: build/xschem/tcam_tie.spice
build/layout/tcam_array.spice: $(WORD_SCHEMATIC) build/xschem/tcam_dummy.spice build/xschem/tcam_tie.spice \
	spice/tcam_array.sp
build/layout/tcam_dummy.spice build/layout/tcam_tie.spice build/layout/tcam_array.spice:
	mkdir -p build/layout
	{ echo '* $(basename $(notdir $@)) schematic for LVS, joined from its netlists by make'; \
	  for file in $^; do grep -vi '^\.include' $$file; echo; done; } >$@

# The layout plots are committed; this redraws them from the GDS just built.
layout-plot: build/layout/tcam_word.gds build/layout/tcam_array.gds
	klayout -zz -r layout/plot_word.py -rd gds=$< -rd png=doc/plots/word_layout.png
	klayout -zz -r layout/plot_word.py -rd gds=build/layout/tcam_word_stack.gds -rd width=1200 \
	  -rd png=doc/plots/word_stack_layout.png
	klayout -zz -r layout/plot_word.py -rd gds=build/layout/tcam_array.gds -rd width=600 \
	  -rd png=doc/plots/array_layout.png

# PYTHON ENVIRONMENT
# The tests and the benches' post scripts run in their own environment, made once, so that a machine whose
# python3 lacks pytest or matplotlib needs nothing installed by hand. Its bin goes first on PATH for signoff,
# whose post scripts call python3.
venv: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

# RUNS
sim: all venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/easematch.toml search --corner tt

test: venv sequencer
	$(VENV)/bin/python -m pytest -q tests

signoff: all venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run -j $$(( $$(nproc) < 4 ? $$(nproc) : 4 )) signoff/easematch.toml

# ANALYSIS OUTSIDE CI
# The match line after a one-digit miss with the eight high search lines released together, then one by one.
undershoot: netlists
	signoff sim benches/analysis/undershoot.toml ml_undershoot --corner ff_hot,tt,ss_cold --at stagger=0,1n \
	  --out build/analysis/undershoot

# Outside CI: the flag register's setup time at ss_cold, which with 50 ps bounds the strobe's lead over the latest
# one-digit-miss MISS. A sweep of about 240 short runs, a minute on one core.
flag-setup: netlists
	signoff sim benches/analysis/flag_setup.toml flag_setup --corner ss_cold --out build/analysis/flag_setup

# Outside CI: the block benches at the crossings of the ranges, about two and a half hours on two cores.
# CROSSING_JOBS runs go at a time, one ngspice thread each (make crossings CROSSING_JOBS=6 on a larger machine).
CROSSING_JOBS ?= 2
crossings: all
	$(PYTHON) tools/crossings.py run -j $(CROSSING_JOBS)
	$(PYTHON) tools/crossings.py report

# Outside CI: setup and hold of every input bus and CLK to MATCH by bisection, two corners at a time, gathered
# into doc/timing.json. About 25 minutes a corner on one core.
TIMING_CORNERS ?= ss_cold,ff_hot
TIMING_COMMAND = signoff sim benches/analysis/timing.toml timing --corner $(TIMING_CORNERS) -j 2 --out build/analysis/timing
timing: all
	$(TIMING_COMMAND)
	$(PYTHON) tools/timing_report.py "$(TIMING_COMMAND)" build/analysis/timing

# The wake-up time against the CLK period from the real-number model. Each run is NAME=FOLDER, the name with its
# revision and date: MODEL_RUN gives the model its MODEL_CORNER parameters, SEARCH_RUN the search time and WAKE_RUN
# the transistor wake-up that anchors it (all three build/signoff/easematch after CI).
MODEL_CORNER ?= ss_cold
wake-period: venv
	$(VENV)/bin/python tools/wake_period.py --params "$(MODEL_RUN)" --corner $(MODEL_CORNER) --search "$(SEARCH_RUN)" \
	  --anchor "$(WAKE_RUN)"

# The datasheet's and the README's tables from signoff folders inside the project:
# make datasheet RUNS="build/signoff/easematch build/signoff/word build/signoff/array" RUN_NAME="run of abc1234".
# The area needs the runs of the word and the array. The tables name each run by RUN_NAME and its folder's last
# part, never by its path.
REVISION := $(shell git rev-parse --short HEAD 2>/dev/null)
RUN_NAME ?= run of $(REVISION)
datasheet: venv
	$(VENV)/bin/python tools/datasheet.py $(foreach run,$(RUNS),"$(RUN_NAME), $(notdir $(run))=$(run)")

# After CI, in a minute: the plots, the wake-up table and the tables of the datasheet and README from the CI run's
# report folders. CI_RUN names the run in the tables by its revision and date, those of the checkout and today
# unless given.
CI_DATE ?= $(shell date -u +%Y-%m-%d)
CI_RUN ?= CI run of $(REVISION) on $(CI_DATE)
CI_FOLDER ?= build/signoff/easematch
WORD_FOLDER ?= build/signoff/word
ARRAY_FOLDER ?= build/signoff/array
datasheet-ci: venv
	$(VENV)/bin/python tools/plots.py "search=$(CI_FOLDER)/spec/search/tt:tt, $(CI_RUN)" \
	  "retention=$(CI_FOLDER)/spec/retention/ss_cold_vdd_1.62_sample_1:ss_cold, 1.62 V, sample 1, $(CI_RUN)" \
	  "margin=$(CI_FOLDER)/spec/mlmargin/ss_cold_sample_1:ss_cold, sample 1, $(CI_RUN)" \
	  "wake=$(CI_FOLDER)/spec/wake/tt:tt, $(CI_RUN)"
	$(VENV)/bin/python tools/wake_period.py --params "$(CI_RUN)=$(CI_FOLDER)" --corner ss_cold \
	  --search "$(CI_RUN)=$(CI_FOLDER)" --anchor "$(CI_RUN)=$(CI_FOLDER)"
	$(VENV)/bin/python tools/datasheet.py "$(CI_RUN)=$(CI_FOLDER)" "$(CI_RUN), word=$(WORD_FOLDER)" \
	  "$(CI_RUN), array=$(ARRAY_FOLDER)"

clean:
	rm -rf build
