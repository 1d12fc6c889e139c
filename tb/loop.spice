* KUMREL analog loop gain: units off (reset), load on the analog share, Tian probe at OTA INP

* INCLUDE
.include $ROOT/tb/decap.spice
* The top level, for its wire loads between blocks
.include $ROOT/circuits/kumrel_ldo.spice

* PARAMETERS
.param ishare = 40e-6
* atfull = 1: ishare is ignored and the loop runs at 95% of the corner's full share
.param atfull = 0
.csparam atfull = {atfull}
* attrip = 1: ishare is ignored and the loop runs at the corner's own SAT trip, the most share
* it carries in steady state before the half unit is added (U1, U3)
.param attrip = 0
.csparam attrip = {attrip}
* full share: the share with VREG held at 1.14 V, LO's trip, the bottom of the band (U3)
.param vfull = 1.14
* VIN and VREF source resistance
.param rsupply = 0.2
.param rref = 100

* FORCE
* supply, reference and bias from the bench
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin {rsupply}
VREFERENCE reference 0 {vref}
RREFERENCE reference vref {rref}
IBIAS supply ibias {ibias}
* load: the analog share plus whatever the off units leak (set after a first operating point)
ILOAD vreg 0 {ishare}
* ammeter on the units' common VREG, and on PASSA's feed
VUNITS vreg vreg_units 0
VPASSA vin vin_passa 0
* DC hold on VREG through 1 GH: it sets the operating point (the loop has a second one with
* VREG near VIN, found at ff_hot 40 uA, that a free operating point can fall into) and is open
* from 10 Hz up. The deck moves it to the VREG where it carries no current.
VHOLD hold 0 {vfull}
LHOLD hold vreg 1e9
* Tian probe: vreg drives, the OTA's INP listens
VPROBE vreg inp dc 0 ac 0
IPROBE 0 vreg dc 0 ac 0

* DUT
XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTA vin 0 inp t120f ota_out obal ibias vbn kumrel_ota
XBUFFER vin 0 ota_out obal vg vbn sat vreg kumrel_buffer
XPASSA vin_passa vg vreg kumrel_passa
XDECAP vreg 0 bench_decap
* Wire loads of the top level on the analog nets and taps (no clock or flags here)
XWIRES ota_out obal vg vbn t122 t120 t114 t120f 0 0 0 0 0 0 0 kumrel_wires
* 16 power units and the half unit, off while the controller is in reset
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
XUHALF vin 0 0 vreg_units kumrel_unit_half
.nodeset v(vreg)=1.2 v(inp)=1.2

* SAVE
.save i(VUNITS) i(VPASSA) i(VHOLD) v(vreg) v(inp) v(vin) v(ota_out) v(sat) i(VPROBE) v(xbuffer.tail) v(xbuffer.source_in) v(xbuffer.source_bal)

.control
* OPERATING POINT
* VREG swept under the hold; the point is where the hold carries no current. The off units
* leak up to 0.15 mA at ff_hot, so the load is the share plus their leakage there.
set found_flag = 1
let share = @ILOAD[dc]
set share_value = "$&share"
if atfull gt 0
  op
  let full_share = i(VPASSA)
  let full_ua = full_share * 1e6
  echo full_share_ua = $&full_ua
  let share = 0.95 * full_share
  set share_value = "$&share"
end
* SAT's trip: VREG lowered under the hold from 1.25 to 1.14 V raises the share through the trip;
* the last rise is taken, as in the buffer bench (the replica's start can pulse SAT)
if attrip gt 0
  dc VHOLD 1.25 1.14 -1m
  let sat_rel = v(sat) - v(vin) / 2
  meas dc share_trip find i(VPASSA) when sat_rel=0 rise=last
  let trip_ua = share_trip * 1e6
  echo trip_share_ua = $&trip_ua
  set share_value = "$&share_trip"
end
alter ILOAD dc = $share_value
* The off units' leakage with VREG held at 1.2 V
alter VHOLD dc = 1.2
op
let leak_hold = -i(VUNITS)
let load = $share_value + leak_hold
if leak_hold lt 0
  let load = $share_value
end
set load_value = "$&load"
alter ILOAD dc = $load_value
* VREG where the hold carries nothing: 2 mV steps from 1.1 to 1.3 V, then 0.05 mV steps over
* 4 mV around the last crossing (the hold current is steep there, and the operating share
* moves by about 3% of the full share for each 0.5 mV of VREG)
dc VHOLD 1.1 1.3 2m
let hold = i(VHOLD)
let hold_top = vecmax(hold)
let hold_bottom = vecmin(hold)
if hold_top * hold_bottom gt 0
  echo the share cannot meet the load between 1.1 and 1.3 V: no operating point
  set found_flag = 0
  set vreg_value = "1.2"
else
  meas dc vreg_coarse find v(vreg) when i(VHOLD)=0 cross=last
  let fine_low = vreg_coarse - 2m
  let fine_high = vreg_coarse + 2m
  set fine_low_value = "$&fine_low"
  set fine_high_value = "$&fine_high"
  dc VHOLD $fine_low_value $fine_high_value 0.05m
  meas dc vreg_hold find v(vreg) when i(VHOLD)=0 cross=last
  set vreg_value = "$&vreg_hold"
end
alter VHOLD dc = $vreg_value
op
let ishare_ua = $share_value * 1e6
echo ishare_ua = $&ishare_ua
let leak_ua = ($load_value - $share_value) * 1e6
echo unit_leak_ua = $&leak_ua
let vin_op = v(vin)
let vreg_op = v(vreg)
let out_op = v(ota_out)
let drop_in = v(xbuffer.source_in) - v(xbuffer.tail)
let drop_bal = v(xbuffer.source_bal) - v(xbuffer.tail)
echo vreg_op_v = $&vreg_op
echo ota_out_v = $&out_op

* ACTIVITY
* The point counts (else pm_deg = 0) only if all three hold:
* 1. the share meets the load with VREG between 1.1 and 1.3 V (above);
* 2. OTA OUT is at least 100 mV from VSS and from VIN, so the OTA is not clipped;
* 3. the buffer's OBAL-side leg carries at least 0.1 x ishare / 3 mA of the transconductor's
*    tail. A linear transconductor would carry ishare / full share (about 3 mA) of it, so a
*    leg under a tenth of that means the share sits at its floor (minimum share and mirror
*    bleed) and no longer follows OUT. The leg is read from the two degeneration drops, with
*    RB / RA = 2.81 (res_high_po W 0.35, L 4 and 0.8: 4.94 and 1.76 kOhm at tt, one layer,
*    so the ratio holds over corners).
let leg = (drop_bal / 2.81) / (drop_in + drop_bal / 2.81)
let demand = $share_value / 3e-3
let headroom = min(out_op, vin_op - out_op)
echo leg_fraction = $&leg
let active = $found_flag
if headroom lt 0.1
  echo OTA OUT within 100 mV of a rail: the loop is not active here
  let active = 0
end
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
* Loop gain and phase for the datasheet's plots; nothing here is judged
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase
meas ac gain_low find gain at=100
meas ac ugb when gain=0 fall=1
meas ac phase_ugb find phase when gain=0 fall=1
meas ac phase_low find phase at=100
let pm = 180 + phase_ugb
if $active_flag = 0
  let pm = 0
end
* The held operating point would hide a loop of the wrong sign: its gain then starts near
* 180 degrees, and 180 plus the phase at crossover is no margin at all.
let phase_low_size = abs(phase_low)
if phase_low_size gt 30
  echo loop gain phase at 100 Hz is not near 0 degrees: the feedback is not negative
  let pm = 0
end
echo pm_deg = $&pm
echo ugb_hz = $&ugb
echo gain_db = $&gain_low
.endc
.end
