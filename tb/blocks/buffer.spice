* kumrel_buffer shares: full and minimum share, SAT trip, own current at 0.1 mA

*---- Parameters ----
.param rsupply = 0.2
.param rdrive = 1k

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

*---- DUT ----
XOTA vin 0 input input ota_out obal ibias vbn kumrel_ota
XBUFFER vin_buffer 0 in obal vg vbn sat kumrel_buffer
XPASSA vin_passa vg vreg kumrel_passa

*---- Save ----
.save i(VREG) i(VPASSA) i(VBUFFER) v(obal) v(in) v(sat) v(vin)

.control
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
.endc
.end
