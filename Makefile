# SNORAD: build, demo and test. `make test` is what CI runs.
SHELL   := /bin/bash
PYTHON  ?= python3
RTL     := rtl/snorad_ctrl.sv
BUILD   := build

.PHONY: all rtl demo test unit own signoff pending clean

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

# the project's own tests, then the whole sign-off of both configurations
test: unit own signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

# the project's own benches that no row judges but CI runs: out-of-range inputs at tt
own: rtl
	signoff sim signoff/snorad.toml outrange --corner tt

signoff: rtl layout
	signoff run signoff/cmp_core.toml
	signoff run signoff/snorad.toml

pending:
	@cat signoff/pending

# the comparator core's GDS, drawn from ip/ by the kit's PCells (build/gds/cmp_core.gds)
.PHONY: layout
layout:
	$(PYTHON) layout/cmp_core.py $(BUILD)/gds/cmp_core.gds

clean:
	rm -rf $(BUILD)

# each device's share of both latches' offset variance at tt and slow (no row, not in CI's
# run; about 10 CPU-minutes a corner): doc/offset_contributions.md
CONTRIB := $(BUILD)/signoff/snorad.sim.contrib/spec/contrib
.PHONY: contrib
contrib:
	signoff sim signoff/snorad.toml contrib --corner tt,slow --samples 0 -j 2
	mkdir -p doc
	$(PYTHON) benches/contrib.py --doc $(CONTRIB)/tt $(CONTRIB)/slow doc/offset_contributions.md
