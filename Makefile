# VALSET build
SHELL := /bin/bash
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_V   := $(KIT)/verilog/sg13g2_stdcell.v $(KIT)/verilog/sg13g2_udp.v
KIT_SP  := $(KIT)/spice/sg13g2_stdcell.spice
SEQ_RUN := build/run_seq
SEQ_PORTS := phi1 phi1e phi2 clk320 rst_n zcd dir dcnt2 dcnt1 dcnt0 holdc ls comp en_zcd en1 vddd vss

.PHONY: all seq logic seq-cases clean gds netcaps layout-rules layout-plot crossings headroom

all: seq gds netcaps

# sequencer: RTL to kit cells to SPICE
seq: build/valset_seq.spice

build/valset_seq.v: rtl/valset_seq.sv syn/valset_seq.tcl
	@mkdir -p $(SEQ_RUN)
	TMPDIR=/tmp SEQ_OUT=build/valset_seq SEQ_RUN=$(SEQ_RUN) yosys -q -l $(SEQ_RUN)/yosys.log -c syn/valset_seq.tcl
	@grep -m1 "cells$$" $(SEQ_RUN)/valset_seq.stat

build/valset_seq.spice: build/valset_seq.v syn/v2spice.py
	python3 syn/v2spice.py build/valset_seq.v $(KIT_SP) $@ --top valset_seq --ports "$(SEQ_PORTS)"

# sequencer logic bench: RTL and mapped netlist against the model
logic: build/valset_seq.v
	@mkdir -p $(SEQ_RUN)
	@sed 's/^module valset_seq(/module valset_seq_gl(/' build/valset_seq.v > $(SEQ_RUN)/valset_seq_gl.v
	@iverilog -g2012 -DGATE -o $(SEQ_RUN)/logic.vvp -s valset_seq_tb \
	  tests/logic/valset_seq_tb.sv rtl/valset_seq.sv $(SEQ_RUN)/valset_seq_gl.v $(KIT_V) \
	  2> $(SEQ_RUN)/iverilog.log || { cat $(SEQ_RUN)/iverilog.log; exit 1; }
	@vvp -n $(SEQ_RUN)/logic.vvp

# the logic bench's LS and D edges from the model (committed; a test checks they are current)
seq-cases:
	python3 model/seq_cases.py

clean:
	rm -rf $(SEQ_RUN) build/valset_seq.v build/valset_seq.spice build/gds

# core layout: klayout.db script on the kit's PCells
PYTHON_EXE ?= python3
GDS := build/gds/valset_core.gds
gds: $(GDS)

$(GDS): layout/valset_core.py
	$(PYTHON_EXE) layout/valset_core.py $@

# each differential pair of nets' wiring capacitance in the core's extraction (with the
# schematic's net names): both nets' totals, their difference and the coupling between them
netcaps: $(GDS)
	signoff extract signoff/valset_core.toml
	python3 layout/netcaps.py build/extracted/valset_core.spice

# two kit rules measured apart from the kit's deck (LU.b, wide-line space)
layout-rules: $(GDS)
	python3 layout/rules.py $(GDS)

# datasheet picture of the layout
layout-plot: $(GDS)
	python3 layout/plot.py $(GDS) docs/plots/valset_core_layout.png

# Vds - Vdsat of the core's stacked devices at the sign-off corners, on the schematic
headroom: build/valset_seq.spice
	signoff sim crossings/valset_crossings.toml headroom --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 4

# the settle bench's charge across LS against a known 100 fF added to each side of the output
# island, at tt, outside CI (about 4 minutes on two cores): ls_charge_pct (the E switches' charge)
# must stay where it is, island_nominal_pct (the nominal capacitors' count) moves; runs/ls_charge.md
.PHONY: island-test
island-test: build/valset_seq.spice $(GDS)
	signoff sim signoff/valset.toml settle --corner tt --at cadd=0,100f -j 2 --out build/island_test

# each block's shortest bench at the crossings, outside CI; results in runs/crossings.md
CROSSINGS_JOBS ?= 4
crossings: build/valset_seq.spice
	python3 crossings/run.py --jobs $(CROSSINGS_JOBS)

# sequencer through the kit's stock OpenROAD flow (outputs in build/flow/):
# prints violations, setup_slack_ns and hold_slack_ns
.PHONY: flow
flow:
	python3 flow/run.py

# project tests: measurements and the logic bench
.PHONY: test run sim
test: build/valset_seq.spice $(GDS)
	python3 -m pytest -q tests
	$(MAKE) -s logic | tee $(SEQ_RUN)/logic.log
	grep -qx 'failures = 0' $(SEQ_RUN)/logic.log && grep -qx 'reset_unknowns = 0' $(SEQ_RUN)/logic.log
	$(MAKE) layout-rules

# the main job: the whole stage converts the inputs a user gives, at tt (or CORNER), and prints each
# code and residue as the next stage takes it: make run INPUTS="0.31 -0.05"
INPUTS ?= 0.31 -0.05
RUN_DIR := build/run
run: build/valset_seq.spice $(GDS)
	@mkdir -p $(RUN_DIR)
	@python3 benches/convert_inputs.py $(INPUTS) --out $(RUN_DIR)/inputs.inc
	@start=$$(date +%s); \
	signoff sim benches/convert.toml convert --corner $(CORNER) --out $(RUN_DIR)/sim > $(RUN_DIR)/sim.log 2>&1 \
	  || { cat $(RUN_DIR)/sim.log; exit 1; }; \
	python3 benches/measure.py residue $(RUN_DIR)/sim/spec/convert/$(CORNER)/convert.txt --skip 1 --supply; \
	echo "run: $(CORNER), $$(( ($$(date +%s) - start + 30) / 60 )) min"

# one bench at one corner
BENCH ?= residue
CORNER ?= tt
sim: build/valset_seq.spice
	signoff sim signoff/valset.toml $(BENCH) --corner $(CORNER)

# datasheet plot of a full-scale conversion at tt (not part of CI; make plots draws it too)
PLOT_DIR := build/signoff/valset.sim.settle/spec/settle/tt
.PHONY: plot
plot: build/valset_seq.spice
	signoff sim signoff/valset.toml settle --corner tt
	python3 benches/plot.py full-scale $(PLOT_DIR)/settle.txt docs/plots/full_scale_tt.png

# datasheet plots: each from the runs it names, the stage with its extracted core (not part of CI)
# A run is remade when its deck, the blocks, the sequencer, the drawn core or the corners change;
# signoff/valset.toml is left out, since adding a bench to it changes none of these runs (after a
# change of its [spice] options, remove build/plots to remake them).
PLOTS := build/plots
STAGE := signoff/valset.limits.toml benches/frame.inc $(wildcard ip/*.spice) build/valset_seq.spice $(GDS)
SETTLE_TT := $(PLOTS)/settle_tt/spec/settle/tt/settle.txt
SETTLE_SS := $(PLOTS)/settle_ss_hot/spec/settle/ss_hot/settle.txt
RESIDUE_TT := $(PLOTS)/residue_tt/spec/residue/tt/residue.txt
HELD_TT := $(PLOTS)/held_tt/spec/held/tt/held_held.txt
LOOP_ALL := $(PLOTS)/loop/spec/loop/ff_cold/loopi4
.PHONY: plots plot-runs
MODEL_PARAMS := model/params_tt.json
plots: plot-runs layout-plot
	python3 benches/plot.py all $(PLOTS) docs/plots --model $(MODEL_PARAMS)

plot-runs: $(RESIDUE_TT) $(SETTLE_TT) $(SETTLE_SS) $(HELD_TT) $(LOOP_ALL)

$(SETTLE_TT): benches/settle.sp $(STAGE)
	signoff sim signoff/valset.toml settle --corner tt --out $(PLOTS)/settle_tt

$(SETTLE_SS): benches/settle.sp $(STAGE)
	signoff sim signoff/valset.toml settle --corner ss_hot --out $(PLOTS)/settle_ss_hot

$(RESIDUE_TT): benches/residue.sp benches/residue_run.inc $(STAGE)
	signoff sim signoff/valset.toml residue --corner tt --out $(PLOTS)/residue_tt

$(HELD_TT): benches/held.sp $(STAGE)
	signoff sim signoff/valset.toml held --corner tt --out $(PLOTS)/held_tt

# the four corners one after another; ff_cold's last file is written last
$(LOOP_ALL): benches/loop.sp benches/dphase.inc $(STAGE)
	signoff sim signoff/valset.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out $(PLOTS)/loop

# a denser residue curve than the residue bench's 12 inputs: 23 inputs 35 mV apart from -0.385 to
# 0.385 V through the convert bench at tt, one run of about 22 core-minutes, inside the bench's
# 30-minute time-out, which 40 inputs overran (outside CI and make plots; it writes make run's
# input file, so not while make run runs)
DENSE_INPUTS := $(shell seq -0.385 0.035 0.385)
DENSE := $(PLOTS)/residue_dense_tt/spec/convert/tt/convert.txt
.PHONY: residue-dense
residue-dense: $(DENSE)
	python3 benches/plot.py residue $(DENSE) docs/plots/residue_dense.png

$(DENSE): benches/convert.sp benches/convert_inputs.py benches/convert.toml $(STAGE)
	@mkdir -p $(RUN_DIR)
	python3 benches/convert_inputs.py $(DENSE_INPUTS) --out $(RUN_DIR)/inputs.inc
	signoff sim benches/convert.toml convert --corner tt --out $(PLOTS)/residue_dense_tt

# the model's figures from the nominal parameters (model/params_tt.json, written by the model
# bench at tt) with the switch network's own Cs, Cf and CLS caps
.PHONY: model-caps
model-caps:
	python3 model/valset_model.py model/params_tt.json --netlist ip/valset_swnet.spice --only gain_err_pct,inl_lsb,sfdr_db
