# SNORAD: build, demo and test. `make test` is what CI runs.
SHELL   := /bin/bash
PYTHON  ?= python3
RTL     := rtl/snorad_ctrl.sv
BUILD   := build

.PHONY: all rtl demo test unit signoff pending clean

all: rtl

# the controller for d_cosim (Icarus): one vvp a bench top
rtl: $(BUILD)/rtl/ctrl_cosim.vvp $(BUILD)/rtl/blk_seq.vvp

$(BUILD)/rtl/%.vvp: benches/cosim/%.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s $* -o $@ $^

# one conversion run at tt: codes against the input
demo: rtl
	signoff sim signoff/snorad.toml demo --corner tt
	@grep -h '^#' $(BUILD)/signoff/snorad.sim.demo/spec/demo/tt/command.log

# the project's own tests, then the whole sign-off
test: unit signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/snorad.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
