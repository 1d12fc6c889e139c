* KUMREL droop and recovery after a 0.2 to 5 mA load step in 1 ns

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
.param phase = 0
* The step lands 100 ns after reset release, plus the phase within the clock period
.param offset = {phase}
.param tstep = {120n + offset*tclk}
.param tstop = {tstep + 0.85u}
.csparam tstop = {tstop}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
* Load step, measured through VSENSE
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.2m {tstep-0.5n} 0.2m {tstep+0.5n} 5m)

* SAVE
.save i(vsense)

.control
tran 50p $&tstop 0 250p
let vreg = v(vreg)
let iload = i(vsense)
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) + 0.5 * v(xdut.en_half)) / vlogic
set wr_singlescale
set wr_vecnames
wrdata droop.txt vreg iload nunits
.endc
.end
