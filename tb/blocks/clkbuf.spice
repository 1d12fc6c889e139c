* kumrel_clkbuf delay, edges and VIN current at 200 MHz with its three comparators

* PARAMETERS
.param period = 5n
.param rsource = 200

* FORCE
* Buffer and comparators on separate sources, so the buffer's own current is measured
VVIN vin 0 {vdd}
VVINC vinc 0 {vdd}

* Bench clock: 200 MHz, 0 to VIN, 50 ps edges, through its source resistance
VCLK clk_s 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n {period})
RCLK clk_s clk_in {rsource}

* Comparator inputs: taps and VREG at their nominal levels, through the ladder's resistance
VT122 t122_s 0 1.22
VT120 t120_s 0 1.20
VT114 t114_s 0 1.14
VVREG vreg_s 0 1.2
RT122 t122_s t122 5k
RT120 t120_s t120 5k
RT114 t114_s t114 5k
RVREG vreg_s vreg 10

* DUT
XDUT vin 0 clk_in clk kumrel_clkbuf

* Load: three comparators as in the top, and the controller's clock pin (about 5 fF)
XLO vinc 0 clk t114 vreg lo lob kumrel_comparator
XMID vinc 0 clk t120 vreg mid midb kumrel_comparator
XHI vinc 0 clk vreg t122 hi hib kumrel_comparator
XCCTRL clk 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCLO lo 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCMID mid 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCHI hi 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6

* SAVE
.save v(vin) v(clk_in) v(clk) i(VVIN)

.control
tran 2p 52.5n
let vhalf = v(vin)[0] / 2
let vlow = v(vin)[0] * 0.1
let vhigh = v(vin)[0] * 0.9
set vh = "$&vhalf"
set vl = "$&vlow"
set vu = "$&vhigh"

* Delays and edges, one cycle after the start
meas tran trise trig v(clk_in) val=$vh td=5n rise=1 targ v(clk) val=$vh td=5n rise=1
meas tran tfall trig v(clk_in) val=$vh td=5n fall=1 targ v(clk) val=$vh td=5n fall=1
meas tran edgerise trig v(clk) val=$vl td=5n rise=1 targ v(clk) val=$vu td=5n rise=1
meas tran edgefall trig v(clk) val=$vu td=5n fall=1 targ v(clk) val=$vl td=5n fall=1
let delay_rise_ps = trise * 1e12
let delay_fall_ps = tfall * 1e12
let edge_rise_ps = edgerise * 1e12
let edge_fall_ps = edgefall * 1e12
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo edge_rise_ps = $&edge_rise_ps
echo edge_fall_ps = $&edge_fall_ps

* VIN current of the buffer, eight whole cycles
meas tran ibuf avg i(VVIN) from=12.5n to=52.5n
let ivin_ua = -ibuf * 1e6
echo ivin_ua = $&ivin_ua
.endc
.end
