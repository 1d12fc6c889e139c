* KUMREL supply rejection at 1 MHz and 5 mA, units as the controller leaves them

*---- Include ----
.include $ROOT/tb/harness.spice

*---- Parameters ----
* 20 mV tone on VIN from 1 us, after the controller has settled at 5 mA; two periods watched
.param tone = 20m
.param ftone = 1meg
.param tstart = 1u
.param tstop = {tstart + 2/ftone}
.csparam tstop = {tstop}

*---- Force ----
VIN vin_src 0 SIN({vdd} {tone} {ftone} {tstart})
RIN vin_src vin 0.05
VSENSE vreg vload 0
ILOAD vload 0 5m

*---- Save ----
.save i(vsense)

.control
tran 50p $&tstop

meas tran nmax max nunits from=1u to=$&tstop
meas tran nmin min nunits from=1u to=$&tstop
let shifts = round(nmax - nmin)
echo "shifts = $&shifts"
let vreg = v(vreg)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata psr.txt vreg vin nunits
.endc
.end
