* kumrel_buffer full share into PASSA's equivalent, IN 0.5 V under OBAL, VREG 1.2 V

* PARAMETERS
.param drive = 0.5
.param vreg = 1.2

* FORCE
VSUPPLY vin 0 {vdd}
* VBN from the OTA's bias: the bench's current into two units
IBIAS vin vbn {ibias}
XMB1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OBAL from a copy of the OTA's replica (one diode finger over 140 squares on half a unit),
* so it follows the corner as the OTA's does
XMPR obal obal_gate vin vin sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR obal obal_gate 0 sky130_fd_pr__res_high_po W=0.35 L=140
XMRS obal_gate vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IN 0.5 V under OBAL: the IN side off, the whole tail into the fold
BIN in 0 V = v(obal) - {drive}
VREG vreg 0 {vreg}
* PASSA as a kit device, its drain held at 1.2 V by a source of its own
VPASSA passa_drain 0 {vreg}
XPASSA passa_drain vg vin vin sky130_fd_pr__pfet_01v8 W=192 L=0.3 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86

* DUT
XDUT vin 0 in obal vg vbn sat vreg kumrel_buffer

* SAVE
.save i(VPASSA) v(obal) v(vg) v(vin)

.control
op
let share_ma = i(VPASSA) * 1e3
let obal_level = v(obal)
let vsg = v(vin) - v(vg)
echo full_share_ma = $&share_ma
echo obal_v = $&obal_level
echo vsg_v = $&vsg
.endc
.end
