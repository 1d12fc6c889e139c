* kumrel_buffer shares: full and minimum share, SAT trip, own current at 0.1 mA, band of the loop

*---- Parameters ----
.param rsupply = 0.2
.param rdrive = 1k
.param rref = 100

*---- Force ----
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

* CLOSED LOOP
* A second copy with the OTA on VREG against T120F; VREG forced and swept, so the share
* against VREG is the band in which the analog loop regulates with no unit on.
VREFERENCE reference 0 {vref}
RREFERENCE reference vref {rref}
IBIASLOOP supply ibias_loop {ibias}
VLOOP vin vin_loop 0
VFORCE vreg_loop 0 1.2

*---- DUT ----
XOTA vin 0 input input ota_out obal ibias vbn kumrel_ota
XBUFFER vin_buffer 0 in obal vg vbn sat kumrel_buffer
XPASSA vin_passa vg vreg kumrel_passa

XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTALOOP vin 0 vreg_loop t120f out_loop obal_loop ibias_loop vbn_loop kumrel_ota
XBUFFERLOOP vin 0 out_loop obal_loop vg_loop vbn_loop sat_loop kumrel_buffer
XPASSALOOP vin_loop vg_loop vreg_loop kumrel_passa

*---- Save ----
.save i(VREG) i(VPASSA) i(VBUFFER) v(obal) v(in) v(sat) v(vin) i(VLOOP) v(vreg_loop)

.control
* DRIVEN: IN swept with VREG at 1.2 V
op
let obal_op = v(obal)
let vin_op = v(vin)
let start = obal_op - 0.5
set start_value = "$&start"
set stop_value = "$&vin_op"
echo obal_v = $&obal_op
dc VDRIVE $start_value $stop_value 2m
let share = i(VREG)
let buffer = i(VBUFFER)
meas dc full_share max share
meas dc min_share min share
let fraction = share / full_share
let sat_level = v(vin) / 2
let sat_rel = v(sat) - sat_level
meas dc sat_trip find fraction when sat_rel=0 cross=1
meas dc supply_01ma find buffer when share=100e-6 cross=1
let full_ma = full_share * 1e3
let min_ua = min_share * 1e6
let trip_pct = sat_trip * 100
let iq_ua = supply_01ma * 1e6
echo full_share_ma = $&full_ma
echo min_share_ua = $&min_ua
echo sat_trip_pct = $&trip_pct
echo supply_at_01ma_ua = $&iq_ua
set full_value = "$&full_share"

* CLOSED LOOP: VREG swept, share read from PASSA's feed
dc VFORCE 1.14 1.25 0.2m
let share_loop = i(VLOOP)
let full95 = 0.95 * $full_value
let loop_top = vecmax(share_loop)
let loop_bottom = vecmin(share_loop)
* VREG 1.14 V is below the zone: the loop's share there is the most the OTA can pull
let loop_full_ma = loop_top * 1e3
echo loop_full_share_ma = $&loop_full_ma
let v40 = 0
let v95 = 0
if loop_bottom lt 40e-6
  meas dc vreg_40 find v(vreg_loop) when share_loop=40e-6 cross=last
  let v40 = vreg_40
else
  echo minimum share above 40 uA in the loop: no 40 uA point
end
if loop_top gt full95
  meas dc vreg_95 find v(vreg_loop) when share_loop=full95 cross=last
  let v95 = vreg_95
else
  echo the loop does not reach 95% of the full share above 1.14 V
end
echo vreg_40ua_v = $&v40
echo vreg_full95_v = $&v95
.endc
.end
