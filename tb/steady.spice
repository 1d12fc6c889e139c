* KUMREL steady state at 10, 2 and 0.1 mA: 10 mA reached from below, 2 and 0.1 mA from above

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* From the operating point at 0.1 mA the load ramps to 10 mA in 0.3 us, so SAT and LO add the
* units from below (the case of the SAT and HI limit cycle, C1); 2 and 0.1 mA are then reached
* from above, so units are shed on HI (the high side of the static error, S1). 0.1 mA from
* below is the operating point, the same state as 0.1 mA from above once every unit is shed;
* 2 mA from below is crossed by the ramp bench. 10 mA is held 1.3 us, 0.3 us to settle and the
* last 1 us watched. A load reached from above gets 0.5 us to settle: units a little in excess
* lift VREG towards their triode balance with a time constant near 100 ns, and when that balance
* lies close to HI's trip point the last shed can come several time constants after the ramp.
.param thold = 1.3u
.param tabove = 1.5u
.param t1 = {trst + 50n}
.param t2 = {t1 + 0.3u}
.param t3 = {t2 + thold}
.param t4 = {t3 + 0.2u}
.param t5 = {t4 + tabove}
.param t6 = {t5 + 0.2u}
.param tstop = {t6 + tabove}
.param ttap = {t6 + 0.5u}
.csparam tstop = {tstop}
.csparam ttap = {ttap}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
* Load 0.1 -> 10 -> 2 -> 0.1 mA by ramps of 0.3, 0.2 and 0.2 us, measured through VSENSE
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.1m {t1} 0.1m {t2} 10m {t3} 10m {t4} 2m {t5} 2m {t6} 0.1m)

* SAVE
.save i(vsense) v(xdut.t120)

.control
* Tap shift: the clocked T120 over the last 1 us at 0.1 mA against its unclocked value at the
* operating point. MID is idle there (SAT low), so this is LO's and HI's share of the shift; the
* ladder bench holds SAT high for MID's kickback on T120 as well
op
let t120_idle = v(xdut.t120)
set t120_idle = "$&t120_idle"
tran 50p $&tstop 0 250p
let vreg = v(vreg)
let iload = i(vsense)
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15)) / vlogic
meas tran t120_clocked avg v(xdut.t120) from=$&ttap to=$&tstop
let tap_shift_mv = 1000 * (t120_clocked - $t120_idle)
echo "tap_shift_mv = $&tap_shift_mv"
set wr_singlescale
set wr_vecnames
wrdata steady.txt vreg iload nunits
.endc
.end
