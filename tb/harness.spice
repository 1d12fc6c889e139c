* Whole-circuit harness shared by the KUMREL benches: reference, bias, clock, reset, decoupling,
* the LDO and its start. The deck brings VIN (node vin), the load (on node vreg) and the analyses.

* INCLUDE
.include $ROOT/circuits/kumrel_ldo.spice
.include $ROOT/tb/decap.spice

* OPTIONS
* KLU: a third less CPU at equal figures; no deck on this harness runs .noise, which KLU breaks.
* RELTOL 2e-3: 28% fewer time points than the default 1e-3. Trials on the extracted core: at tt,
* droop (phase 0, VIN 1.62 V) 95.42 against 95.44 mV and recovery 33.99 against 34.00 ns; at
* ss_cold, steady static error 6.403 against 6.402 mV and ripple 0.251 against 0.254 mV with no
* shift in either. 3e-3 and 5e-3 made HI decide wrongly at ss_cold (HI high with VREG at 1.19 to
* 1.20 V): 23 shifts in 1 us at 10 mA in a mismatch sample at 3e-3, 27 at 5e-3 at nominal. The
* same failure under xtrtol 2, traced cycle by cycle, was a step longer than the fine latch's
* regeneration (about 100 ps at ss_cold) landing on the wrong side; these settings took 45 to
* 60 ps there (doc/failures.md).
.options klu reltol=2e-3

* PARAMETERS
.param tclk = 5n
.param trst = 20n
* Logic high of the controller's bridges, to count units from their enables
.csparam vlogic = {vdd}

* FORCE
* Reference and bias as delivered on chip: 1.3 V through 10 ohm (a buffered reference; the ladder
* draws 15 uA), 10 uA from their own supply
VREF vref_src 0 {vref}
RREF vref_src vref 10
VBIAS vbias 0 {vdd}
IBIAS vbias ibias {ibias}
* 200 MHz clock, 50 ps edges, 50 ohm driver
VCLK clk_src 0 PULSE(0 {vdd} 2.5n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_src clk 50
* Controller held in reset for the operating point
VRST rst_src 0 PWL(0 0 {trst} 0 {trst+1n} {vdd})
RRST rst_src rst_n 1k
XDECAP vreg 0 bench_decap

* DUT
XDUT vin 0 vreg vref ibias clk rst_n kumrel_ldo

* START
* Latches start decided (no decision pending), VREG at target
.nodeset v(xdut.lo)=0 v(xdut.lo_b)={vdd} v(xdut.mid)=0 v(xdut.mid_b)={vdd}
+ v(xdut.hi)=0 v(xdut.hi_b)={vdd} v(vreg)=1.2

* SAVE
.save v(vreg) v(vin) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5)
+ v(xdut.en6) v(xdut.en7) v(xdut.en8) v(xdut.en9) v(xdut.en10) v(xdut.en11) v(xdut.en12)
+ v(xdut.en13) v(xdut.en14) v(xdut.en15) v(xdut.en_half)
