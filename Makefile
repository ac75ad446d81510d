IVERILOG ?= iverilog
VVP      ?= vvp

# Logic
LOGIC_BUILD  := build/logic
LOGIC_FILES  := rtl/pll_logic.f $(shell sed -n 's/^\([^+].*\)/\1/p' rtl/pll_logic.f)
LOGIC_PARAMS ?=

.PHONY: logic test-logic

logic: $(LOGIC_BUILD)/pll_logic.vvp

# Rebuild on every call so that LOGIC_PARAMS always takes effect
$(LOGIC_BUILD)/pll_logic.vvp: $(LOGIC_FILES) FORCE
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s pll_logic $(LOGIC_PARAMS) -o $@ -c rtl/pll_logic.f

test-logic: $(LOGIC_FILES) tests/logic/tb_accumulator.sv
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_accumulator -o $(LOGIC_BUILD)/tb_accumulator.vvp \
		-c rtl/pll_logic.f tests/logic/tb_accumulator.sv
	$(VVP) -n $(LOGIC_BUILD)/tb_accumulator.vvp | tee $(LOGIC_BUILD)/tb_accumulator.log
	grep -q ' 0 failed' $(LOGIC_BUILD)/tb_accumulator.log

.PHONY: FORCE
FORCE:

# Behavioural loop
PDK_ROOT   ?= /opt/pdk
LOOP_BUILD := build/loop
MODELS     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: loop-setup loop-behavioural

loop-setup: logic
	mkdir -p $(LOOP_BUILD)
	cp $(LOGIC_BUILD)/pll_logic.vvp $(LOOP_BUILD)/
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' \
		'osdi $(OSDI)/mosvar.osdi' 'osdi $(OSDI)/psp103.osdi' \
		'osdi $(OSDI)/psp103_nqs.osdi' 'osdi $(OSDI)/r3_cmc.osdi' > $(LOOP_BUILD)/.spiceinit
	printf '%s\n' '* typ' \
		'.lib $(MODELS)/cornerMOSlv.lib mos_tt' '.lib $(MODELS)/cornerRES.lib res_typ' \
		'.lib $(MODELS)/cornerCAP.lib cap_typ' '.option seed=1' '.temp 25' \
		'.param vdd=1.2' > $(LOOP_BUILD)/corner.spice

loop-behavioural: loop-setup
	cd $(LOOP_BUILD) && ngspice -b $(CURDIR)/bench/behavioural/loop.sp | tee loop.log
	python3 bench/behavioural/phase_error.py $(LOOP_BUILD)/loop_edges.txt

# Build, tests and the typical lock run
PYTHON  ?= python3
SIGNOFF ?= signoff
LOCK_RUN := build/signoff/pll.sim.loop/spec/loop/typ

.PHONY: build test lock

build: logic

test: test-logic
	$(PYTHON) -m pytest -q tests

lock: logic
	$(SIGNOFF) sim signoff/pll.toml loop --corner typ
	$(PYTHON) -m qpll.plot_lock $(LOCK_RUN)/lock.csv doc/plots/lock_typ.png
