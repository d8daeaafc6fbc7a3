# blerf8 build and test

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt
RUNS := build/runs

.PHONY: all build macro test unit sequencer-test sequencer-rtl sequencer-gate signoff leakage blocks crossings check-generated clean layout

all: build

# Build generated netlists and benches
GENERATED_BENCHES = benches/macro.sp benches/address.sp benches/wake.sp benches/sleep.sp benches/power.sp benches/setup.sp

build: build/blerf8_sequencer.spice cells/blerf8.spice $(GENERATED_BENCHES) benches/retention.sp build/layout/blerf8_column.gds

build/sequencer/blerf8_sequencer.v: rtl/blerf8_sequencer.sv scripts/synth_sequencer.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

build/blerf8_sequencer.spice: build/sequencer/blerf8_sequencer.v scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py

cells/blerf8.spice: scripts/make_top.py
	$(PYTHON) scripts/make_top.py

$(GENERATED_BENCHES) &: scripts/make_benches.py build/blerf8_sequencer.spice
	$(PYTHON) scripts/make_benches.py

benches/retention.sp: scripts/make_retention.py
	$(PYTHON) scripts/make_retention.py

# Run the whole-macro bench at one corner
macro: build
	$(PYTHON) scripts/run_deck.py benches/macro.sp $(CORNER) --dir $(RUNS)/macro-$(CORNER) --minutes 60

# Run everything that CI runs
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Run the sequencer's self-checking bench on the RTL and on the synthesised netlist
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_MODELS = $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

build/sequencer/rtl.vvp: tests/sequencer_tb.sv rtl/blerf8_sequencer.sv
	iverilog -g2012 -o $@ tests/sequencer_tb.sv rtl/blerf8_sequencer.sv $(SEQUENCER_MODELS) 2>build/sequencer/rtl.iverilog.log

build/sequencer/gate.vvp: tests/sequencer_tb.sv build/sequencer/blerf8_sequencer.v
	iverilog -g2012 -DGATE -o $@ tests/sequencer_tb.sv build/sequencer/blerf8_sequencer.v $(SEQUENCER_MODELS) 2>build/sequencer/gate.iverilog.log

sequencer-rtl: build/sequencer/rtl.vvp
	vvp -n build/sequencer/rtl.vvp

sequencer-gate: build/sequencer/gate.vvp
	vvp -n build/sequencer/gate.vvp

sequencer-test: sequencer-rtl sequencer-gate

# Sign off every configuration, the drawn slice first since it is short
SIGNOFF_CONFIGS = signoff/blerf8_column.toml signoff/blerf8.toml
SIGNOFF_CORES ?= $(shell nproc)

# Log each run's wall and CPU time, ngspice's included, since the README records them
signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff: $$config"; \
	  /usr/bin/time -f "signoff: $$config took %e s of wall time and %U s user plus %S s system CPU time" \
	    signoff run -j $(SIGNOFF_CORES) $$config || status=1; \
	done; exit $$status

# Measure device leakage and drive at the corners that size the design
leakage:
	$(PYTHON) scripts/run_deck.py benches/cell_leakage.sp ff --dir $(RUNS)/cell-leakage-ff
	$(PYTHON) scripts/run_deck.py benches/device_leakage.sp ff --dir $(RUNS)/leakage-ff
	$(PYTHON) scripts/run_deck.py benches/device_leakage.sp ss --temp -40 --dir $(RUNS)/leakage-ss-cold
	$(PYTHON) scripts/run_deck.py benches/device_leakage.sp ss --temp 125 --dir $(RUNS)/leakage-ss-hot
	$(PYTHON) scripts/run_deck.py benches/device_leakage.sp tt --dir $(RUNS)/leakage-tt

# Run each block's own bench
blocks: build
	for deck in benches/blocks/*.sp; do \
	  $(PYTHON) scripts/run_deck.py $$deck $(CORNER) --dir $(RUNS)/$$(basename $$deck .sp)-$(CORNER) || exit 1; \
	done

# Run each block's bench at the crossings of the specification's ranges
# Each run writes figures.txt with its exit status last, so one failure does not stop the rest.
# Use make -j2 to run two at once.
CROSSINGS := build/crossings
CROSSING_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp))) read write
CROSSING_NAMES := ff-low-hot ff-cold ss-hot ff-wire-worst ss-wire-best
crossing_deck = $(if $(filter read write,$(1)),benches/$(1).sp,benches/blocks/$(1).sp)

# Pick the worse temperature of each bench at the wire crossings, as found by running both
# At ff, 1.32 V the holds and races are worst cold and the delays and leakage hot.
# At ss, 1.08 V the logic paths are slowest hot, the delay line and the read stack cold.
COLD_AT_FF := latch clock sequencer
HOT_AT_SS := header latch decoder wordline_driver read_latch
crossing_ff-low-hot = ff --vdd 1.08 --temp 125
crossing_ff-cold = ff --vdd 1.32 --temp -40
crossing_ss-hot = ss --vdd 1.08 --temp 125
crossing_ff-wire-worst = ff --vdd 1.32 --cap wcs --res wcs --temp $(if $(filter $(1),$(COLD_AT_FF)),-40,125)
crossing_ss-wire-best = ss --vdd 1.08 --cap bcs --res bcs --temp $(if $(filter $(1),$(HOT_AT_SS)),125,-40)
CROSSING_RUNS := $(foreach name,$(CROSSING_NAMES),$(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS)/$(name)/$(bench)/figures.txt))

.SECONDEXPANSION:
$(CROSSINGS)/%/figures.txt: $$(call crossing_deck,$$(notdir $$*)) $(filter-out cells/blerf8.spice,$(wildcard cells/*.spice)) \
    scripts/run_deck.py build/blerf8_sequencer.spice
	@mkdir -p $(@D)
	@echo "crossings: $(notdir $(@D)) at $(notdir $(*D))"
	@$(PYTHON) scripts/run_deck.py $(call crossing_deck,$(notdir $(@D))) \
	  $(call crossing_$(notdir $(*D)),$(notdir $(@D))) --dir $(@D) >$@.part 2>&1; \
	echo "exit = $$?" >>$@.part; mv $@.part $@

# Judge every run: a clean exit, no errors counted and no pass flag at 0
crossings: $(CROSSING_RUNS)
	@failed=0; for run in $(CROSSING_RUNS); do \
	  if grep -q '^exit = 0$$' $$run && ! grep -Eq '_errors = [1-9]|_pass = 0' $$run; then verdict=pass; \
	  else verdict=FAIL; failed=1; fi; \
	  echo "crossings: $$verdict $$(dirname $$run)"; \
	done; exit $$failed

# Compare the committed generated files with fresh ones
check-generated:
	$(PYTHON) scripts/make_top.py && $(PYTHON) scripts/make_benches.py && $(PYTHON) scripts/make_retention.py
	git diff --exit-code -- cells/blerf8.spice $(GENERATED_BENCHES) benches/retention.sp

clean:
	rm -rf build

# Draw the column slice in Magic
layout: build/layout/blerf8_column.gds
build/layout/blerf8_column.gds: layout/blerf8_column.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/blerf8_column.tcl </dev/null
	test -f $@
