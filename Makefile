IVERILOG ?= iverilog
VVP      ?= vvp

# Logic
LOGIC_BUILD   := build/logic
CORE_FILES    := rtl/pll_core.f $(shell sed -n 's/^\([^+].*\)/\1/p' rtl/pll_core.f)
CORE_BENCHES  := regs div_clock offset_servo lock_detect band_search dtc_lms pll_core

.PHONY: logic test-logic test-accumulator test-core $(CORE_BENCHES:%=test-%)

logic: $(LOGIC_BUILD)/pll_core.vvp

# Rebuild on every call, as the transistor benches do in their run folders
$(LOGIC_BUILD)/pll_core.vvp: $(CORE_FILES) FORCE
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s pll_core -o $@ -c rtl/pll_core.f

test-logic: test-accumulator test-core

test-accumulator: $(CORE_FILES) tests/logic/tb_accumulator.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_accumulator -o $(LOGIC_BUILD)/tb_accumulator.vvp \
		-c rtl/pll_core.f tests/logic/tb_accumulator.sv
	$(VVP) -n $(LOGIC_BUILD)/tb_accumulator.vvp | tee $(LOGIC_BUILD)/tb_accumulator.log
	grep -q ' 0 failed' $(LOGIC_BUILD)/tb_accumulator.log

# Testbenches of pll_core and its modules
# A bench passes only if every failed check is a listed miss of tests/logic/misses.txt and its
# count line agrees, so a crash or a missing line fails too.
test-core: $(CORE_BENCHES:%=test-%)

$(CORE_BENCHES:%=test-%): test-%: $(CORE_FILES) tests/logic/tb_%.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_$* -o $(LOGIC_BUILD)/tb_$*.vvp -c rtl/pll_core.f tests/logic/tb_$*.sv
	$(VVP) -n $(LOGIC_BUILD)/tb_$*.vvp | tee $(LOGIC_BUILD)/tb_$*.log
	$(PYTHON) tests/logic/misses.py $* $(LOGIC_BUILD)/tb_$*.log

.PHONY: FORCE
FORCE:

# Build, tests and the typical lock run
PYTHON  ?= python3
SIGNOFF ?= signoff
LOCK_RUN := build/signoff/pll.sim.loop/spec/loop/typ

.PHONY: build test lock python-packages iq

build: logic

# Install the Python packages that the tests and benches import
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

test: python-packages test-logic
	$(PYTHON) -m pytest -q tests

lock: python-packages logic
	$(SIGNOFF) sim signoff/pll.toml loop --corner typ
	$(PYTHON) -m qpll.plot_lock $(LOCK_RUN)/lock.csv doc/plots/lock_typ.png

# I/Q of the oscillator over 8 mismatch samples at every corner, as the sign-off run has it
iq: python-packages
	for corner in typ slow fast; do \
		$(SIGNOFF) sim signoff/pll.toml vco_iq --corner $$corner --samples 8 \
			--out build/signoff/pll.vco_iq.$$corner || exit 1; \
	done

# Block testbench at one corner: make block BENCH=pfd_tb CORNER=slow
BENCH  ?= pfd_tb
CORNER ?= typ

.PHONY: block
block:
	$(PYTHON) -m qpll.blockbench $(BENCH) $(CORNER)

# Converter, detector and sampler figures of the logic bench from a sign-off run's records
# make block-figures RECORDS=build/signoff/pll/spec RECORDS_RUN="sign-off run of 85cc331"
RECORDS     ?= build/signoff/pll/spec
RECORDS_RUN ?=

.PHONY: block-figures
block-figures: python-packages
	$(PYTHON) -m qpll.cosim.records $(RECORDS) "$(RECORDS_RUN)"

# Shortest bench of each block once at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: python-packages
	$(PYTHON) -m qpll.crossings
