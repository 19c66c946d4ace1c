ROOT := $(abspath .)
BUILD := build
IVERILOG ?= iverilog
CONFIG := signoff/belcross.toml
RING_CONFIG := signoff/ring.toml
CROSSING_CONFIG := signoff/crossings.toml
CLOCK_CONFIG := signoff/clock.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING_LEAVES := core_pair varactor_pair band_bank tail_mirror
CARRIER_LEAVES := cml_buffer cml_divider_first cml_divider_second cml_to_cmos tspc_divider
LEAVES := $(RING_LEAVES) $(CARRIER_LEAVES)
LAYOUT_PROCEDURES := layout/leaf.tcl layout/mirrored.tcl layout/cml.tcl layout/cmos.tcl

.PHONY: all cosim layout typical test unit logic signoff settle-check crossings clean

all: cosim layout

cosim: $(BUILD)/fcount_cosim.vvp

$(BUILD)/fcount_cosim.vvp: rtl/fcount.sv rtl/fcount_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# DRAWN LEAVES
# Each script writes its GDS; the merged extraction is the netlist that the
# benches simulate.
layout: $(foreach leaf,$(LEAVES),$(BUILD)/layout/$(leaf).gds $(BUILD)/layout/$(leaf).spice)

$(BUILD)/layout/%.gds: layout/%.tcl $(LAYOUT_PROCEDURES)
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "no GDS from layout/$*.tcl"; exit 1; }

$(BUILD)/layout/%.spice: $(BUILD)/layout/%.gds layout/extract.tcl layout/merge.py
	rm -f $@ $(BUILD)/layout/$*.fingers.spice
	$(MAGIC) layout/extract.tcl $* < /dev/null > $(BUILD)/layout/$*.extract.log 2>&1
	@test -s $(BUILD)/layout/$*.fingers.spice || { tail -20 $(BUILD)/layout/$*.extract.log; echo "no netlist from $*.gds"; exit 1; }
	python3 layout/merge.py $(BUILD)/layout/$*.fingers.spice $@

# whole macro at typical, figures to the terminal
typical: all
	signoff sim $(CONFIG) system --corner tt

unit:
	python3 -m pytest -q tests

logic: all
	sh scripts/logic.sh

signoff: all
	signoff run $(RING_CONFIG)
	signoff run $(CLOCK_CONFIG)
	signoff run $(CROSSING_CONFIG)
	signoff run $(CONFIG)

# The three smaller configurations leave most cores idle alone, so they run
# side by side on shares of the machine's cores before the macro's.
CORES := $(shell nproc)
CLOCK_CORES := $(shell echo $$(( $(CORES) / 2 > 0 ? $(CORES) / 2 : 1 )))
CROSSING_CORES := $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))

.PHONY: signoff-ring signoff-clock signoff-crossings

signoff-ring:
	signoff run -j 1 $(RING_CONFIG)

signoff-clock:
	signoff run -j $(CLOCK_CORES) $(CLOCK_CONFIG)

signoff-crossings:
	signoff run -j $(CROSSING_CORES) $(CROSSING_CONFIG)

test: all unit
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(MAKE) --no-print-directory -j 3 --output-sync=target signoff-ring signoff-clock signoff-crossings
	signoff run $(CONFIG)

# RUNS OUTSIDE CI
# Their figures are recorded in doc/notes.
LONG := benches/long.toml
# Slow and cold at 1.71 V is the ss_cold corner, which CI runs.
CROSSINGS := ff_hot_lv ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_highrc
CROSSING_BENCHES := modes tuning headroom detector prescaler startup

settle-check: all
	signoff sim $(LONG) settle_check --corner ss_hot

# Every bench runs at every crossing, and a miss fails the target at the end.
crossings: all
	failed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(LONG) $$bench --corner $$corner --samples 0 || failed="$$failed $$bench@$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "missed or not run:$$failed"; exit 1; fi

# First divider's sensitivity curve, as drawn and as schematic. Each run's
# folder is emptied by the next run, so the script's files are copied out.
SENSITIVITY_CORNERS := tt ss_hot
SENSITIVITY_VIEWS := drawn schematic
SENSITIVITY_RUNS := $(BUILD)/sensitivity
.PHONY: sensitivity

sensitivity: all
	rm -rf $(SENSITIVITY_RUNS)
	for corner in $(SENSITIVITY_CORNERS); do \
	  for view in $(SENSITIVITY_VIEWS); do \
	    if [ $$view = schematic ]; then option=--schematic; else option=; fi; \
	    signoff sim $(LONG) sensitivity --corner $$corner $$option || exit 1; \
	    run=$(BUILD)/signoff/long.sim.sensitivity/spec/sensitivity/$$corner; \
	    mkdir -p $(SENSITIVITY_RUNS)/$${corner}_$$view; \
	    cp $$run/run.log $$run/run.sp $$run/cells.spice $$run/*.dat $(SENSITIVITY_RUNS)/$${corner}_$$view/ || exit 1; \
	  done; \
	done
	python3 scripts/sensitivity.py --plot doc/img/sensitivity.png \
	  $(foreach corner,$(SENSITIVITY_CORNERS),$(foreach view,$(SENSITIVITY_VIEWS),$(SENSITIVITY_RUNS)/$(corner)_$(view)))

clean:
	rm -rf $(BUILD)

# CONTROLLER LAYOUT
include flow/flow.mk
