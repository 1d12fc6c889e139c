# CLOCK
# 200 MHz from the clock buffer's inverter chain
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.15 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR FLAGS
# lo, mid and hi come from the comparators' SR latches after CLK rises: at most 1 ns at ss_hot
# (comparator cell benches, 10 mV overdrive), and no sooner than 0.1 ns
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {lo mid hi}]
set_input_delay -clock clk -max 1.0 [get_ports {lo mid hi}]
set_input_delay -clock clk -min 0.1 [get_ports {lo mid hi}]

# ASYNCHRONOUS INPUTS
# SAT only reaches the first synchroniser flip-flop. Reset is asynchronous and is released
# away from a clock edge by the system, so its recovery and removal are not timed here.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {sat rst_n}]
set_input_delay -clock clk 0 [get_ports {sat rst_n}]
set_false_path -from [get_ports {sat rst_n}]

# UNIT ENABLES
# Nothing samples en: each drives one unit's gate inverter (about 5 fF) and its wire. It must
# settle within one register period, before the next step. How long it takes after CLK falls is
# a figure of the loop, which the co-simulation's output bridge carries, not a constraint here
set_load 0.01 [get_ports en*]
set_output_delay -clock clk -clock_fall -max 0 [get_ports en*]
set_output_delay -clock clk -clock_fall -min 0 [get_ports en*]
