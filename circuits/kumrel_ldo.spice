* kumrel_ldo: the whole hybrid LDO, leaf blocks and the co-simulated controller
.subckt kumrel_ldo VIN VSS VREG VREF IBIAS CLK RST_N

* REFERENCE LADDER
XLADDER VREF VSS t122 t120 t114 t120f kumrel_ladder

* ANALOG LOOP
* OTA on the filtered 1.20 V tap so MID's kickback stays off its reference
XOTA VIN VSS VREG t120f ota_out obal IBIAS vbn kumrel_ota
XBUFFER VIN VSS ota_out obal vg vbn sat VREG kumrel_buffer
XPASSA VIN vg VREG kumrel_passa

* CLOCK AND COMPARATORS
XCLKBUF VIN VSS CLK sat clk_int clk_mid kumrel_clkbuf
XLO VIN VSS clk_int t114 VREG lo lo_b kumrel_comparator
XMID VIN VSS clk_mid t120 VREG mid mid_b kumrel_comparator
* HI bounds the static error, so it gets the fine cell
XHI VIN VSS clk_int VREG t122 hi hi_b kumrel_comparator_fine
* Controller clock pin: the gate latch and the clock gate, 3.5 fF in the typical Liberty, taken as 5 fF
XCKPIN VSS clk_int VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONTROLLER
* Bridges switch at VIN/2. The 2.5 ns output delay is the controller's clock-to-en path (R6):
* the routed controller (make ctrl-flow, stock OpenROAD flow, 5% derate) gives CLK fall to en
* 2.10 to 2.54 ns at the slow Liberty corner and 0.74 to 0.93 ns at the fast one; with the output
* bridge's 100 ps edge, en crosses VIN/2 2.55 ns after CLK falls. The deck cannot tell the
* process corner, so every corner takes the slow figure, the one that binds the droop.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model ctrl d_cosim simulation="$ROOT/build/kumrel_ctrl.so" delay=2.5n
ACTRL_IN [clk_int RST_N lo mid hi sat] [clk_d rst_n_d lo_d mid_d hi_d sat_d] ctrl_in
* The first output is the half unit's enable, then en[15:0]
ACTRL [clk_d rst_n_d lo_d mid_d hi_d sat_d]
+ [enh_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] ctrl
ACTRL_OUT [enh_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [en_half en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0] ctrl_out

* POWER UNITS
* Sixteen whole units and the half unit, which SAT and HI move (U1): 16.5 units in all
XUHALF VIN VSS en_half VREG kumrel_unit_half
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
XWIRES ota_out obal vg vbn t122 t120 t114 t120f clk_int clk_mid lo mid hi sat VSS kumrel_wires

.ends

* kumrel_wires: estimated wire loads of the nets between blocks, kept when the blocks are drawn
* (the top level is not). The loop and start-up benches, which wire the analog blocks
* themselves, load the same nets with it.
.subckt kumrel_wires OUT OBAL VG VBN T122 T120 T114 T120F CLK CLKM LO MID HI SAT VSS

* ANALOG LOOP
* About 40 um of met1 or met2 between OTA and buffer, 0.12 fF/um with fringe
CW_OUT OUT VSS 5f
CW_OBAL OBAL VSS 5f
* The buffer's diode to PASSA's gate rail, 2 um wide over PASSA's 22 um
CW_VG VG VSS 20f
* Bias line from the OTA's diode to the buffer's tails
CW_VBN VBN VSS 10f

* TAPS
* Ladder to the comparator inputs and the OTA, next to 40 to 60 pF of tap capacitance
CW_T122 T122 VSS 10f
CW_T120 T120 VSS 10f
CW_T114 T114 VSS 10f
CW_T120F T120F VSS 5f

* CLOCK AND FLAGS
* Clock spine to the comparators and controller, and the flags to the controller
CW_CLK CLK VSS 15f
CW_CLKM CLKM VSS 5f
CW_LO LO VSS 5f
CW_MID MID VSS 5f
CW_HI HI VSS 5f
CW_SAT SAT VSS 5f

.ends
