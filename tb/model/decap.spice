* KUMREL model: the bench's decoupling capacitance against VREG

* INCLUDE
.include $ROOT/tb/decap.spice

* FORCE
VREG vreg 0 1.2 ac 1

* DUT
XDECAP vreg 0 bench_decap

* SAVE
.save i(VREG)

.control
* 1 MHz probe from far below any droop up to the highest VIN
foreach mv 400 500 600 700 800 900 1000 1100 1200 1300 1400 1500 1600 1700 1800 1900 2000
  let volts = $mv / 1000
  alter VREG dc = $&volts
  ac lin 1 1meg 1meg
  let cap_pf = -imag(i(VREG)) / (2 * pi * 1e6) * 1e12
  echo decap_{$mv}_pf = $&cap_pf
end
.endc
.end
