* KUMREL analog loop gain: units off (reset), load on the analog share, Tian probe at OTA INP

*---- Include ----
.include $ROOT/tb/decap.spice

*---- Parameters ----
.param ishare = 40e-6
* VIN and VREF source resistance
.param rsupply = 0.2
.param rref = 100

*---- Force ----
* supply, reference and bias from the bench
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin {rsupply}
VREFERENCE reference 0 {vref}
RREFERENCE reference vref {rref}
IBIAS supply ibias {ibias}
* load: the analog share plus whatever the off units leak (set after a first operating point)
ILOAD vreg 0 {ishare}
* ammeter on the units' common VREG
VUNITS vreg vreg_units 0
* Tian probe: vreg drives, the OTA's INP listens
VPROBE vreg inp dc 0 ac 0
IPROBE 0 vreg dc 0 ac 0

*---- DUT ----
XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTA vin 0 inp t120f ota_out obal ibias vbn kumrel_ota
XBUFFER vin 0 ota_out obal vg vbn sat kumrel_buffer
XPASSA vin vg vreg kumrel_passa
XDECAP vreg 0 bench_decap
* 16 power units, off while the controller is in reset
XUNIT1 vin 0 0 vreg_units kumrel_unit
XUNIT2 vin 0 0 vreg_units kumrel_unit
XUNIT3 vin 0 0 vreg_units kumrel_unit
XUNIT4 vin 0 0 vreg_units kumrel_unit
XUNIT5 vin 0 0 vreg_units kumrel_unit
XUNIT6 vin 0 0 vreg_units kumrel_unit
XUNIT7 vin 0 0 vreg_units kumrel_unit
XUNIT8 vin 0 0 vreg_units kumrel_unit
XUNIT9 vin 0 0 vreg_units kumrel_unit
XUNIT10 vin 0 0 vreg_units kumrel_unit
XUNIT11 vin 0 0 vreg_units kumrel_unit
XUNIT12 vin 0 0 vreg_units kumrel_unit
XUNIT13 vin 0 0 vreg_units kumrel_unit
XUNIT14 vin 0 0 vreg_units kumrel_unit
XUNIT15 vin 0 0 vreg_units kumrel_unit
XUNIT16 vin 0 0 vreg_units kumrel_unit
.nodeset v(vreg)=1.2 v(inp)=1.2

*---- Save ----
.save i(VUNITS) v(vreg) v(inp) v(vin) v(ota_out) i(VPROBE) v(xbuffer.tail) v(xbuffer.source_in) v(xbuffer.source_bal)

.control
* OPERATING POINT
* The off units leak up to 0.15 mA at ff_hot; the load takes it on top of the share.
op
let share = @ILOAD[dc]
let leak = -i(VUNITS)
set share_value = "$&share"
set leak_value = "$&leak"
if leak gt 0
  let load = share + leak
  alter ILOAD dc = $&load
  op
end
echo unit_leak_ua = $leak_value
let vin_op = v(vin)
let vreg_op = v(vreg)
let out_op = v(ota_out)
let drop_in = v(xbuffer.source_in) - v(xbuffer.tail)
let drop_bal = v(xbuffer.source_bal) - v(xbuffer.tail)
* unequal degeneration: OBAL side 7.5 kOhm, IN side 1 kOhm (0.8 um of the same strip)
let leg = (drop_bal / 7.5) / (drop_in / 1.05 + drop_bal / 7.5)
* full share about 3 mA
let demand = $share_value / 3e-3
let headroom = min(out_op, vin_op - out_op)
echo vreg_op_v = $&vreg_op
echo ota_out_v = $&out_op
echo leg_fraction = $&leg
let active = 1
if headroom lt 0.1
  echo OTA OUT within 100 mV of a rail: the loop is not active here
  let active = 0
end
* A linear buffer carries ishare / full share of its tail on the OBAL side (1.3% at 40 uA),
* so the leg is held to a tenth of that: at zero it has fallen to its minimum share.
if leg lt 0.1 * demand
  echo transconductor OBAL leg under a tenth of its share of the tail: minimum share reached
  let active = 0
end
set active_flag = "$&active"

* TIAN PROBE: voltage pass, then current pass
alter VPROBE acmag = 1
alter IPROBE acmag = 0
ac dec 40 10 1e9
let vv = v(vreg)
let vi = i(vprobe)
set voltage_pass = $curplot
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 40 10 1e9
let iv = v(vreg)
let ii = i(vprobe)
let vv = {$voltage_pass}.vv
let vi = {$voltage_pass}.vi
let loop_gain = -1/(1-1/(2*(ii*vv-vi*iv)+vv+ii))
let gain = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
meas ac gain_low find gain at=100
meas ac ugb when gain=0 fall=1
meas ac phase_ugb find phase when gain=0 fall=1
let pm = 180 + phase_ugb
if $active_flag = 0
  let pm = 0
end
echo pm_deg = $&pm
echo ugb_hz = $&ugb
echo gain_db = $&gain_low
.endc
.end
