* KUMREL quiescent current at 0.1 mA, comparators clocked, register gated

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* 40 clock cycles watched after 480 ns of settling
.param twatch = {40*tclk}
.param tfrom = 500n
.param tstop = {tfrom + twatch}
.csparam tstop = {tstop}
.csparam tfrom = {tfrom}

* FORCE
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
VSENSE vreg vload 0
ILOAD vload 0 0.1m

* SAVE
.save i(vin) i(vsense) i(vref) i(vbias)

.control
tran 50p $&tstop 0 250p
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) + 0.5 * v(xdut.en_half)) / vlogic
meas tran ivin avg i(vin) from=$&tfrom to=$&tstop
meas tran iload avg i(vsense) from=$&tfrom to=$&tstop
meas tran iref avg i(vref) from=$&tfrom to=$&tstop
meas tran nmax max nunits from=$&tfrom to=$&tstop
meas tran nmin min nunits from=$&tfrom to=$&tstop
* The controller's gated-state current is added by the post script, from the kit's Liberty
let iq_circuit_ua = 1e6 * (-ivin - iload)
let iref_ua = -1e6 * iref
let units_on = nmax
let shifts = floor(nmax - nmin + 0.5)
echo "iq_circuit_ua = $&iq_circuit_ua"
echo "$&iq_circuit_ua" > iq_circuit.txt
echo "iref_ua = $&iref_ua"
echo "units_on = $&units_on"
echo "shifts = $&shifts"
.endc
.end
