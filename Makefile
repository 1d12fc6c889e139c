BUILD := build
SCRATCH := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/ctrl)
RTL := rtl/kumrel_ctrl.sv rtl/kumrel_ctrl_cosim.sv

.PHONY: rtl ctrl-syn ctrl-reset test-tools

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

# MEASUREMENT CODE
test-tools:
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -q -p no:cacheprovider tests

# WHOLE CIRCUIT
# The main job: droop after the 0.2 to 5 mA step at tt, every clock phase, VIN 1.62 V
.PHONY: all droop test
.DEFAULT_GOAL := droop
all: droop

droop: rtl
	signoff sim signoff/kumrel.toml droop --corner tt --at vdd=1.62

# What CI runs
test: rtl ctrl-syn test-tools
	signoff run signoff/kumrel.toml
