* KUMREL steady state at 0.1, 2 and 10 mA, each reached by a slow ramp from below and from above

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* Each load is held 1.3 us, 0.3 us to settle and the last 1 us watched. A load reached from
* above gets 0.6 us to settle: units a little in excess lift VREG towards their triode balance
* with a time constant near 100 ns, and when that balance lies close to HI's trip point the last
* shed can come several time constants after the ramp.
.param thold = 1.3u
.param tabove = 1.6u
.param t1 = {trst + thold}
.param t2 = {t1 + 0.3u}
.param t3 = {t2 + thold}
.param t4 = {t3 + 0.6u}
.param t5 = {t4 + thold}
.param t6 = {t5 + 0.4u}
.param t7 = {t6 + tabove}
.param t8 = {t7 + 0.3u}
.param tstop = {t8 + tabove}
.csparam tstop = {tstop}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
* Load 0.1 -> 2 -> 10 -> 2 -> 0.1 mA by ramps of 0.3 to 0.6 us, measured through VSENSE
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.1m {t1} 0.1m {t2} 2m {t3} 2m {t4} 10m {t5} 10m {t6} 2m {t7} 2m {t8} 0.1m)

* SAVE
.save i(vsense) v(xdut.t120)

.control
* Tap shift: the clocked T120 against its unclocked value at the operating point
op
let t120_idle = v(xdut.t120)
set t120_idle = "$&t120_idle"
tran 50p $&tstop 0 250p
let vreg = v(vreg)
let iload = i(vsense)
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15)) / vlogic
meas tran t120_clocked avg v(xdut.t120) from=0.5u to=1.3u
let tap_shift_mv = 1000 * (t120_clocked - $t120_idle)
echo "tap_shift_mv = $&tap_shift_mv"
set wr_singlescale
set wr_vecnames
wrdata steady.txt vreg iload nunits
.endc
.end
