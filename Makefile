ROOT := $(abspath .)
BUILD := build
IVERILOG ?= iverilog
CONFIG := signoff/belcross.toml

.PHONY: all cosim typical test unit logic signoff clean

all: cosim

cosim: $(BUILD)/fcount_cosim.vvp

$(BUILD)/fcount_cosim.vvp: rtl/fcount.sv rtl/fcount_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# whole macro at typical, figures to the terminal
typical: all
	signoff sim $(CONFIG) system --corner tt

unit:
	python3 -m pytest -q tests

logic: all
	sh scripts/logic.sh

signoff: all
	signoff run $(CONFIG)

test: all unit
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
