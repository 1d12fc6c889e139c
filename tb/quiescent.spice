* KUMREL quiescent current at 0.1 mA, comparators clocked, register gated

*---- Include ----
.include $ROOT/tb/harness.spice

*---- Parameters ----
* 40 clock cycles watched after 480 ns of settling
.param twatch = {40*tclk}
.param tfrom = 500n
.param tstop = {tfrom + twatch}
.csparam tstop = {tstop}
.csparam tfrom = {tfrom}

*---- Force ----
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
VSENSE vreg vload 0
ILOAD vload 0 0.1m

*---- Save ----
.save i(vin) i(vsense) i(vref) i(vbias)

.control
tran 50p $&tstop

meas tran ivin avg i(vin) from=$&tfrom to=$&tstop
meas tran iload avg i(vsense) from=$&tfrom to=$&tstop
meas tran iref avg i(vref) from=$&tfrom to=$&tstop
meas tran nmax max nunits from=$&tfrom to=$&tstop
meas tran nmin min nunits from=$&tfrom to=$&tstop
let iq_ua = 1e6 * (-ivin - iload)
let iref_ua = -1e6 * iref
let units_on = nmax
let shifts = round(nmax - nmin)
echo "iq_ua = $&iq_ua"
echo "iref_ua = $&iref_ua"
echo "units_on = $&units_on"
echo "shifts = $&shifts"
.endc
.end
