* KUMREL supply rejection at 1 MHz and 5 mA, units as the controller leaves them

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* 20 mV tone on VIN from 0.5 us, after the controller has settled at 5 mA; two periods watched
.param tone = 20m
.param ftone = 1meg
.param tstart = 0.5u
.param tstop = {tstart + 2/ftone}
.csparam tstop = {tstop}
.csparam tstart = {tstart}

* FORCE
VIN vin_src 0 SIN({vdd} {tone} {ftone} {tstart})
RIN vin_src vin 0.05
VSENSE vreg vload 0
ILOAD vload 0 5m

* SAVE
.save i(vsense)

.control
tran 50p $&tstop 0 250p
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) + 0.5 * v(xdut.en_half)) / vlogic
meas tran nmax max nunits from=$&tstart to=$&tstop
meas tran nmin min nunits from=$&tstart to=$&tstop
let shifts = floor(nmax - nmin + 0.5)
echo "shifts = $&shifts"
let vreg = v(vreg)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata psr.txt vreg vin nunits
.endc
.end
