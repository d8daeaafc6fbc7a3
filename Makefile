# blerf8 build and test

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt
RUNS := build/runs

.PHONY: all build macro test unit sequencer-test sequencer-rtl sequencer-gate signoff leakage blocks crossings check-generated clean layout model-corners sleep-temperature sleep-split plots pin-capacitance

all: build

# Build generated netlists and benches
GENERATED_BENCHES = benches/macro.sp benches/address.sp benches/wake.sp benches/wake_unpowered.sp benches/sleep.sp benches/power.sp benches/setup.sp

build: build/blerf8_sequencer.spice cells/blerf8.spice $(GENERATED_BENCHES) benches/retention.sp build/layout/blerf8_column.gds

# Simulate the routed sequencer, with the clamp buffers and any repair the flow adds
ROUTED_SEQUENCER = build/flow/results/ihp-sg13g2/blerf8_sequencer/base/6_final.v

$(ROUTED_SEQUENCER): rtl/blerf8_sequencer.sv scripts/flow_sequencer.sh $(wildcard flow/*)
	scripts/flow_sequencer.sh build/flow

build/blerf8_sequencer.spice: $(ROUTED_SEQUENCER) scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py --verilog $(ROUTED_SEQUENCER)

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

unit: model-test
	$(PYTHON) -m pytest -q tests

# Run the sequencer's self-checking bench on the RTL and on the synthesised netlist
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_MODELS = $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

build/sequencer/rtl.vvp: tests/sequencer_tb.sv rtl/blerf8_sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -o $@ tests/sequencer_tb.sv rtl/blerf8_sequencer.sv $(SEQUENCER_MODELS) 2>build/sequencer/rtl.iverilog.log

build/sequencer/gate.vvp: tests/sequencer_tb.sv $(ROUTED_SEQUENCER)
	mkdir -p build/sequencer
	iverilog -g2012 -DGATE -o $@ tests/sequencer_tb.sv $(ROUTED_SEQUENCER) $(SEQUENCER_MODELS) 2>build/sequencer/gate.iverilog.log

sequencer-rtl: build/sequencer/rtl.vvp
	vvp -n build/sequencer/rtl.vvp

sequencer-gate: build/sequencer/gate.vvp
	vvp -n build/sequencer/gate.vvp

sequencer-test: sequencer-rtl sequencer-gate

# Take the sequencer through the stock OpenROAD flow and print its slack and route figures
FLOW_RUN ?= build/flow

.PHONY: flow
flow:
	scripts/flow_sequencer.sh $(FLOW_RUN)

# Test the timed model against round parameters, where every expected time is exact
# The second set puts the corner's windows on the published ones and the clamp after RD_MIN.
MODEL_RUNS := build/model
MODEL_SEED ?= 1
MODEL_CYCLES ?= 200000
MODEL_COMPILE = iverilog -g2012 -Wall -Imodel
model_round = -DBLERF8_RD_MIN_NS=1.0 -DBLERF8_RD_MAX_NS=3.0 -DBLERF8_READY_NS=0.5 -DBLERF8_CLAMP_NS=$(1) \
  -DBLERF8_SETUP_NS=$(2) -DBLERF8_HOLD_NS=$(3) -DBLERF8_PD_SETUP_NS=$(4) -DBLERF8_PD_HOLD_NS=$(5) \
  -DBLERF8_SLEEP_UA=1.5 -DBLERF8_CORNER='"tt"'
MODEL_ROUND = $(call model_round,0.7,0.3,-0.1,0.2,-0.1)
MODEL_ROUND_LATE = $(call model_round,1.5,0.4,0.0,0.45,0.0) -DMODEL_TB_LATE_SET

# Run a simulation, keep its output with the exit status last, and check for the lines given
model_run = { vvp -n $(1); echo "exit = $$?"; } 2>&1 | tee $(2); \
  for line in 'exit = 0' $(3); do grep -qxF "$$line" $(2) || { echo "model-test: FAIL, no line '$$line' in $(2)"; exit 1; }; done
model_fails = { vvp -n $(1); echo "exit = $$?"; } >$(2) 2>&1; \
  if grep -qx 'exit = 0' $(2) || ! grep -qF $(3) $(2); then echo "model-test: FAIL, $(1) should stop with $(3), see $(2)"; exit 1; fi

.PHONY: model-test model-random
model-test:
	@mkdir -p $(MODEL_RUNS)
	@echo "model-test: testbench, round set"
	@$(MODEL_COMPILE) $(MODEL_ROUND) -o $(MODEL_RUNS)/tb.vvp tests/model_tb.sv model/blerf8.sv
	@$(call model_run,$(MODEL_RUNS)/tb.vvp,$(MODEL_RUNS)/tb.log,'model_failures = 0')
	@echo "model-test: testbench, round set with the corner windows on the published ones and a late clamp"
	@$(MODEL_COMPILE) $(MODEL_ROUND_LATE) -o $(MODEL_RUNS)/tb_late.vvp tests/model_tb.sv model/blerf8.sv
	@$(call model_run,$(MODEL_RUNS)/tb_late.vvp,$(MODEL_RUNS)/tb_late.log,'model_failures = 0')
	@echo "model-test: power-up reset, round set"
	@$(MODEL_COMPILE) $(MODEL_ROUND) -o $(MODEL_RUNS)/tb_reset.vvp tests/model_tb_reset.sv model/blerf8.sv
	@$(call model_run,$(MODEL_RUNS)/tb_reset.vvp,$(MODEL_RUNS)/tb_reset.log,'model_failures = 0' \
	  'model_tb_reset.never: warning: power-up reset not met at the CLK rise at 10.000 ns (PD low). READY and RD stay unknown until PD is sampled high at 3 rising edges in a row.' \
	  'model_tb_reset.short: warning: power-up reset not met at the CLK rise at 30.000 ns (PD low). READY and RD stay unknown until PD is sampled high at 3 rising edges in a row.' \
	  'model_tb_reset.early: warning: power-up reset not met at the CLK rise at 10.000 ns (an access). READY and RD stay unknown until PD is sampled high at 3 rising edges in a row.')
	@echo "model-test: read measure on the model, round set"
	@$(MODEL_COMPILE) $(MODEL_ROUND) -o $(MODEL_RUNS)/read.vvp benches/model_read.sv model/blerf8.sv
	@$(call model_run,$(MODEL_RUNS)/read.vvp,$(MODEL_RUNS)/read.log,'model_access_ns = 3.000' 'model_shortest_ns = 1.000')
	@echo "model-test: read measure on stand-ins with unequal reads in both orders"
	@for stub in 1 2; do \
	  iverilog -g2012 -Wall -DMODEL_STUB=$$stub -o $(MODEL_RUNS)/stub$$stub.vvp benches/model_read.sv tests/model_tb_stub.sv || exit 1; \
	  $(call model_run,$(MODEL_RUNS)/stub$$stub.vvp,$(MODEL_RUNS)/stub$$stub.log,'model_access_ns = 3.000' 'model_shortest_ns = 1.000'); \
	done
	@echo "model-test: read measure on stand-ins with a wrong, an unknown and a missing read"
	@for stub in 3 4 5; do \
	  iverilog -g2012 -Wall -DMODEL_STUB=$$stub -o $(MODEL_RUNS)/stub$$stub.vvp benches/model_read.sv tests/model_tb_stub.sv || exit 1; \
	done
	@$(call model_fails,$(MODEL_RUNS)/stub3.vvp,$(MODEL_RUNS)/stub3.log,'read 3 at 110.000 ns: RD = 5b3c')
	@$(call model_fails,$(MODEL_RUNS)/stub4.vvp,$(MODEL_RUNS)/stub4.log,'read 3 at 110.000 ns: RD = xxxx')
	@$(call model_fails,$(MODEL_RUNS)/stub5.vvp,$(MODEL_RUNS)/stub5.log,'read 3 at 110.000 ns: RD did not change')
	@echo "model-test: model from the corner file, and with power pins"
	@$(MODEL_COMPILE) -o $(MODEL_RUNS)/corner.vvp benches/model_read.sv model/blerf8.sv
	@$(call model_run,$(MODEL_RUNS)/corner.vvp,$(MODEL_RUNS)/corner.log,)
	@$(MODEL_COMPILE) -DUSE_POWER_PINS $(MODEL_ROUND) -o $(MODEL_RUNS)/power_pins.vvp model/blerf8.sv
	@echo "model-test: incomplete or inconsistent defines must stop the compile"
	@for defines in '-DBLERF8_RD_MAX_NS=3.0' '-DBLERF8_SLEEP_UA=1.5'; do \
	  if $(MODEL_COMPILE) $$defines -o $(MODEL_RUNS)/partial.vvp model/blerf8.sv >$(MODEL_RUNS)/partial.log 2>&1 \
	    || ! grep -q 'timing defines are missing' $(MODEL_RUNS)/partial.log; then \
	    echo "model-test: FAIL, $$defines compiled"; exit 1; fi; \
	done
	@if $(MODEL_COMPILE) $(subst RD_MIN_NS=1.0,RD_MIN_NS=4.0,$(MODEL_ROUND)) -o $(MODEL_RUNS)/swapped.vvp model/blerf8.sv \
	  >$(MODEL_RUNS)/swapped.log 2>&1 || ! grep -q 'at most RD_MAX_NS' $(MODEL_RUNS)/swapped.log; then \
	  echo "model-test: FAIL, RD_MIN_NS above RD_MAX_NS compiled"; exit 1; fi
	@echo "model-test: a corner window outside the published setup and hold must stop the compile"
	@for window in '0.41 -0.1 0.2 -0.1' '0.3 0.01 0.2 -0.1' '0.3 -0.1 0.46 -0.1' '0.3 -0.1 0.2 0.01'; do \
	  set -- $$window; \
	  if $(MODEL_COMPILE) $(call model_round,0.7,$$1,$$2,$$3,$$4) \
	    -o $(MODEL_RUNS)/outside.vvp model/blerf8.sv >$(MODEL_RUNS)/outside.log 2>&1 \
	    || ! grep -q 'outside the published' $(MODEL_RUNS)/outside.log; then \
	    echo "model-test: FAIL, the windows $$window compiled"; exit 1; fi; \
	done
	@$(MODEL_COMPILE) $(call model_round,0.7,0.4,0.0,0.45,0.0) -o $(MODEL_RUNS)/published.vvp model/blerf8.sv
	@echo "model-test: model bench figures, guard and enclosure"
	@$(PYTHON) -m pytest -q tests/test_model_bench.py
	@echo "model-test: pass"

# Run the long random record, not part of CI
model-random:
	@mkdir -p $(MODEL_RUNS)
	@$(MODEL_COMPILE) $(MODEL_ROUND) -o $(MODEL_RUNS)/random.vvp tests/model_tb_random.sv model/blerf8.sv
	@$(call model_run,$(MODEL_RUNS)/random.vvp +seed=$(MODEL_SEED) +cycles=$(MODEL_CYCLES),$(MODEL_RUNS)/random-$(MODEL_SEED).log,'model_random_mismatches = 0')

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
	$(PYTHON) scripts/make_pin_capacitance.py
	git diff --exit-code -- cells/blerf8.spice $(GENERATED_BENCHES) benches/retention.sp benches/pin_capacitance.sp

clean:
	rm -rf build

# Draw the column slice in Magic
layout: build/layout/blerf8_column.gds
build/layout/blerf8_column.gds: layout/blerf8_column.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/blerf8_column.tcl </dev/null
	test -f $@

# Run the model bench at every corner and write the model's corner file
model-corners: build
	$(PYTHON) scripts/make_model_corners.py

# Sweep the sleep bench over temperature at the typical and fast corners
SLEEP_SWEEP := build/sleep-temperature
sleep-temperature: build
	signoff sim signoff/blerf8.toml sleep --corner tt,ff --at temp=-40,0,27,85,125 -j 2 --out $(SLEEP_SWEEP)

# Split the sleep current by supply branch and device group, on the schematic column
sleep-split: build
	$(PYTHON) scripts/sleep_split.py --corner $(CORNER) --dir $(RUNS)/sleep-split-$(CORNER)

# Measure every pin's capacitance at typical and at the two corners that bound it, not part of CI
# A failed run removes its log, so make runs it again. Use make -j2 to run two corners at once.
PIN_CAPACITANCE_RUNS := $(foreach corner,tt ss ff,$(RUNS)/pin-capacitance-$(corner)/run.log)

benches/pin_capacitance.sp: scripts/make_pin_capacitance.py scripts/make_benches.py build/blerf8_sequencer.spice
	$(PYTHON) scripts/make_pin_capacitance.py

$(RUNS)/pin-capacitance-%/run.log: benches/pin_capacitance.sp scripts/run_deck.py
	$(PYTHON) scripts/run_deck.py benches/pin_capacitance.sp $* --dir $(@D) --minutes 120 || { rm -f $@; exit 1; }

pin-capacitance: $(PIN_CAPACITANCE_RUNS)
	$(PYTHON) scripts/pin_capacitance.py $(foreach run,$(PIN_CAPACITANCE_RUNS),$(patsubst pin-capacitance-%,%,$(notdir $(patsubst %/,%,$(dir $(run)))))=$(run))

# Draw the datasheet's plots from a sign-off run (RUN) and the sleep sweep
RUN ?= build/signoff/blerf8
plots:
	$(PYTHON) scripts/plot_figures.py read $(RUN)/spec/read/ss_temp_-40/read_waves.txt doc/plots/read_ss.png
	$(PYTHON) scripts/plot_figures.py wake $(RUN)/spec/wake/tt/wake_waves.txt doc/plots/wake_tt.png
	$(PYTHON) scripts/plot_figures.py butterfly $(BUTTERFLY) doc/plots/butterfly_worst.png
	$(PYTHON) scripts/plot_figures.py sleep $(SLEEP_SWEEP)/spec/sleep doc/plots/sleep_temperature.png
