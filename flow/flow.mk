FCOUNT_WORK := build/flow
FCOUNT_GDS := $(FCOUNT_WORK)/results/sky130hd/fcount/base/6_final.gds
FCOUNT_SUMMARY := $(FCOUNT_WORK)/flow_summary.txt
FCOUNT_PNG := doc/img/fcount_routed.png
FCOUNT_INPUTS := rtl/fcount.sv flow/config.mk flow/fcount.sdc flow/post_cts.tcl flow/sta.tcl flow/run.sh
PYTHON_EXE ?= python3

.PHONY: fcount-flow fcount-png

fcount-flow:
	sh flow/run.sh

fcount-png: $(FCOUNT_PNG)

# run.sh writes the GDS and the summary together.
$(FCOUNT_GDS) $(FCOUNT_SUMMARY) &: $(FCOUNT_INPUTS)
	sh flow/run.sh

# The title is the summary's first two lines: the run and its figures.
$(FCOUNT_PNG): $(FCOUNT_GDS) $(FCOUNT_SUMMARY) flow/plot.py
	$(PYTHON_EXE) flow/plot.py $(FCOUNT_GDS) $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $@ \
	  "$$(sed -n 1p $(FCOUNT_SUMMARY))" "$$(sed -n 2p $(FCOUNT_SUMMARY))"
	@test $$(wc -c < $@) -lt 153600 || { echo "$@ is over 150 kB"; exit 1; }
