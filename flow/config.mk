export DESIGN_NAME = kumrel_ctrl
export DESIGN_NICKNAME = kumrel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KUMREL_ROOT)/rtl/kumrel_ctrl.sv
export SDC_FILE = $(KUMREL_ROOT)/flow/kumrel_ctrl.sdc

# CORNERS
# The flow repairs both corners; the slow Liberty is the kit's hottest at 1.60 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# About 75 cells; the die leaves room for the stock power grid's straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# CLOCK TREE AND PORTS
# No delay buffers to balance the free clock's sinks against the gated ones: the synchroniser
# and the enable latch gain from an early clock, and the balancing put 0.45 ns on them at the
# slow corner. No port buffers: each input feeds a few gates and each en one unit's driver, and
# a buffer adds 0.2 ns there
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
export DONT_BUFFER_PORTS = 1

# RUN
export NUM_CORES = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
