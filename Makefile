SHELL := /bin/bash
BUILD := build
SCRATCH := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/ctrl)
RTL := rtl/kumrel_ctrl.sv rtl/kumrel_ctrl_cosim.sv

.PHONY: rtl ctrl-syn ctrl-reset test-tools layout

# CONTROLLER FOR D_COSIM
# vlnggen names its output after a .v source only, so a .sv build comes out as .so and is renamed.
rtl: $(BUILD)/kumrel_ctrl.so

$(BUILD)/kumrel_ctrl.so: $(RTL)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module kumrel_ctrl_cosim -Wall $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlnggen/.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	mv $(BUILD)/vlnggen/.so $@

# CONTROLLER NETLIST FOR THE QUIESCENT ESTIMATE
# A plain Yosys mapping on the kit's typical Liberty; the controller's flow is separate
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

ctrl-syn: $(BUILD)/ctrl/kumrel_ctrl_syn.v

$(BUILD)/ctrl/kumrel_ctrl_syn.v: rtl/kumrel_ctrl.sv
	mkdir -p $(BUILD)/ctrl
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/synth.log -p "read_verilog -sv rtl/kumrel_ctrl.sv; \
		synth -top kumrel_ctrl -flatten; dfflibmap -liberty $(LIBERTY_TT); \
		abc -liberty $(LIBERTY_TT); opt_clean; write_verilog -noattr $@"

# RESET TEST IN ICARUS
ctrl-reset:
	mkdir -p $(SCRATCH)
	iverilog -g2012 -Wall -Wno-timescale -o $(SCRATCH)/ctrl_reset.vvp tb/ctrl/kumrel_ctrl_reset_tb.sv rtl/kumrel_ctrl.sv
	vvp -n $(SCRATCH)/ctrl_reset.vvp

# LAYOUT
# One Magic script a drawn cell, each writing build/layout/CELL.mag from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS_DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/kumrel_*.tcl))

layout: $(CELLS_DRAWN:%=$(BUILD)/layout/%.mag)

$(BUILD)/layout/%.mag: layout/%.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 </dev/null \
		|| { cat $(BUILD)/layout/$*.log; exit 1; }
	test -f $@ || { cat $(BUILD)/layout/$*.log; exit 1; }

# MEASUREMENT CODE
test-tools:
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -q -p no:cacheprovider tests

# CORNER CROSSINGS (outside CI)
# Each block's shortest bench at the crossings the sign-off corners leave out; the table is
# written to doc/crossings.md, misses too, and the target then fails if any row missed
.PHONY: crossings
crossings: rtl
	signoff sim crossings/kumrel_crossings.toml unit ota buffer passa comparator ladder clkbuf loop startup \
		--out $(BUILD)/crossings; status=$$?; \
	python3 tools/crossings_table.py crossings/kumrel_crossings.toml $(BUILD)/crossings/spec/values.csv doc/crossings.md \
		&& exit $$status

# SWEEP ACROSS ONE UNIT STEP (outside CI; design review R1)
# 8.5 to 10 mA in 4 us at the slow corners (VIN 1.62 V), where a saturated share would park VREG
.PHONY: sweep
sweep: rtl
	status=0; for corner in ss_hot ss_cold; do \
		signoff sim signoff/kumrel.toml sweep --corner $$corner --samples 0 --out $(BUILD)/sweep_$$corner || status=1; \
	done; exit $$status

# WHOLE CIRCUIT
# The main job: droop after the 0.2 to 5 mA step at tt, every clock phase, VIN 1.62 V
.PHONY: all droop test
.DEFAULT_GOAL := droop
all: droop

droop: rtl
	signoff sim signoff/kumrel.toml droop --corner tt --at vdd=1.62

# What CI runs
# signoff run on every configuration in signoff/, the whole circuit first; the CPU time of the
# runs is printed, since CI must stay within 200 core-minutes
SIGNOFF_CONFIGS := signoff/kumrel.toml $(filter-out signoff/kumrel.toml %.limits.toml,$(wildcard signoff/*.toml))

test: rtl ctrl-syn layout test-tools
	@status=0; TIMEFORMAT='signoff CPU: %U s user, %S s system, %R s wall'; \
	time { for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; }; \
	exit $$status
