* kumrel_comparator_fine delay from CLK rise to Q at 10 mV of differential input, 200 MHz

* PARAMETERS
.param vcm = 1.22
.param period = 5n
.param rsource = 1k

* FORCE
* Supply through the rail's resistance
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1

* 200 MHz clock, 50 ps edges, through the clock buffer's output resistance; rises at 2.5 ns + k x 5 ns
VCLK clk_s 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n {period})
RCLK clk_s clk 100

* Differential input, moved just after each falling edge: -10 mV, then alternating from 5.4 ns,
* so cycle 4 (17.5 ns) decides +10 mV after a low Q and cycle 5 (22.5 ns) -10 mV after a high Q
VDIFF vd 0 PWL(0 -10m 5.3n -10m 5.4n 10m 10.3n 10m 10.4n -10m 15.3n -10m 15.4n 10m
+ 20.3n 10m 20.4n -10m)
BINP inp_s 0 V = {vcm} + 0.5*v(vd)
BINN inn_s 0 V = {vcm} - 0.5*v(vd)
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}

* DUT
XDUT vin 0 clk inp inn q qb kumrel_comparator_fine

* Output load: 5 fF of wire to the controller's input
XCQ q 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCQB qb 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6

* SAVE
.save v(vin_s) v(clk) v(q)

.control
tran 5p 26n
let vhalf = v(vin_s)[0] / 2
set vh = "$&vhalf"

* CLK rise to Q rise (cycle 4) and to Q fall (cycle 5), at half the supply
meas tran trise trig v(clk) val=$vh td=15n rise=1 targ v(q) val=$vh td=15n rise=1
meas tran tfall trig v(clk) val=$vh td=20n rise=1 targ v(q) val=$vh td=20n fall=1
let trise_ps = trise * 1e12
let tfall_ps = tfall * 1e12
let worst_ps = trise_ps
if tfall_ps > trise_ps
  let worst_ps = tfall_ps
end
echo delay_rise_ps = $&trise_ps
echo delay_fall_ps = $&tfall_ps
echo delay_ps = $&worst_ps
.endc
.end
