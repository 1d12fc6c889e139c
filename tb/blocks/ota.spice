* kumrel_ota: gain, output pole with the buffer as its load, current, input offset

* PARAMETERS
.param rsupply = 0.2
.param rinput = 1k

* FORCE
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin {rsupply}
VOTA vin vin_ota 0
IBIAS supply ibias {ibias}
VREFERENCE reference 0 1.2
RREFERENCE reference inn {rinput}
* INP swept for offset, AC-driven for gain
VSIGNAL signal 0 1.2 ac 1
RSIGNAL signal inp {rinput}
VREG vreg 0 1.2

* DUT
XOTA vin_ota 0 inp inn ota_out obal ibias vbn kumrel_ota
* next stage: the buffer and PASSA
XBUFFER vin 0 ota_out obal vg vbn sat vreg kumrel_buffer
XPASSA vin vg vreg kumrel_passa

* SAVE
.save v(ota_out) v(obal) v(inp) i(VOTA)

.control
op
let current = i(VOTA) * 1e6
echo ota_current_ua = $&current
ac dec 40 1e3 1e10
let gain = vdb(ota_out)
meas ac gain_dc find gain at=1e3
* The lag network takes about 3 dB off between 1 and 2 MHz, so the output pole is read 3 dB
* under the gain at 10 MHz, above the lag network and below the pole
meas ac gain_high find gain at=10e6
let corner_level = gain_high - 3
meas ac pole_hz when gain=corner_level fall=1
echo ota_gain_db = $&gain_dc
echo ota_gain_high_db = $&gain_high
echo ota_pole_hz = $&pole_hz
* offset: INP where OUT meets OBAL, against INN at 1.2 V
dc VSIGNAL 1.15 1.25 0.1m
let balance = v(ota_out) - v(obal)
meas dc vin_balance find v(inp) when balance=0 cross=1
let offset = (vin_balance - 1.2) * 1e3
echo ota_offset_mv = $&offset
.endc
.end
