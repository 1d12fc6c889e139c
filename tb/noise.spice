* KUMREL output noise of the analog loop at 5 mA, from .noise at the operating point

* INCLUDE
.include $ROOT/tb/decap.spice
* The top level, for its wire loads between blocks
.include $ROOT/circuits/kumrel_ldo.spice

* OPTIONS
* This deck does not include the harness, so KLU (which breaks .noise) is never set here

* PARAMETERS
.param iload = 5m
* Units on: the controller leaves three on at 5 mA at tt (psr bench)
.param units = 3
* and the half unit off (half = 1 sets it on)
.param half = 0
.param rsupply = 0.05
.param rref = 10

* FORCE
* supply, reference and bias from the bench; the reference and bias sources are noiseless
VSUPPLY supply 0 dc {vdd} ac 1
RSUPPLY supply vin {rsupply}
VREFERENCE reference 0 {vref}
RREFERENCE reference vref {rref}
IBIAS supply ibias {ibias}
ILOAD vreg 0 {iload}
* ammeter on PASSA's feed: the analog share
VPASSA vin vin_passa 0

* UNIT ENABLES
VEN1 en1 0 {units >= 1 ? vdd : 0}
VEN2 en2 0 {units >= 2 ? vdd : 0}
VEN3 en3 0 {units >= 3 ? vdd : 0}
VEN4 en4 0 {units >= 4 ? vdd : 0}
VEN5 en5 0 {units >= 5 ? vdd : 0}
VEN6 en6 0 {units >= 6 ? vdd : 0}
VEN7 en7 0 {units >= 7 ? vdd : 0}
VEN8 en8 0 {units >= 8 ? vdd : 0}
VEN9 en9 0 {units >= 9 ? vdd : 0}
VEN10 en10 0 {units >= 10 ? vdd : 0}
VEN11 en11 0 {units >= 11 ? vdd : 0}
VEN12 en12 0 {units >= 12 ? vdd : 0}
VEN13 en13 0 {units >= 13 ? vdd : 0}
VEN14 en14 0 {units >= 14 ? vdd : 0}
VEN15 en15 0 {units >= 15 ? vdd : 0}
VEN16 en16 0 {units >= 16 ? vdd : 0}
VENH en_half 0 {half >= 1 ? vdd : 0}

* DUT
XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTA vin 0 vreg t120f ota_out obal ibias vbn kumrel_ota
XBUFFER vin 0 ota_out obal vg vbn sat vreg kumrel_buffer
XPASSA vin_passa vg vreg kumrel_passa
XDECAP vreg 0 bench_decap
* Wire loads of the top level on the analog nets and taps (no clock or flags here)
XWIRES ota_out obal vg vbn t122 t120 t114 t120f 0 0 0 0 0 0 0 kumrel_wires
XUNIT1 vin 0 en1 vreg kumrel_unit
XUNIT2 vin 0 en2 vreg kumrel_unit
XUNIT3 vin 0 en3 vreg kumrel_unit
XUNIT4 vin 0 en4 vreg kumrel_unit
XUNIT5 vin 0 en5 vreg kumrel_unit
XUNIT6 vin 0 en6 vreg kumrel_unit
XUNIT7 vin 0 en7 vreg kumrel_unit
XUNIT8 vin 0 en8 vreg kumrel_unit
XUNIT9 vin 0 en9 vreg kumrel_unit
XUNIT10 vin 0 en10 vreg kumrel_unit
XUNIT11 vin 0 en11 vreg kumrel_unit
XUNIT12 vin 0 en12 vreg kumrel_unit
XUNIT13 vin 0 en13 vreg kumrel_unit
XUNIT14 vin 0 en14 vreg kumrel_unit
XUNIT15 vin 0 en15 vreg kumrel_unit
XUNIT16 vin 0 en16 vreg kumrel_unit
XUHALF vin 0 en_half vreg kumrel_unit_half
.nodeset v(vreg)=1.2

* RESISTOR CHECK
* Two ladder segments in series across 1.3 V: the noise at their middle must be the thermal noise
* of the two in parallel, or the ladder's share of the estimate is missing
VRTEST rtest_top 0 dc 1.3 ac 1
XRTEST1 rtest_top rtest 0 sky130_fd_pr__res_high_po W=1.41 L=4.69
XRTEST2 rtest 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.69

.control
* OPERATING POINT
op
let vreg_op = v(vreg)
let out_op = v(ota_out)
let vin_op = v(vin)
let share_ua = i(VPASSA) * 1e6
echo vreg_op_v = $&vreg_op
echo ota_out_v = $&out_op
echo ishare_ua = $&share_ua
* The estimate stands only with the analog loop active: the share between 40 uA and 2.5 mA and
* OTA OUT at least 100 mV from its rails
let headroom = min(out_op, vin_op - out_op)
let active = 1
if headroom lt 0.1
  echo OTA OUT within 100 mV of a rail: the loop is not active
  let active = 0
end
if share_ua lt 40
  echo analog share under 40 uA: the loop is not active
  let active = 0
end
if share_ua gt 2500
  echo analog share over 2.5 mA: the loop is near its full share
  let active = 0
end
set active_flag = "$&active"

* RESISTOR CHECK
let rtest_current = abs(i(VRTEST))
let rtest_upper = (1.3 - v(rtest)) / rtest_current
let rtest_lower = v(rtest) / rtest_current
let rtest_value = rtest_upper * rtest_lower / (rtest_upper + rtest_lower)
* 27 C: the estimate is made at tt
let thermal = sqrt(4 * 1.380649e-23 * 300.15 * rtest_value)
set op_plot = $curplot
* noise leaves its totals current and its spectrum one plot back
noise v(rtest) VRTEST dec 10 1k 10k
setplot previous
let resistor_ratio = onoise_spectrum[0] / {$op_plot}.thermal
echo resistor_noise_ratio = $&resistor_ratio

* OUTPUT NOISE
* Integrated from 10 kHz to 100 MHz
noise v(vreg) VSUPPLY dec 20 10k 100meg
let total_uv = onoise_total * 1e6
if $active_flag = 0
  let total_uv = 0
end
echo noise_uvrms = $&total_uv
setplot previous
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
.endc
.end
