* KUMREL model: the analog path from VREG to the share, its poles and SAT, VREG forced

* INCLUDE
* The top level, for its wire loads between the analog blocks
.include $ROOT/circuits/kumrel_ldo.spice

* OPTIONS
.options klu

* FORCE
* Supply, reference and bias as the harness delivers them
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin 0.05
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 10
VBIAS vbias 0 {vdd}
IBIAS vbias ibias {ibias}
* Ammeter between PASSA's drain and VREG: the share
VSHARE share_node vreg 0
* VREG forced: swept for the static transfer, AC for the poles
VREG vreg 0 1.2 ac 1

* DUT
XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XOTA vin 0 vreg t120f ota_out obal ibias vbn kumrel_ota
XBUFFER vin 0 ota_out obal vg vbn sat vreg kumrel_buffer
XPASSA vin vg share_node kumrel_passa
XWIRES ota_out obal vg vbn t122 t120 t114 t120f 0 0 0 0 0 sat 0 kumrel_wires

* SAVE
.save v(vreg) v(vin) v(ota_out) v(sat) i(VSHARE)

.control
* STATIC TRANSFER
* VREG swept down, so the share rises through SAT's trip as in a droop: 10 mV steps from VIN
* down far past any droop, 2 mV steps across the band where the share moves
set wr_singlescale
set wr_vecnames
op
let top = v(vin)
dc VREG $&top 0.4 -10m
let share = i(VSHARE)
let satv = v(sat)
let outv = v(ota_out)
wrdata analog_coarse.txt v(vreg) outv share satv
meas dc min_share min share
let min_ua = min_share * 1e6
echo min_share_ua = $&min_ua
dc VREG 1.23 1.13 -2m
let share = i(VSHARE)
let satv = v(sat)
let outv = v(ota_out)
wrdata analog_band.txt v(vreg) outv share satv
* Full share: the most the loop pulls with VREG at the zone's lower edge
meas dc full_share max share
let full_ma = full_share * 1e3
echo full_share_ma = $&full_ma
set full_value = "$&full_share"
let vhalf = v(vin)[0] / 2
set vh = "$&vhalf"
meas dc vreg_trip find v(vreg) when satv=$vh rise=last
* SAT switches inside one 2 mV step, so the interpolated crossing can sit up to a step from the
* true one (1.19304 against 1.19398 V at tt, 1.62 V): the fine sweep spans a step either side
let fine_top = vreg_trip + 2m
let fine_bottom = vreg_trip - 2m
set fine_top_value = "$&fine_top"
set fine_bottom_value = "$&fine_bottom"
set band_plot = $curplot

* SAT TRIP
* 0.1 mV steps through the trip, 41 points
dc VREG $fine_top_value $fine_bottom_value -0.1m
let share_fine = i(VSHARE)
let sat_fine = v(sat)
meas dc trip find share_fine when sat_fine=$vh rise=last
let trip_ma = trip * 1e3
echo sat_trip_ma = $&trip_ma

* POLES
* OTA OUT against VREG, and the share against OTA OUT, at 2% to 80% of the full share (the inner
* pole moves with the share). The OTA's lag network takes its gain from the DC plateau (10 kHz)
* down to a flat plateau by 10 MHz: its output pole and phase are taken against the 10 MHz one.
set fractions = ( 0.02 0.07 0.2 0.5 0.8 )
set labels = ( 2 7 20 50 80 )
set n = 1
foreach fraction $fractions
  setplot $band_plot
  let target = $fraction * $full_value
  set target_value = "$&target"
  meas dc vreg_point find v(vreg) when share=$target_value cross=1
  set vreg_value = "$&vreg_point"
  alter VREG dc = $vreg_value
  op
  let share_ua = i(VSHARE) * 1e6
  echo share_$labels[$n]_ua = $&share_ua
  ac dec 20 10k 3g
  let ota_gain = mag(v(ota_out))
  let buffer_gm = mag(i(VSHARE) / v(ota_out))
  meas ac ota_low find ota_gain at=10k
  meas ac ota_high find ota_gain at=10meg
  meas ac buffer_low find buffer_gm at=1meg
  * LAG NETWORK
  * (1 + s/z) / (1 + s/p) with p = k z, k the 10 MHz plateau over the DC one: the gain is the
  * plateaus' geometric mean at f_mid = sqrt(p z), so p = f_mid sqrt(k)
  let ota_fraction = ota_high / ota_low
  let ota_middle = sqrt(ota_low * ota_high)
  set ota_middle_value = "$&ota_middle"
  meas ac ota_mid when ota_gain=$ota_middle_value fall=1
  let ota_lag = ota_mid * sqrt(ota_fraction)
  let ota_corner = ota_high / sqrt(2)
  let buffer_corner = buffer_low / sqrt(2)
  set ota_corner_value = "$&ota_corner"
  set buffer_corner_value = "$&buffer_corner"
  meas ac ota_pole when ota_gain=$ota_corner_value fall=1
  meas ac buffer_pole when buffer_gm=$buffer_corner_value fall=1
  * Phase at each -3 dB point: what a single pole leaves over is the block's excess delay
  let ota_phase = 180 / pi * cph(v(ota_out))
  let buffer_phase = 180 / pi * cph(i(VSHARE) / v(ota_out))
  meas ac ota_phase_pole find ota_phase at=$&ota_pole
  meas ac buffer_phase_pole find buffer_phase at=$&buffer_pole
  let buffer_ms = buffer_low * 1e3
  echo vreg_$labels[$n]_v = $vreg_value
  echo ota_gain_$labels[$n] = $&ota_low
  echo ota_hf_gain_$labels[$n] = $&ota_high
  echo ota_lag_$labels[$n]_hz = $&ota_lag
  echo ota_pole_$labels[$n]_hz = $&ota_pole
  echo buffer_gm_$labels[$n]_ms = $&buffer_ms
  echo buffer_pole_$labels[$n]_hz = $&buffer_pole
  echo ota_phase_$labels[$n]_deg = $&ota_phase_pole
  echo buffer_phase_$labels[$n]_deg = $&buffer_phase_pole
  let nn = $n + 1
  set n = "$&nn"
end
.endc
.end
