* KUMREL model: power unit and half unit current against VREG, on and off, and their gate edges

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
VHON vreg vreg_half_on 0
VHOFF vreg vreg_half_off 0
* A third unit and a third half unit switched on at 1 ns and off at 4 ns, VREG held
VEN en 0 PWL(0 0 1n 0 {1n+tedge} {vdd} 4n {vdd} {4n+tedge} 0)
VEDGE vreg_edge 0 {vhold}
VHEDGE vreg_half_edge 0 {vhold}

* DUT
XON vin 0 vin vreg_on kumrel_unit
XOFF vin 0 0 vreg_off kumrel_unit
XEDGE vin 0 en vreg_edge kumrel_unit
* The half unit has its own inverter and half the fingers: its current and edges are its own
XHON vin 0 vin vreg_half_on kumrel_unit_half
XHOFF vin 0 0 vreg_half_off kumrel_unit_half
XHEDGE vin 0 en vreg_half_edge kumrel_unit_half

* SAVE
.save i(VON) i(VOFF) i(VEDGE) i(VHON) i(VHOFF) i(VHEDGE) v(en) v(vreg) v(vin)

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
let ih_on = -i(VHON)
let ih_off = -i(VHOFF)
wrdata unit_dc.txt v(vreg) iu_on iu_off ih_on ih_off

* GATE EDGES
tran 2p 7n
let vhalf = v(vin)[0] / 2
set vh = "$&vhalf"
* Whole unit
let iu = i(VEDGE)
meas tran iu_full find iu at=3.9n
let iu_mid = iu_full / 2
let iu_low = iu_full * 0.1
let iu_high = iu_full * 0.9
set ih = "$&iu_mid"
set il = "$&iu_low"
set iq = "$&iu_high"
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
* Half unit
let ihu = i(VHEDGE)
meas tran ih_full find ihu at=3.9n
let ih_mid = ih_full / 2
let ih_low = ih_full * 0.1
let ih_high = ih_full * 0.9
set hh = "$&ih_mid"
set hl = "$&ih_low"
set hq = "$&ih_high"
meas tran half_on_delay trig v(en) val=$vh rise=1 targ ihu val=$hh rise=1
meas tran half_off_delay trig v(en) val=$vh fall=1 targ ihu val=$hh fall=1
meas tran half_on_edge trig ihu val=$hl rise=1 targ ihu val=$hq rise=1
meas tran half_off_edge trig ihu val=$hq fall=1 targ ihu val=$hl fall=1
let half_on_delay_ps = half_on_delay * 1e12
let half_off_delay_ps = half_off_delay * 1e12
let half_on_edge_ps = half_on_edge * 1e12
let half_off_edge_ps = half_off_edge * 1e12
echo half_on_delay_ps = $&half_on_delay_ps
echo half_off_delay_ps = $&half_off_delay_ps
echo half_on_edge_ps = $&half_on_edge_ps
echo half_off_edge_ps = $&half_off_edge_ps
.endc
.end
