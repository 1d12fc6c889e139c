* kumrel_comparator and kumrel_comparator_fine delay, supply current and offset at 200 MHz

* PARAMETERS
.param vcm = 1.14
.param period = 5n
.param rsource = 1k

* FORCE
* Supply through the rail's resistance, one source a cell
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VVINF vinf_s 0 {vdd}
RVINF vinf_s vinf 1

* 200 MHz clock, 50 ps edges, rising at 2.5 ns + k x 5 ns
VCLK clk_s 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n {period})
RCLK clk_s clk 100

* Differential input, moved just after each falling edge:
* alternating +-10 mV for the delays (to 25 ns), +10 mV held for the current (to 80 ns),
* then a ramp from -15 to +15 mV over 60 cycles (0.5 mV a cycle) for the offset
VDIFF vd 0 PWL(0 -10m 5.3n -10m 5.4n 10m 10.3n 10m 10.4n -10m 15.3n -10m 15.4n 10m
+ 20.3n 10m 20.4n -10m 25.3n -10m 25.4n 10m 80.3n 10m 80.4n -15m 380.4n 15m)
BINP inp_s 0 V = {vcm} + 0.5*v(vd)
BINN inn_s 0 V = {vcm} - 0.5*v(vd)
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}
RINPF inp_s inpf {rsource}
RINNF inn_s innf {rsource}

* DUT
XDUT vin 0 clk inp inn q qb kumrel_comparator
XFINE vinf 0 clk inpf innf qf qbf kumrel_comparator_fine

* Output load: the controller's adc_bridge (no load, switching at VIN/2) and 5 fF of wire
XCQ q 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCQB qb 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCQF qf 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCQBF qbf 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6

* SAVE
.save v(vin_s) v(clk) v(q) v(qf) v(vd) i(VVIN) i(VVINF)

.control
set labels = ( 1140 1220 )
set n = 1
foreach cm 1.14 1.22
  alterparam vcm = $cm
  reset
  tran 5p 385n
  let vhalf = v(vin_s)[0] / 2
  set vh = "$&vhalf"

  * CLK rise to Q rise (cycle 3) and Q fall (cycle 4)
  meas tran trise trig v(clk) val=$vh td=15n rise=1 targ v(q) val=$vh td=15n rise=1
  meas tran tfall trig v(clk) val=$vh td=20n rise=1 targ v(q) val=$vh td=20n fall=1
  let trise_ps = trise * 1e12
  let tfall_ps = tfall * 1e12
  echo delay_rise_$labels[$n]_ps = $&trise_ps
  echo delay_fall_$labels[$n]_ps = $&tfall_ps

  * VIN current, eight cycles of one held decision
  meas tran ihold avg i(VVIN) from=37.5n to=77.5n
  let ivin_ua = -ihold * 1e6
  echo ivin_$labels[$n]_ua = $&ivin_ua

  * Offset: differential input at the clock edge that first sets Q on the ramp, less half
  * a ramp step (0.25 mV), the midpoint between the last low and the first high decision
  meas tran tflip when v(q)=$vh rise=1 td=85n
  let tsample = 2.5e-9 + floor((tflip - 2.5e-9) / 5e-9) * 5e-9
  meas tran vdflip find v(vd) at=$&tsample
  let vos_mv = vdflip * 1e3 - 0.25
  echo vos_$labels[$n]_mv = $&vos_mv

  * Fine cell, the same figures
  meas tran ftrise trig v(clk) val=$vh td=15n rise=1 targ v(qf) val=$vh td=15n rise=1
  meas tran ftfall trig v(clk) val=$vh td=20n rise=1 targ v(qf) val=$vh td=20n fall=1
  let ftrise_ps = ftrise * 1e12
  let ftfall_ps = ftfall * 1e12
  echo fine_delay_rise_$labels[$n]_ps = $&ftrise_ps
  echo fine_delay_fall_$labels[$n]_ps = $&ftfall_ps

  meas tran fihold avg i(VVINF) from=37.5n to=77.5n
  let fivin_ua = -fihold * 1e6
  echo fine_ivin_$labels[$n]_ua = $&fivin_ua

  meas tran ftflip when v(qf)=$vh rise=1 td=85n
  let ftsample = 2.5e-9 + floor((ftflip - 2.5e-9) / 5e-9) * 5e-9
  meas tran fvdflip find v(vd) at=$&ftsample
  let fvos_mv = fvdflip * 1e3 - 0.25
  echo fine_vos_$labels[$n]_mv = $&fvos_mv

  let nn = $n + 1
  set n = "$&nn"
end
.endc
.end
