* KUMREL model: power unit current against VREG, on and off, and its gate edge

* OPTIONS
.options klu

* PARAMETERS
* The controller's output bridge: 100 ps edges, as in the top
.param tedge = 100p
.param vhold = 1.2

* FORCE
VIN vin 0 {vdd}
* Units held on and off for the current table, with VREG swept under both
VREG vreg 0 1.2
VON vreg vreg_on 0
VOFF vreg vreg_off 0
* A third unit switched on at 1 ns and off at 4 ns, VREG held
VEN en 0 PWL(0 0 1n 0 {1n+tedge} {vdd} 4n {vdd} {4n+tedge} 0)
VEDGE vreg_edge 0 {vhold}

* DUT
XON vin 0 vin vreg_on kumrel_unit
XOFF vin 0 0 vreg_off kumrel_unit
XEDGE vin 0 en vreg_edge kumrel_unit

* SAVE
.save i(VON) i(VOFF) i(VEDGE) v(en) v(vreg) v(vin)

.control
* CURRENT TABLE
* From far below any droop up to VIN, where an overshoot ends
op
let top = v(vin)
dc VREG 0.4 $&top 10m
set wr_singlescale
set wr_vecnames
let iu_on = -i(VON)
let iu_off = -i(VOFF)
wrdata unit_dc.txt v(vreg) iu_on iu_off

* GATE EDGE
tran 2p 7n
let iu = i(VEDGE)
let vhalf = v(vin)[0] / 2
set vh = "$&vhalf"
meas tran iu_full find iu at=3.9n
let half = iu_full / 2
let low = iu_full * 0.1
let high = iu_full * 0.9
set ih = "$&half"
set il = "$&low"
set iq = "$&high"
meas tran on_delay trig v(en) val=$vh rise=1 targ iu val=$ih rise=1
meas tran off_delay trig v(en) val=$vh fall=1 targ iu val=$ih fall=1
meas tran on_edge trig iu val=$il rise=1 targ iu val=$iq rise=1
meas tran off_edge trig iu val=$iq fall=1 targ iu val=$il fall=1
let on_delay_ps = on_delay * 1e12
let off_delay_ps = off_delay * 1e12
let on_edge_ps = on_edge * 1e12
let off_edge_ps = off_edge * 1e12
echo unit_on_delay_ps = $&on_delay_ps
echo unit_off_delay_ps = $&off_delay_ps
echo unit_on_edge_ps = $&on_edge_ps
echo unit_off_edge_ps = $&off_edge_ps
.endc
.end
