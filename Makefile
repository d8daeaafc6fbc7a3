# blerf8 build and test

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt
RUNS := build/runs

.PHONY: all build macro test unit sequencer-test sequencer-rtl sequencer-gate signoff leakage blocks check-generated clean

all: build

# Build generated netlists and benches
build: build/blerf8_sequencer.spice cells/blerf8.spice benches/macro.sp benches/address.sp benches/wake.sp benches/sleep.sp benches/power.sp

build/sequencer/blerf8_sequencer.v: rtl/blerf8_sequencer.sv scripts/synth_sequencer.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

build/blerf8_sequencer.spice: build/sequencer/blerf8_sequencer.v scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py

cells/blerf8.spice: scripts/make_top.py
	$(PYTHON) scripts/make_top.py

benches/macro.sp benches/address.sp benches/wake.sp benches/sleep.sp benches/power.sp: scripts/make_benches.py build/blerf8_sequencer.spice
	$(PYTHON) scripts/make_benches.py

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

signoff: build
	signoff run signoff/blerf8.toml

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

# Compare the committed generated files with fresh ones
check-generated:
	$(PYTHON) scripts/make_top.py && $(PYTHON) scripts/make_benches.py
	git diff --exit-code -- cells/blerf8.spice benches/macro.sp benches/address.sp benches/wake.sp benches/sleep.sp benches/power.sp

clean:
	rm -rf build
