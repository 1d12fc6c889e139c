* KUMREL controller in d_cosim with its bridges: lo, hi and SAT steps of whole and half units

* PARAMETERS
.param vdd = 1.8
.param tclk = 5n
.param tedge = 50p
.csparam vdd = {vdd}

* FORCE
* 200 MHz clock, first rise at 2.5 ns
VCLK clk_ctrl 0 PULSE(0 {vdd} 2.5n {tedge} {tedge} {tclk/2-tedge} {tclk})
* Reset released at 21 ns, away from a clock edge
VRST rst_n 0 PWL(0 0 21n 0 21.1n {vdd})
* Comparator latches change 0.5 ns after CLK rise
* lo burst over five falling edges (35 to 55 ns)
VLO lo 0 PWL(0 0 33n 0 33.1n {vdd} 58n {vdd} 58.1n 0)
* hi burst over three falling edges (85 to 95 ns): sheds half a unit on the first only (one shed in
* three edges), 5 to 4.5 units
VHI hi 0 PWL(0 0 83n 0 83.1n {vdd} 98n {vdd} 98.1n 0)
* mid with the lo burst, then with SAT over ten falling edges (110 to 155 ns)
VMID mid 0 PWL(0 0 33n 0 33.1n {vdd} 58n {vdd} 58.1n 0 108n 0 108.1n {vdd} 158n {vdd} 158.1n 0)
* SAT from 108 ns to the end; mid drops at 158 ns. The add after K cycles is half a unit, 4.5 to 5
VSAT sat 0 PWL(0 0 108n 0 108.1n {vdd})

* DUT
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
* The output delay is the top's: the routed controller's clock-to-en path at the slow corner
.model ctrl d_cosim simulation="build/kumrel_ctrl.so" delay=2.5n
ACTRL_IN [clk_ctrl rst_n lo mid hi sat] [clk_d rst_n_d lo_d mid_d hi_d sat_d] ctrl_in
ACTRL [clk_d rst_n_d lo_d mid_d hi_d sat_d]
+ [enh_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] ctrl
ACTRL_OUT [enh_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [en_half en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0] ctrl_out

* SAVE
.save v(clk_ctrl) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9)
+ v(en10) v(en11) v(en12) v(en13) v(en14) v(en15) v(en_half)

.control
tran 10p 200n
let vhalf = vdd / 2
let nunits = (v(en0) + v(en1) + v(en2) + v(en3) + v(en4) + v(en5) + v(en6) + v(en7) + v(en8)
+ + v(en9) + v(en10) + v(en11) + v(en12) + v(en13) + v(en14) + v(en15) + 0.5 * v(en_half)) / vdd
meas tran units_reset find nunits at=30n
meas tran units_after_lo find nunits at=75n
meas tran units_after_hi find nunits at=105n
meas tran units_before_sat find nunits at=144n
meas tran units_after_sat find nunits at=195n
meas tran gate_delay trig v(clk_ctrl) val=vhalf fall=7 targ v(en0) val=vhalf rise=1
let gate_delay_ns = gate_delay * 1e9
echo "gate_delay_ns = $&gate_delay_ns"
.endc
.end
