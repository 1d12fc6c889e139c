* KUMREL model: comparator thresholds and delays behind the clock buffer, on the ladder's taps

* INCLUDE
* The top level, for its wire loads on the taps, clocks and flags
.include $ROOT/circuits/kumrel_ldo.spice

* OPTIONS
.options klu

* PARAMETERS
.param tclk = 5n
* VREG ramps 0.5 mV a cycle through each threshold, 5 mV either side of its nominal tap
.param span = 5m
.param tramp = {2 * span / 0.5m * tclk}
* Start of each comparator's segment: ramp, then four cycles at 10 mV of overdrive each way
.param tlo = 10.3n
.param tmid = {tlo + tramp + 40n}
.param thi = {tmid + tramp + 40n}
.param tstop = {thi + tramp + 40n}
.csparam tstop = {tstop}

* FORCE
VIN vin 0 {vdd}
* Reference through 10 ohm and the clock through 50 ohm with 50 ps edges, as the harness
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 10
VCLK clk_source 0 PULSE(0 {vdd} 2.5n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_source clk 50
* SAT high, so MID's clock runs
VSAT sat 0 {vdd}
* VREG: a ramp through each tap, then 10 mV above and below it, the steps just after falling edges
VREG vreg 0 PWL(0 1.2 {tlo} 1.2
+ {tlo+0.1n} {1.14-span} {tlo+tramp} {1.14+span}
+ {tlo+tramp+0.1n} 1.15 {tlo+tramp+10n} 1.15 {tlo+tramp+10.1n} 1.13 {tlo+tramp+20n} 1.13
+ {tlo+tramp+20.1n} 1.15 {tlo+tramp+30n} 1.15 {tlo+tramp+30.1n} 1.13 {tlo+tramp+40n} 1.13
+ {tmid+0.1n} {1.20-span} {tmid+tramp} {1.20+span}
+ {tmid+tramp+0.1n} 1.21 {tmid+tramp+10n} 1.21 {tmid+tramp+10.1n} 1.19 {tmid+tramp+20n} 1.19
+ {tmid+tramp+20.1n} 1.21 {tmid+tramp+30n} 1.21 {tmid+tramp+30.1n} 1.19 {tmid+tramp+40n} 1.19
+ {thi+0.1n} {1.22-span} {thi+tramp} {1.22+span}
+ {thi+tramp+0.1n} 1.21 {thi+tramp+10n} 1.21 {thi+tramp+10.1n} 1.23 {thi+tramp+20n} 1.23
+ {thi+tramp+20.1n} 1.21 {thi+tramp+30n} 1.21 {thi+tramp+30.1n} 1.23 {thi+tramp+40n} 1.23)

* DUT
XLADDER vref 0 t122 t120 t114 t120f kumrel_ladder
XCLKBUF vin 0 clk sat clk_int clk_mid kumrel_clkbuf
XLO vin 0 clk_int t114 vreg lo lo_b kumrel_comparator
XMID vin 0 clk_mid t120 vreg mid mid_b kumrel_comparator
XHI vin 0 clk_int vreg t122 hi hi_b kumrel_comparator_fine
* The controller's clock pin and the top's wire loads
XCKPIN 0 clk_int 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWIRES 0 0 0 0 t122 t120 t114 t120f clk_int clk_mid lo mid hi sat 0 kumrel_wires

* START
.nodeset v(lo)=0 v(lo_b)={vdd} v(mid)=0 v(mid_b)={vdd} v(hi)=0 v(hi_b)={vdd}

* SAVE
.save v(vin) v(clk) v(clk_source) v(clk_int) v(vreg) v(lo) v(mid) v(hi) v(t122) v(t120) v(t114) v(t120f)

.control
op
let t122_v = v(t122)
let t120_v = v(t120)
let t114_v = v(t114)
let t120f_v = v(t120f)
echo tap_122_v = $&t122_v
echo tap_120_v = $&t120_v
echo tap_114_v = $&t114_v
echo tap_120f_v = $&t120f_v
tran 5p $&tstop 0 50p
set wr_singlescale
set wr_vecnames
wrdata comparators.txt v(clk_source) v(clk_int) v(vreg) v(lo) v(mid) v(hi) v(t122) v(t120) v(t114)
.endc
.end
