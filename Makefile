# bash for the recipes' time keyword and TIMEFORMAT; found on PATH, as every other tool
SHELL := bash
BUILD := build
SCRATCH := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/ctrl)
RTL := rtl/kumrel_ctrl.sv rtl/kumrel_ctrl_cosim.sv

.PHONY: rtl ctrl-syn ctrl-reset test-tools layout

# WHAT A RUN OF THE WHOLE CIRCUIT NEEDS
# signoff/kumrel.toml co-simulates the controller (build/kumrel_ctrl.so, from rtl) and simulates the
# drawn cells from build/layout/ (layout), so every target that runs it builds both first; only
# the quiescent bench, which make test runs, also reads the synthesised controller (ctrl-syn)
CIRCUIT := rtl layout

# CONTROLLER FOR D_COSIM
# vlnggen names its output after a .v source only, so a .sv build comes out as .so and is renamed.
# It runs in build/vlnggen, two folders below the root, so the sources are named from there.
rtl: $(BUILD)/kumrel_ctrl.so

$(BUILD)/kumrel_ctrl.so: $(RTL)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module kumrel_ctrl_cosim -Wall $(RTL:%=../../%) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlnggen/.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	mv $(BUILD)/vlnggen/.so $@

# CONTROLLER NETLIST FOR THE QUIESCENT ESTIMATE
# A plain Yosys mapping on the kit's typical Liberty; the controller's flow is separate.
# ABC's scratch files go to build/ctrl/tmp, whatever TMPDIR the caller has.
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

ctrl-syn: $(BUILD)/ctrl/kumrel_ctrl_syn.v

$(BUILD)/ctrl/kumrel_ctrl_syn.v: rtl/kumrel_ctrl.sv
	mkdir -p $(BUILD)/ctrl/tmp
	TMPDIR=$(BUILD)/ctrl/tmp yosys -q -l $(BUILD)/ctrl/synth.log -p "read_verilog -sv rtl/kumrel_ctrl.sv; \
		synth -top kumrel_ctrl -flatten; dfflibmap -liberty $(LIBERTY_TT); \
		abc -liberty $(LIBERTY_TT); opt_clean; write_verilog -noattr $@"

# RESET TEST IN ICARUS
ctrl-reset:
	mkdir -p $(SCRATCH)
	iverilog -g2012 -Wall -Wno-timescale -o $(SCRATCH)/ctrl_reset.vvp tb/ctrl/kumrel_ctrl_reset_tb.sv rtl/kumrel_ctrl.sv
	vvp -n $(SCRATCH)/ctrl_reset.vvp

# CONTROLLER BENCH AGAINST THE MODEL
# Verilator replays per-cycle traces through the RTL. The bench is first run on a planted
# mismatch, which must count failures, and on a garbled trace, which must be refused. Then it
# replays the model's five traces, generated from its parameters at tt, and the trace written
# from the stepping rules in tests/cases. A missing model or parameter file fails the bench.
CTRL_BENCH := $(SCRATCH)/ctrl_bench
CTRL_SCENARIOS := droop shed sat_hold zone reset
MODEL := model/kumrel.py
MODEL_PARAMS := tests/cases/model_params_tt.json

.PHONY: ctrl-bench ctrl-flow

ctrl-bench:
	test -f $(MODEL) || { echo "ctrl-bench: $(MODEL) is missing" >&2; exit 1; }
	test -f $(MODEL_PARAMS) || { echo "ctrl-bench: $(MODEL_PARAMS) is missing" >&2; exit 1; }
	rm -rf $(CTRL_BENCH)
	mkdir -p $(CTRL_BENCH)
	verilator --binary --timing --no-sched-zero-delay -Wall -j 1 --top-module kumrel_ctrl_bench_tb \
		-Mdir $(CTRL_BENCH)/obj -o bench tb/ctrl/kumrel_ctrl_bench_tb.sv rtl/kumrel_ctrl.sv \
		> $(CTRL_BENCH)/build.log 2>&1 || { cat $(CTRL_BENCH)/build.log; exit 1; }
	echo tests/cases/ctrl_trace_mismatch.csv > $(CTRL_BENCH)/mismatch.txt
	$(CTRL_BENCH)/obj/bench +verilator+quiet +traces=$(CTRL_BENCH)/mismatch.txt > $(CTRL_BENCH)/mismatch.log 2>&1; \
		grep -q '^failures = [1-9]' $(CTRL_BENCH)/mismatch.log \
		|| { cat $(CTRL_BENCH)/mismatch.log; echo "ctrl-bench: the planted mismatch trace passed" >&2; exit 1; }
	echo tests/cases/ctrl_trace_garbled.csv > $(CTRL_BENCH)/garbled.txt
	! $(CTRL_BENCH)/obj/bench +verilator+quiet +traces=$(CTRL_BENCH)/garbled.txt > $(CTRL_BENCH)/garbled.log 2>&1 \
		|| { echo "ctrl-bench: the garbled trace was not refused" >&2; exit 1; }
	: > $(CTRL_BENCH)/traces.txt
	for scenario in $(CTRL_SCENARIOS); do \
		python3 $(MODEL) trace --params $(MODEL_PARAMS) --scenario $$scenario \
			--out $(CTRL_BENCH)/$$scenario.csv || exit 1; \
		test -s $(CTRL_BENCH)/$$scenario.csv \
			|| { echo "ctrl-bench: the model wrote no $$scenario trace" >&2; exit 1; }; \
		echo $(CTRL_BENCH)/$$scenario.csv >> $(CTRL_BENCH)/traces.txt; \
	done
	echo tests/cases/ctrl_trace_rules.csv >> $(CTRL_BENCH)/traces.txt
	$(CTRL_BENCH)/obj/bench +verilator+quiet +traces=$(CTRL_BENCH)/traces.txt

# CONTROLLER FLOW
# The stock OpenROAD flow on sky130_fd_sc_hd, slow and fast corners; the figures are read from
# the routed design's timing report, the detailed router's DRC report and its antenna check
CTRL_FLOW := $(SCRATCH)/flow
CTRL_FLOW_REPORTS := $(CTRL_FLOW)/reports/sky130hd/kumrel_ctrl/kumrel
CTRL_FLOW_LOGS := $(CTRL_FLOW)/logs/sky130hd/kumrel_ctrl/kumrel

ctrl-flow:
	rm -rf $(CTRL_FLOW)
	flow/kumrel_ctrl_flow.sh $(CTRL_FLOW)
	python3 tools/ctrl_flow.py $(CTRL_FLOW_REPORTS)/kumrel_timing.rpt $(CTRL_FLOW_REPORTS)/5_route_drc.rpt \
		$(CTRL_FLOW_LOGS)/5_2_route.log

# LAYOUT
# One Magic script a drawn cell, each writing build/layout/CELL.mag from the kit's device generators;
# Magic reads its commands from the script, and an empty stdin keeps it from waiting for more
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS_DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/kumrel_*.tcl))

layout: $(CELLS_DRAWN:%=$(BUILD)/layout/%.mag)

# The two comparator cells draw their StrongARM from one file of shared procedures
$(BUILD)/layout/kumrel_comparator.mag $(BUILD)/layout/kumrel_comparator_fine.mag: layout/strongarm.tcl

$(BUILD)/layout/%.mag: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	: | magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 \
		|| { cat $(BUILD)/layout/$*.log; exit 1; }
	test -f $@ || { cat $(BUILD)/layout/$*.log; exit 1; }

# MEASUREMENT CODE
test-tools:
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -q -p no:cacheprovider tests

# DATASHEET CURVES (outside CI)
# Droop at tt and at the droop row's worst corner, loop gain at 40 uA and the full share, the unit
# table and the output noise estimate, run into build/datasheet; the PNGs go to doc/plots/.
# The worst corners are read from the values of a sign-off run (VALUES).
VALUES ?= $(BUILD)/signoff/kumrel/spec/values.csv
.PHONY: datasheet-plots
datasheet-plots: $(CIRCUIT)
	python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib
	python3 tools/datasheet_plots.py --values $(VALUES) --out $(BUILD)/datasheet --plots doc/plots

# LOOP MODEL STUDIES (outside CI)
# The model bench at the five corners and both VIN ends, then each study writes doc/model_NAME.md
# and doc/plots/model_NAME.png, misses too, and fails if any case missed or could not run
MODEL_RUNS := $(BUILD)/model_corners
MODEL_TT := tests/cases/model_params_tt.json
.PHONY: model-corners model-stability model-limit-cycle model-itae model-static model-studies plot-packages

# The studies plot with matplotlib, which CI does not install
plot-packages:
	python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib

model-corners: $(CIRCUIT)
	signoff sim signoff/kumrel.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.62,1.98 \
		--at phase=0 --samples 0 -j 2 --out $(MODEL_RUNS)

model-stability: plot-packages
	OPENBLAS_NUM_THREADS=1 python3 model/studies.py stability --params $(MODEL_TT)

model-limit-cycle: plot-packages
	OPENBLAS_NUM_THREADS=1 python3 model/studies.py limit_cycle --params $(MODEL_TT)

model-itae: model-corners plot-packages
	OPENBLAS_NUM_THREADS=1 python3 model/studies.py itae --runs $(MODEL_RUNS)

model-static: model-corners plot-packages
	OPENBLAS_NUM_THREADS=1 python3 model/studies.py static --runs $(MODEL_RUNS)

model-studies: model-stability model-limit-cycle model-itae model-static

# CORNER CROSSINGS (outside CI)
# Each block's shortest bench at the crossings the sign-off corners leave out; the table is
# written to doc/crossings.md, misses too, and the target then fails if any row missed.
# crossings/kumrel_crossings.toml simulates the drawn cells from their extraction, as sign-off does
.PHONY: crossings
crossings: $(CIRCUIT)
	signoff sim crossings/kumrel_crossings.toml unit ota buffer passa comparator ladder clkbuf loop startup \
		--out $(BUILD)/crossings; status=$$?; \
	python3 tools/crossings_table.py crossings/kumrel_crossings.toml $(BUILD)/crossings/spec/values.csv doc/crossings.md \
		--tree "$$(git describe --always --dirty)" && exit $$status

# REFERENCE (outside CI; design review U5)
# The ladder bench at the five corners: VREF's input current and the largest source impedance that
# keeps every tap within 1 mV, for the datasheet's requirement on the reference
# (tools/datasheet.py --ladder-run build/reference=RUN). About 11 minutes a run, too long for CI.
.PHONY: reference
reference: $(CIRCUIT)
	signoff sim signoff/kumrel.toml ladder --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 \
		--out $(BUILD)/reference

# STATIC-ERROR ESTIMATE FROM BLOCK BENCHES (outside CI; design review U1)
# The OTA's offset and HI's (the fine comparator's), 30 fixed-seed mismatch samples each at every
# corner (the OTA about 25 s a sample extracted; the comparator bench runs both cells, about 75 s a
# sample), into build/static_estimate; then doc/static_error_estimate.md, an estimate and not a
# row. The steady bench's nominal worst low and high side per corner (mV, from a --samples 0 run)
# are given as STEADY_NOMINAL="--nominal tt=LOW,HIGH --nominal ss_cold=LOW,HIGH ..." and
# STEADY_SOURCE="where from"
STATIC_RUNS := $(BUILD)/static_estimate
STATIC_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
STATIC_OTA := signoff sim signoff/kumrel.toml ota --corner $(STATIC_CORNERS) --samples 30 -j 3 --out $(STATIC_RUNS)/ota
STATIC_COMPARATOR := signoff sim signoff/kumrel.toml comparator --corner $(STATIC_CORNERS) --samples 30 -j 3 \
	--out $(STATIC_RUNS)/comparator
STEADY_NOMINAL ?=
STEADY_SOURCE ?=
.PHONY: static-estimate
static-estimate: layout
	status=0; $(STATIC_OTA) || status=1; $(STATIC_COMPARATOR) || status=1; \
	python3 tools/offset_estimate.py --ota $(STATIC_RUNS)/ota --comparator $(STATIC_RUNS)/comparator \
		$(STEADY_NOMINAL) --nominal-source "$(STEADY_SOURCE)" --command "$(STATIC_OTA)" \
		--command "$(STATIC_COMPARATOR)" --output doc/static_error_estimate.md && exit $$status

# SWEEP ACROSS ONE UNIT STEP (outside CI; design review R1)
# 8.5 to 10 mA in 4 us at the slow corners (VIN 1.62 V), where a saturated share would park VREG
.PHONY: sweep
sweep: $(CIRCUIT)
	status=0; for corner in ss_hot ss_cold; do \
		signoff sim signoff/kumrel.toml sweep --corner $$corner --samples 0 --out $(BUILD)/sweep_$$corner || status=1; \
	done; exit $$status

# WHOLE CIRCUIT
# The main job: droop after the 0.2 to 5 mA step at tt, every clock phase, VIN 1.62 V
.PHONY: all droop test
.DEFAULT_GOAL := droop
all: droop

droop: $(CIRCUIT)
	signoff sim signoff/kumrel.toml droop --corner tt --at vdd=1.62

# What CI runs
# signoff run on every configuration in signoff/, the whole circuit first; the CPU time of the
# runs is printed, since CI must stay within 200 core-minutes
SIGNOFF_CONFIGS := signoff/kumrel.toml $(filter-out signoff/kumrel.toml %.limits.toml,$(wildcard signoff/*.toml))

test: $(CIRCUIT) ctrl-syn test-tools
	@status=0; TIMEFORMAT='signoff CPU: %U s user, %S s system, %R s wall'; \
	time { for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; }; \
	exit $$status
