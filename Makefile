PYTHON_VERSION ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LOGIC := build/logic/apatrim_cosim.vvp
RTL := rtl/apatrim_logic.sv rtl/apatrim_cosim.sv
CONFIG := signoff/apatrim.toml
LAYOUT := build/layout/dac.gds
EXTRACTED := build/layout/dac.spice

.PHONY: all venv logic logic-bench flow layout extracted layout-png plots tables convert test signoff crossing cut pending clean

all: venv logic layout extracted

$(VENV)/done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

logic: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# the calibration testbench and the reset test in Icarus, as the logic bench runs them
logic-bench:
	benches/logic/run.sh

# the logic through the stock OpenROAD flow into build/flow, timed alone at each corner
flow:
	flow/run.sh

layout: $(LAYOUT)

$(LAYOUT): layout/dac.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/dac.py $@

extracted: $(EXTRACTED)

# the benches simulate magic's extraction with the reference fingers merged as in the
# schematic; an empty merged asks signoff for magic's own
$(EXTRACTED): $(LAYOUT) layout/merge_fingers.py
	rm -f build/extracted/dac.spice
	signoff extract -D merged= signoff/dac.toml dac
	$(PYTHON) layout/merge_fingers.py build/extracted/dac.spice $@

# doc/dac_layout.png is committed; remake it after a change to the layout
layout-png: $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) doc/dac_layout.png

# the datasheet's curves in doc/ are committed; remake them after a sign-off run
plots: venv
	$(PYTHON) doc/plots.py build/signoff/apatrim

tables: venv
	$(PYTHON) sizing/tables.py

convert: all
	signoff sim $(CONFIG) convert --corner tt

# numpy dispatches to the host's widest vector unit, so the tests run with its own choice, without
# AVX-512 and without AVX2 as well; a host without a unit runs the same code twice
NO_AVX512 := X86_V4 AVX512_ICL AVX512_SPR
NO_AVX2 := X86_V3 $(NO_AVX512)

test: all
	$(PYTHON) -m pytest -q tests
	NPY_DISABLE_CPU_FEATURES="$(NO_AVX512)" $(PYTHON) -m pytest -q tests
	NPY_DISABLE_CPU_FEATURES="$(NO_AVX2)" $(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench, nominal, at the crossings of the supply, temperature and passive ranges,
# and convert with two mismatch samples; outside CI, one simulation at a time, a summary line for every
# row and figure; the comparators' figures come from the model's block benches inside model_sndr
CROSSING_CORNERS := ss ff_lowv ss_rclow ff_rchigh
CROSSING_BENCHES := gm1_lin noise stability startup dac_match trim_transfer model_sndr
# the whole circuit where node 2 swings furthest with the least headroom, with two mismatch samples
CROSSING_CONVERT := ff_lowv

crossing: all
	mkdir -p build/crossing
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/crossing.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossing/$$corner/$$bench \
	      > build/crossing/$$corner-$$bench.log 2>&1 || status=1; \
	    grep -E "^(row |$$bench )" build/crossing/$$corner-$$bench.log || { echo "$$bench $$corner: no figures"; status=1; }; \
	  done; \
	done; \
	for corner in $(CROSSING_CONVERT); do \
	  signoff sim signoff/crossing.toml convert --corner $$corner --samples 2 -j 1 --out build/crossing/$$corner/convert \
	    > build/crossing/$$corner-convert.log 2>&1 || status=1; \
	  grep -E "^(row |convert )" build/crossing/$$corner-convert.log || { echo "convert $$corner: no figures"; status=1; }; \
	done; \
	exit $$status

# the reference cut, the unit of CI's cost: the first 100 clocks of the convert bench at tt, sample 1, on
# the netlists, logic and layout of the commit that froze it, taken from git so that no later change moves it;
# run it alone on the host just before the run that it measures
REFERENCE := 14c5f75
CUT := build/cut

cut: venv
	rm -rf $(CUT)
	mkdir -p $(CUT)/tree
	git archive $(REFERENCE) | tar -x -C $(CUT)/tree
	cp benches/reference_cut.sp $(CUT)/tree/benches/
	ln -s $(CURDIR)/$(VENV) $(CUT)/tree/$(VENV)
	$(MAKE) -C $(CUT)/tree logic extracted > $(CUT)/build.log 2>&1
	printf 'include = "signoff/apatrim.toml"\n\n[[bench]]\nname = "reference_cut"\ndeck = "benches/reference_cut.sp"\n' > $(CUT)/tree/cut.toml
	# signoff composes both samples' decks and exits 1, since the cut prints no figure; sample 1 then runs
	# again alone and is the cut
	cd $(CUT)/tree && signoff sim cut.toml reference_cut --corner tt --samples 2 -j 2 --out ../run > ../compose.log 2>&1 || true
	test -s $(CUT)/run/spec/reference_cut/tt_sample_1/run.sp
	cd $(CUT)/run/spec/reference_cut/tt_sample_1 && SPICE_USERINIT_DIR=$(CURDIR)/$(CUT)/run/spice \
	  /usr/bin/time -f "reference cut: %U s user, %S s system, %e s wall" -o $(CURDIR)/$(CUT)/time.txt ngspice -b run.sp > alone.log 2>&1
	cat $(CUT)/time.txt
	grep -E "^(Accepted|Rejected) timepoints" $(CUT)/run/spec/reference_cut/tt_sample_1/alone.log

pending:
	@cat signoff/pending

clean:
	rm -rf build
