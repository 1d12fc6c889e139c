* KUMREL slow sweep across one unit step near 10 mA, reached from below (design review R1)

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* 0.1 to 8.5 mA in 0.3 us, 0.4 us to settle, then 8.5 to 10 mA in 4 us: 0.375 mA/us, so one unit
* (0.69 to 0.8 mA at the slow corners, 1.62 V) takes about 2 us of load, some 50 SAT holds of
* K = 8 cycles. A load inside a band where a saturated share could park VREG (R1) is crossed
* slowly enough for VREG to settle there. 0.3 us held at 10 mA at the end.
.param tfast = 0.3u
.param tsettle = 0.4u
.param tsweep = 4u
.param tbegin = {tfast + tsettle}
.param tstop = {tbegin + tsweep + 0.3u}
.csparam tbegin = {tbegin}
.csparam tstop = {tstop}
* Units counted 1 ns inside the ends, so no time point need land on them
.csparam tcount0 = {tbegin + 1n}
.csparam tcount1 = {tstop - 1n}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.1m {tfast} 8.5m {tbegin} 8.5m {tbegin + tsweep} 10m)

* SAVE
.save i(vsense)

.control
tran 50p $&tstop 0 250p
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) + 0.5 * v(xdut.en_half)) / vlogic
* The worst distance from 1.2 V while the load crosses the unit step, against the static error's
* 36 mV
meas tran vhigh max v(vreg) from=$&tbegin to=$&tstop
meas tran vlow min v(vreg) from=$&tbegin to=$&tstop
meas tran units_begin find nunits at=$&tcount0
meas tran units_end find nunits at=$&tcount1
let sweep_error_mv = 1000 * max(vhigh - 1.2, 1.2 - vlow)
let sweep_vlow_v = vlow
let units_first = floor(units_begin + 0.5)
let units_last = floor(units_end + 0.5)
echo sweep_error_mv = $&sweep_error_mv
echo sweep_vlow_v = $&sweep_vlow_v
echo units_first = $&units_first
echo units_last = $&units_last
set wr_singlescale
set wr_vecnames
let vreg = v(vreg)
let iload = i(vsense)
wrdata sweep.txt vreg iload nunits
.endc
.end
