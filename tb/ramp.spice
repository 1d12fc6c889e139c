* KUMREL slow load ramp from 0.1 to 10 mA: no parking of VREG on a saturated analog share

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* 300 ns at 0.1 mA, a 3 us ramp (one unit of load in 210 ns or more, several SAT holds), then
* 500 ns at 10 mA, of which the last 300 ns are the end window
.param tstart = 0.3u
.param tramp = 3u
.param tstop = {tstart + tramp + 0.5u}
.csparam tstart = {tstart}
.csparam tend = {tstart + tramp + 0.2u}
.csparam tstop = {tstop}
* Units counted 1 ns before the end, so the last time point need not land on tstop
.csparam tcount = {tstop - 1n}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.1m {tstart} 0.1m {tstart + tramp} 10m)

* SAVE
.save i(vsense)

.control
tran 50p $&tstop 0 250p
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) + 0.5 * v(xdut.en_half)) / vlogic
* Whole ramp and hold: the worst distance from 1.2 V while the load rises slowly
meas tran vhigh max v(vreg) from=$&tstart to=$&tstop
meas tran vlow min v(vreg) from=$&tstart to=$&tstop
* End window at 10 mA
meas tran vend_high max v(vreg) from=$&tend to=$&tstop
meas tran vend_low min v(vreg) from=$&tend to=$&tstop
meas tran units_end find nunits at=$&tcount
let ramp_error_mv = 1000 * max(vhigh - 1.2, 1.2 - vlow)
let ramp_end_error_mv = 1000 * max(vend_high - 1.2, 1.2 - vend_low)
* in half units: the register counts the half unit
let units_at_end = floor(2 * units_end + 0.5) / 2
echo ramp_error_mv = $&ramp_error_mv
echo ramp_end_error_mv = $&ramp_end_error_mv
echo units_at_end = $&units_at_end
.endc
.end
