# SNORAD: build, demo and test. `make test` is what CI runs.
SHELL   := /bin/bash
PYTHON  ?= python3
RTL     := rtl/snorad_ctrl.sv
BUILD   := build

.PHONY: all rtl demo test unit own signoff signoff-cmp_core signoff-snorad pending clean

all: rtl

# the controller for d_cosim (Icarus): one vvp a bench top; and the model's build
rtl: $(BUILD)/rtl/ctrl_cosim.vvp $(BUILD)/rtl/blk_seq.vvp model

$(BUILD)/rtl/%.vvp: benches/cosim/%.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s $* -o $@ $^

# the real-number model's run (model/model.py runs it): the Verilator build of its three
# sources, made once; sources.sha256 names what it was built from (model.py checks it)
VERILATOR ?= verilator
MODEL_SV  := model/tb_model.sv model/snorad_afe_model.sv $(RTL)
.PHONY: model
model: $(BUILD)/model/tb_model

$(BUILD)/model/tb_model: $(MODEL_SV) model/verilator.vlt
	rm -rf $(BUILD)/model
	mkdir -p $(BUILD)/model
	sha256sum $(MODEL_SV) > $(BUILD)/model/sources.sha256
	$(VERILATOR) --binary --timing --x-assign 0 --x-initial 0 \
	  --top-module tb_model --Mdir $(BUILD)/model/obj -o ../tb_model \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O2 OBJCACHE=" \
	  model/verilator.vlt $(MODEL_SV) > $(BUILD)/model/build.log

# one conversion run at tt: codes against the input
demo: rtl layout
	signoff sim signoff/snorad.toml demo --corner tt
	@grep -h '^#' $(BUILD)/signoff/snorad.sim.demo/spec/demo/tt/command.log

# the project's own tests, then the out-of-range bench and the whole sign-off of both
# configurations side by side (each in its own run folder; their outputs are printed whole, one
# after the other, as each finishes): CI's wall time is that of the longest of the three
test: unit
	$(MAKE) --no-print-directory -j 3 -O own signoff-cmp_core signoff-snorad

unit: rtl
	$(PYTHON) -m pytest -q tests

# the project's own benches that no row judges but CI runs: out-of-range inputs at tt
# (the recipes that start signoff clear make's job-server flags: a make that signoff starts, the
# controller's OpenROAD flow or a fault's `make layout`, runs on its own, as it does outside
# make -j; the flow's make failed with the -j 3 job server inherited)
NOJOBS := MAKEFLAGS= MFLAGS= MAKELEVEL=
# the three run at the same priority: at nice 10 beside snorad's runs (every core busy with
# char's samples), cmp_core's core_decision and outrange had a tenth of a core each and passed
# signoff's time-out (the clean-clone CI run of commit 6e56f9e; doc/failures.md 60)
own: rtl layout
	$(NOJOBS) signoff sim signoff/snorad.toml outrange --corner tt

signoff: rtl layout
	$(MAKE) --no-print-directory -j 2 -O signoff-cmp_core signoff-snorad

signoff-cmp_core signoff-snorad: signoff-%: rtl layout
	$(NOJOBS) signoff run signoff/$*.toml

pending:
	@cat signoff/pending

# the comparator core's GDS, drawn from ip/ by the kit's PCells (build/gds/cmp_core.gds)
.PHONY: layout
layout:
	$(PYTHON) layout/cmp_core.py $(BUILD)/gds/cmp_core.gds

# the picture in doc/ (not in CI): KLayout with the kit's layer colours
.PHONY: layout-png
layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py $(BUILD)/gds/cmp_core.gds doc/cmp_core_layout.png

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

# the crossings of the specification's ranges (no row, not in CI's run; its own configuration
# outside signoff/): core_decision and step3 at the six process crossings and at tt, slow and
# fast for comparison, char with an rsil vin source (and with rppd, the control) at -40 and
# 85 C; at most three simulations at once; doc/crossings.md (a run that fails is recorded
# there, and fails make). About 30 CPU-minutes, 10 minutes' wall time (first-cut latches).
XBUILD := $(BUILD)/crossings
XPROC  := ss_cold_bcs ff_hot_wcs sf_cold sf_hot fs_cold fs_hot tt slow fast
XRUNS  := $(foreach c,$(XPROC),step3.$(c)) $(foreach c,$(XPROC),core_decision.$(c)) \
          char.rsil_cold char.rsil_hot char_rppd.rsil_cold char_rppd.rsil_hot
.PHONY: crossings crossings-runs $(addprefix crossing-,$(XRUNS))
crossings: rtl layout
	rm -rf $(XBUILD)
	mkdir -p $(XBUILD) doc
	git log -1 --format=%h > $(XBUILD)/commit.txt
	git status --short ip/ benches/ crossings/ > $(XBUILD)/status.txt
	md5sum ip/*.spice benches/*.sp benches/*.py > $(XBUILD)/start.md5
	$(MAKE) -j 3 crossings-runs
	md5sum ip/*.spice benches/*.sp benches/*.py > $(XBUILD)/end.md5
	$(PYTHON) crossings/report.py $(XBUILD) doc/crossings.md
crossings-runs: $(addprefix crossing-,$(XRUNS))
# one bench at one corner, each in its own folder; its failure is the report's to record
$(addprefix crossing-,$(XRUNS)): crossing-%:
	-signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) --samples 0 --out $(XBUILD)/$* \
	  > $(XBUILD)/$*.txt 2>&1

# the user's trim procedure by codes against char's search (review C1; not in CI): three
# seeds at tt, the nominal samples of ss and ff, all at the search conditions 1.2 V, 27 C
SEARCH_AT := --at vdd=1.2 --at vddd=1.2 --at temp=27
.PHONY: usertrim forced skew trim-detail vlo sndr-full mc200 ramp-phases f1
usertrim: rtl layout
	signoff sim signoff/snorad.toml usertrim --corner tt --samples 3
	signoff sim signoff/snorad.toml usertrim --corner slow --samples 0 $(SEARCH_AT)
	signoff sim signoff/snorad.toml usertrim --corner fast --samples 0 $(SEARCH_AT)

# conversions with a force pin give the free codes (review D3; not in CI), each process at
# the search conditions
forced: rtl layout
	signoff sim signoff/snorad.toml forced --corner tt
	signoff sim signoff/snorad.toml forced --corner slow $(SEARCH_AT)
	signoff sim signoff/snorad.toml forced --corner fast $(SEARCH_AT)

# dc9's levels with the controller's clock skewed by -2 and +2 ns against the IP's (finding
# R7; not in CI: 20 CPU-minutes), at slow and fast where the timing margins are least
skew: rtl layout
	signoff sim signoff/snorad.toml skew --corner slow
	signoff sim signoff/snorad.toml skew --corner fast

# char's trim detail away from 1.2 V, 27 C (review D2 and the step at the corner; not in CI:
# about 3 CPU-minutes a sample): three samples at slow and fast
trim-detail: rtl layout
	signoff sim signoff/snorad.toml char_detail --corner slow --samples 3
	signoff sim signoff/snorad.toml char_detail --corner fast --samples 3

# the datasheet's curves (doc/*.png) from the run folders that `make test` leaves (not in CI)
.PHONY: plots
plots: model
	$(PYTHON) doc/plots.py

# the V_LO gate's threshold and free conversions from V_LO - 3 to V_LO + 3 mV (review F4; not in
# CI): tt, slow and fast
vlo: rtl layout
	signoff sim signoff/snorad.toml vlo --corner tt,slow,fast -j 3

# the model's SNDR on a 12500-sample record at every corner (not in CI)
sndr-full: rtl layout
	signoff sim signoff/snorad.toml sndr_full --corner tt,slow,fast -j 3

# 200 mismatch samples through char and the model at every corner (not in CI: about 75
# CPU-seconds a sample on the machine of the README's CI section, 750 CPU-minutes in all)
mc200: rtl layout
	signoff sim signoff/snorad.toml char --corner tt,slow,fast --samples 200

# the lean policy's worst case over 100 start phases of each ramp, on the model (review R5; not
# in CI)
ramp-phases: rtl layout
	signoff sim signoff/snorad.toml ramp_phases --corner tt

# review F1: each path on the wrong side of V_SW and sel stepped every cycle (not in CI; about
# 13 CPU-minutes)
f1: layout
	signoff sim signoff/cmp_core.toml f1_nand_low --corner slow
	signoff sim signoff/cmp_core.toml f1_nand_low --corner tt
	signoff sim signoff/cmp_core.toml f1_sel_step --corner slow
	signoff sim signoff/cmp_core.toml f1_sel_step --corner tt
