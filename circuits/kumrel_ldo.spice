* kumrel_ldo: the whole hybrid LDO, leaf blocks and the co-simulated controller
.subckt kumrel_ldo VIN VSS VREG VREF IBIAS CLK RST_N

* REFERENCE LADDER
XLADDER VREF VSS t122 t120 t114 t120f kumrel_ladder

* ANALOG LOOP
* OTA on the filtered 1.20 V tap so MID's kickback stays off its reference
XOTA VIN VSS VREG t120f ota_out obal IBIAS vbn kumrel_ota
XBUFFER VIN VSS ota_out obal vg vbn sat kumrel_buffer
XPASSA VIN vg VREG kumrel_passa

* CLOCK AND COMPARATORS
XCLKBUF VIN VSS CLK clk_int kumrel_clkbuf
XLO VIN VSS clk_int t114 VREG lo lo_b kumrel_comparator
XMID VIN VSS clk_int t120 VREG mid mid_b kumrel_comparator
* HI bounds the static error, so it gets the fine cell
XHI VIN VSS clk_int VREG t122 hi hi_b kumrel_comparator_fine
* Controller clock pin: the gate latch and the clock gate, 3.5 fF in the typical Liberty, taken as 5 fF
XCKPIN VSS clk_int VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONTROLLER
* Bridges switch at VIN/2. The 1 ns output delay stands for the clock-to-gate path until
* the controller's flow times it.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model ctrl d_cosim simulation="$ROOT/build/kumrel_ctrl.so" delay=1n
ACTRL_IN [clk_int RST_N lo mid hi sat] [clk_d rst_n_d lo_d mid_d hi_d sat_d] ctrl_in
ACTRL [clk_d rst_n_d lo_d mid_d hi_d sat_d]
+ [en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] ctrl
ACTRL_OUT [en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0] ctrl_out

* POWER UNITS
XU0 VIN VSS en0 VREG kumrel_unit
XU1 VIN VSS en1 VREG kumrel_unit
XU2 VIN VSS en2 VREG kumrel_unit
XU3 VIN VSS en3 VREG kumrel_unit
XU4 VIN VSS en4 VREG kumrel_unit
XU5 VIN VSS en5 VREG kumrel_unit
XU6 VIN VSS en6 VREG kumrel_unit
XU7 VIN VSS en7 VREG kumrel_unit
XU8 VIN VSS en8 VREG kumrel_unit
XU9 VIN VSS en9 VREG kumrel_unit
XU10 VIN VSS en10 VREG kumrel_unit
XU11 VIN VSS en11 VREG kumrel_unit
XU12 VIN VSS en12 VREG kumrel_unit
XU13 VIN VSS en13 VREG kumrel_unit
XU14 VIN VSS en14 VREG kumrel_unit
XU15 VIN VSS en15 VREG kumrel_unit

* WIRE LOAD ESTIMATES
* Clock spine to the comparators and controller, and the comparator outputs to the controller
CW_CLK clk_int VSS 15f
CW_LO lo VSS 5f
CW_MID mid VSS 5f
CW_HI hi VSS 5f
CW_SAT sat VSS 5f

.ends
