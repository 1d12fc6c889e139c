* kumrel_passa mirror ratio against the buffer's VG diode, VREG held at 1.2 V

* PARAMETERS
.param ishare = 100e-6

* FORCE
VSUPPLY vin 0 {vdd}
* separate feeds so that each device's current reads alone
VDIODE vin vin_diode 0
VPASSA vin vin_passa 0
* the diode's current, sunk to ground as the buffer's NMOS mirror does
ISHARE vg 0 {ishare}
VREG vreg 0 1.2

* DUT
* The buffer's XMD as a kit device, with its junction areas
XMD vg vg vin_diode vin_diode sky130_fd_pr__pfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPASSA vin_passa vg vreg kumrel_passa

* SAVE
.save i(VDIODE) i(VPASSA) v(vin) v(vg)

.control
op
let ratio = i(VPASSA) / i(VDIODE)
let vsg = v(vin) - v(vg)
echo ratio = $&ratio
echo vsg_v = $&vsg
.endc
.end
