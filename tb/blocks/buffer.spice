* kumrel_buffer shares: full and minimum share, SAT trip against the half unit, own current at 0.1 mA, band of the loop

* PARAMETERS
.param rsupply = 0.2
.param rdrive = 1k
.param rref = 100

* FORCE
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin {rsupply}
* separate feeds so the buffer's own current reads alone
VPASSA vin vin_passa 0
VBUFFER vin vin_buffer 0
IBIAS supply ibias {ibias}
* OTA held balanced: it only supplies OBAL and VBN
VINPUT input 0 1.2
* IN driven from the bench, swept from 0.5 V under OBAL up to VIN
VDRIVE drive 0 1.2
RDRIVE drive in {rdrive}
VREG vreg 0 1.2
* One power unit and the half unit at VREG 1.2 V: SAT is referred to the half unit, the
* register's step at SAT (U1)
VUNIT vreg_unit 0 1.2
VHALF vreg_half 0 1.2

* CLOSED LOOP
* A second copy with the OTA on VREG against T120F; VREG forced and swept, so the share
* against VREG is the band in which the analog loop regulates with no unit on.
VREFERENCE reference 0 {vref}
RREFERENCE reference vref {rref}
IBIASLOOP supply ibias_loop {ibias}
VLOOP vin vin_loop 0
VFORCE vreg_loop 0 1.2

* DUT
XOTA vin 0 input input ota_out obal ibias vbn kumrel_ota
XBUFFER vin_buffer 0 in obal vg vbn sat vreg kumrel_buffer
XPASSA vin_passa vg vreg kumrel_passa
XUNIT vin 0 vin vreg_unit kumrel_unit
XHALF vin 0 vin vreg_half kumrel_unit_half

XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTALOOP vin 0 vreg_loop t120f out_loop obal_loop ibias_loop vbn_loop kumrel_ota
XBUFFERLOOP vin 0 out_loop obal_loop vg_loop vbn_loop sat_loop vreg_loop kumrel_buffer
XPASSALOOP vin_loop vg_loop vreg_loop kumrel_passa

* SAVE
.save i(VUNIT) i(VHALF) i(VREG) i(VPASSA) i(VBUFFER) v(obal) v(in) v(sat) v(vin) i(VLOOP) v(vreg_loop)

.control
* DRIVEN: IN swept down from VIN with VREG at 1.2 V, so the share rises through SAT's trip
op
let obal_op = v(obal)
let vin_op = v(vin)
let iu = i(VUNIT)
let ih = i(VHALF)
let start = obal_op - 0.5
set start_value = "$&start"
set stop_value = "$&vin_op"
set iu_value = "$&iu"
set ih_value = "$&ih"
echo obal_v = $&obal_op
* 20 mV steps over the whole range, then 1 mV steps over 50 mV around SAT's last rise and
* around the 0.1 mA share (each point of the extracted buffer's sweep costs about 0.15 s)
dc VDRIVE $stop_value $start_value -20m
let share = i(VREG)
let buffer = i(VBUFFER)
meas dc full_share max share
meas dc min_share min share
let sat_level = v(vin) / 2
let sat_rel = v(sat) - sat_level
* SAT's last rise: the replica's start can give a short pulse where it turns on
meas dc in_trip find v(in) when sat_rel=0 rise=last
meas dc in_01ma find v(in) when share=100e-6 cross=1
let full_ma = full_share * 1e3
let min_ua = min_share * 1e6
let fine_top = in_trip + 25m
let fine_bottom = in_trip - 25m
let low_top = in_01ma + 25m
let low_bottom = in_01ma - 25m
set full_value = "$&full_share"
set min_value = "$&min_share"
set full_ma_value = "$&full_ma"
set min_ua_value = "$&min_ua"
set fine_top_value = "$&fine_top"
set fine_bottom_value = "$&fine_bottom"
set low_top_value = "$&low_top"
set low_bottom_value = "$&low_bottom"
dc VDRIVE $low_top_value $low_bottom_value -1m
let share_low = i(VREG)
let buffer_low = i(VBUFFER)
meas dc supply_01ma find buffer_low when share_low=100e-6 cross=1
let iq_ua = supply_01ma * 1e6
set iq_ua_value = "$&iq_ua"
dc VDRIVE $fine_top_value $fine_bottom_value -1m
let share_fine = i(VREG)
let sat_rel_fine = v(sat) - v(vin) / 2
meas dc sat_trip find share_fine when sat_rel_fine=0 rise=last
let iu_ma = $iu_value * 1e3
let trip_ma = sat_trip * 1e3
let ih_ma = $ih_value * 1e3
let trip_units = sat_trip / $iu_value
let trip_half_units = sat_trip / $ih_value
echo iu_ma = $&iu_ma
echo ihalf_ma = $&ih_ma
echo full_share_ma = $full_ma_value
echo min_share_ua = $min_ua_value
echo sat_trip_ma = $&trip_ma
echo sat_trip_units = $&trip_units
echo sat_trip_half_units = $&trip_half_units
echo supply_at_01ma_ua = $iq_ua_value
set trip_value = "$&sat_trip"

* CLOSED LOOP: VREG swept, share read from PASSA's feed
dc VFORCE 1.14 1.25 2m
let share_loop = i(VLOOP)
let loop_top = vecmax(share_loop)
let loop_bottom = vecmin(share_loop)
* VREG 1.14 V is below the zone: the loop's share there is the most the OTA can pull
let loop_full_ma = loop_top * 1e3
echo loop_full_share_ma = $&loop_full_ma
let v40 = 0
if loop_bottom lt 40e-6
  meas dc vreg_40 find v(vreg_loop) when share_loop=40e-6 cross=last
  let v40 = vreg_40
else
  echo minimum share above 40 uA in the loop: no 40 uA point
end
echo vreg_40ua_v = $&v40

* NO CHATTERING (C1)
* A SAT add (half a unit) must leave the analog path sourcing: trip above 1.1 x (half unit +
* minimum share). SAT must fire before the path saturates: the loop's full share above 1.1 x the trip.
let trip_margin = $trip_value / (1.1 * ($ih_value + $min_value))
let full_margin = loop_top / (1.1 * $trip_value)
echo c1_trip_margin = $&trip_margin
echo c1_full_margin = $&full_margin
.endc
.end
