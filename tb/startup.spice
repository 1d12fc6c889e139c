* KUMREL analog loop start-up: VIN from 0 in 1 us, zero load, units off (reset)

* INCLUDE
.include $ROOT/tb/decap.spice
* The top level, for its wire loads between blocks
.include $ROOT/circuits/kumrel_ldo.spice

* OPTIONS
* Gear integration: with the trapezoidal rule the capacitive part of i(VPASSA) rings from step to
* step (0.6 uA peak to peak at ss_cold) while no node moves
.options method=gear

* PARAMETERS
.param rsupply = 0.2
.param rref = 100
.param tramp = 1u
.param tstop = 4u
* Designed minimum of the analog share at zero demand: 16 times the VG diode's 50 nA from VBN
.param bias_minimum = 0.8e-6
.csparam bias_minimum = {bias_minimum}

* FORCE
* VIN ramp, 0 to vdd in 1 us after 100 ns at zero
VSUPPLY supply 0 pwl(0 0 100n 0 {100n + tramp} {vdd})
RSUPPLY supply vin {rsupply}
VREFERENCE reference 0 {vref}
RREFERENCE reference vref {rref}
IBIAS supply ibias {ibias}

* DUT
XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTA vin 0 vreg t120f ota_out obal ibias vbn kumrel_ota
XBUFFER vin 0 ota_out obal vg vbn sat vreg kumrel_buffer
* PASSA through its own ammeter: its current is 16 times the VG diode's, the buffer's bias
VPASSA vin vin_passa 0
XPASSA vin_passa vg vreg kumrel_passa
XDECAP vreg 0 bench_decap
* Wire loads of the top level on the analog nets and taps (no clock or flags here)
XWIRES ota_out obal vg vbn t122 t120 t114 t120f 0 0 0 0 0 0 0 kumrel_wires
* 16 power units and the half unit, off while the controller is in reset
XUNIT1 vin 0 0 vreg kumrel_unit
XUNIT2 vin 0 0 vreg kumrel_unit
XUNIT3 vin 0 0 vreg kumrel_unit
XUNIT4 vin 0 0 vreg kumrel_unit
XUNIT5 vin 0 0 vreg kumrel_unit
XUNIT6 vin 0 0 vreg kumrel_unit
XUNIT7 vin 0 0 vreg kumrel_unit
XUNIT8 vin 0 0 vreg kumrel_unit
XUNIT9 vin 0 0 vreg kumrel_unit
XUNIT10 vin 0 0 vreg kumrel_unit
XUNIT11 vin 0 0 vreg kumrel_unit
XUNIT12 vin 0 0 vreg kumrel_unit
XUNIT13 vin 0 0 vreg kumrel_unit
XUNIT14 vin 0 0 vreg kumrel_unit
XUNIT15 vin 0 0 vreg kumrel_unit
XUNIT16 vin 0 0 vreg kumrel_unit
XUHALF vin 0 0 vreg kumrel_unit_half

* SAVE
.save v(vin) v(vreg) i(VPASSA)

.control
tran 2n 4u 0 2n
let bias = i(VPASSA)
let vin_top = vecmax(v(vin))
let vin90 = 0.9 * vin_top
meas tran t90 when v(vin)=vin90 rise=1
* final value: mean over the last 500 ns
meas tran bias_final avg bias from=3.5u to=4u
let outside = abs(bias - bias_final) gt 0.1 * bias_final
let t_outside = time * outside
let t_last = vecmax(t_outside)
let settle = (t_last - t90) * 1e9
if settle lt 0
  let settle = 0
end
let final_ua = bias_final * 1e6
echo share_final_ua = $&final_ua
if bias_final lt bias_minimum
  echo buffer bias settled under its designed minimum: start-up failed
  let settle = 4000
end
if t_last gt 3.4e-6
  echo buffer bias still outside 10% of its final value at the end of the run
  let settle = 4000
end
echo t_start_ns = $&settle
.endc
.end
