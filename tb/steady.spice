* KUMREL steady state at 0.1, 10 and 2 mA: 0.1 mA at the operating point, 10 mA reached from below,
* 2 mA from above

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* 0.1 mA is watched first, from the operating point: with every unit off and the analog loop
* regulating alone, it is the state that 0.1 mA reached from above ends in once the last unit is
* shed (one unit carries at least 0.69 mA at 1.2 V, so none can stay on under HI's trip at
* 0.1 mA). The window starts 0.1 us after the operating point, the controller out of reset at
* 20 ns. The load then ramps to 10 mA in 0.3 us, so SAT and LO add the units from below (the case
* of the SAT and HI limit cycle, C1), and down to 2 mA, reached from above, so units are shed on
* HI (the high side of the static error, S1); 2 mA from below is crossed by the ramp bench.
* Each of 10 and 2 mA is held 1.3 us, 0.3 us to settle and the last 1 us watched. In the 23 runs
* of the CI run of bd4b636 the last unit moved at most 181 ns after the ramp to 10 mA and 91 ns
* after the ramp down to 2 mA: units a little in excess lift VREG towards their triode balance
* with a time constant near 100 ns, and when that balance lies close to HI's trip point the last
* shed comes a time constant or so after the ramp.
.param thold = 1.3u
.param t1 = 1.1u
.param t2 = {t1 + 0.3u}
.param t3 = {t2 + thold}
.param t4 = {t3 + 0.2u}
.param tstop = {t4 + thold}
.param ttap = {t1 - 1u}
.csparam tstop = {tstop}
.csparam ttap = {ttap}
.csparam ttap_end = {t1}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
* Load 0.1 -> 10 -> 2 mA by ramps of 0.3 and 0.2 us, measured through VSENSE
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.1m {t1} 0.1m {t2} 10m {t3} 10m {t4} 2m)

* SAVE
.save i(vsense) v(xdut.t120)

.control
* Tap shift: the clocked T120 over the 1 us window at 0.1 mA against its unclocked value at the
* operating point. MID is idle there (SAT low), so this is LO's and HI's share of the shift; the
* ladder bench holds SAT high for MID's kickback on T120 as well
op
let t120_idle = v(xdut.t120)
set t120_idle = "$&t120_idle"
tran 50p $&tstop 0 250p
let vreg = v(vreg)
let iload = i(vsense)
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15)) / vlogic
meas tran t120_clocked avg v(xdut.t120) from=$&ttap to=$&ttap_end
let tap_shift_mv = 1000 * (t120_clocked - $t120_idle)
echo "tap_shift_mv = $&tap_shift_mv"
set wr_singlescale
set wr_vecnames
wrdata steady.txt vreg iload nunits
.endc
.end
