* kumrel_clkbuf delay, edges and VIN current at 200 MHz with its three comparators, and MID's gate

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

* SAT: low to 52.5 ns (MID idle), high from 53.5 ns while CLK is low (MID clocked), then a
* rise at 83.5 ns, 1 ns after a rising CLK edge, which the latch passes at the falling edge
VSAT sat 0 PWL(0 0 52.5n 0 52.6n {vdd} 72.5n {vdd} 72.6n 0 83.5n 0 83.6n {vdd})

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
XDUT vin 0 clk_in sat clk clkmid kumrel_clkbuf

* LOAD
* The three comparators as in the top, the controller's clock pin (about 5 fF) and the wire
* estimate of MID's clock
XLO vinc 0 clk t114 vreg lo lob kumrel_comparator
XMID vinc 0 clkmid t120 vreg mid midb kumrel_comparator
XHI vinc 0 clk vreg t122 hi hib kumrel_comparator_fine
XCCTRL clk 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
CWMID clkmid 0 5f
XCLO lo 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCMID mid 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCHI hi 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6

* SAVE
.save v(vin) v(clk_in) v(clk) v(clkmid) i(VVIN) i(VVINC)

* ANALYSIS
.control
tran 2p 100n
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

* VIN current of the buffer, eight whole cycles with SAT low
meas tran ibuf avg i(VVIN) from=12.5n to=52.5n
let ivin_ua = -ibuf * 1e6
echo ivin_ua = $&ivin_ua

* Comparators' VIN current with SAT low (MID idle) and high (MID clocked), four cycles each
meas tran icmp_low avg i(VVINC) from=32.5n to=52.5n
meas tran icmp_high avg i(VVINC) from=52.5n to=72.5n
let cmp_sat_low_ua = -icmp_low * 1e6
let cmp_sat_high_ua = -icmp_high * 1e6
echo cmp_sat_low_ua = $&cmp_sat_low_ua
echo cmp_sat_high_ua = $&cmp_sat_high_ua

* MID's clock: its highest level while SAT is low, its delay behind CLK while SAT is high, and
* the first rising edge after SAT rises 1 ns into a high CLK phase (expected at 87.5 ns)
meas tran midmax_low max v(clkmid) from=5n to=52.5n
meas tran tmid trig v(clk) val=$vh td=55n rise=1 targ v(clkmid) val=$vh td=55n rise=1
meas tran tmidfirst when v(clkmid)=$vh rise=1 td=83.5n
let mid_gated_max_v = midmax_low
let mid_delay_ps = tmid * 1e12
let mid_first_edge_ns = tmidfirst * 1e9
echo mid_gated_max_v = $&mid_gated_max_v
echo mid_delay_ps = $&mid_delay_ps
echo mid_first_edge_ns = $&mid_first_edge_ns
.endc
.end
