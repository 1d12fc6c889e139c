* kumrel_ladder tap error and kickback with the three comparators clocked at 200 MHz

* PARAMETERS
.param period = 5n
.param rclock = 200
.param vvreg = 1.2

* FORCE
* Reference and supply from the bench
VVREF vref_s 0 {vref}
RVREF vref_s vref 10
VVIN vin 0 {vdd}

* Bench clock: 200 MHz, 0 to VIN, 50 ps edges, through its source resistance; low at the
* operating point, so the run starts from the unclocked ladder
VCLK clk_s 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n {period})
RCLK clk_s clk_in {rclock}

* VREG held by a source, 1.2 V then 1.14 and 1.22 V
VVREG vreg_s 0 {vvreg}
RVREG vreg_s vreg 10

* DUT
XDUT vref 0 t122 t120 t114 t120f kumrel_ladder

* Clock buffer and comparators as in the top; SAT held high, so MID is clocked as at a high
* load and its kickback on T120 is the worst case
XCLK vin 0 clk_in vin clk clkmid kumrel_clkbuf
XLO vin 0 clk t114 vreg lo lob kumrel_comparator
XMID vin 0 clkmid t120 vreg mid midb kumrel_comparator
XHI vin 0 clk vreg t122 hi hib kumrel_comparator_fine

* Loads: controller clock pin and comparator outputs (about 5 fF each), OTA input gate on T120F
XCCTRL clk 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCLO lo 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCMID mid 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCHI hi 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
XCOTA t120f 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* SAVE
.save v(vin) v(clk) v(t122) v(t120) v(t114) v(t120f) i(VVREF)

.control
set taps = ( t122 t120 t114 )
set ideal = ( 1.22 1.20 1.14 )
set levels = ( 1200 1140 1220 )
set k = 1
foreach vr 1.2 1.14 1.22
  alterparam vvreg = $vr
  reset
  * 1.2 us: three times the slowest tap settling (370 ns at T114), so the start has died out
  tran 5p 1202n
  let vhalf = v(vin)[0] / 2
  set vh = "$&vhalf"

  * Last sampling instant (CLK at the comparators) and the decision window after it
  meas tran tsample when v(clk)=$vh rise=1 td=1195n
  let tend = tsample + 300p
  let tperiod = tsample - 5n
  let tfour = tsample - 20n
  set ts = "$&tsample"
  set te = "$&tend"
  set tp = "$&tperiod"
  set tf = "$&tfour"

  * String current over the last four cycles
  meas tran iref avg i(VVREF) from=$tf to=$ts
  let istring_ua = -iref * 1e6
  echo istring_$levels[$k]_ua = $&istring_ua

  set n = 1
  foreach tap $taps
    * Unclocked: the operating point, clock low
    let vdc = v($tap)[0]
    meas tran vat find v($tap) at=$ts
    meas tran vhigh max v($tap) from=$ts to=$te
    meas tran vlow min v($tap) from=$ts to=$te
    meas tran vpeak pp v($tap) from=$tp to=$ts
    meas tran vmean avg v($tap) from=$tf to=$ts
    let error_mv = (vat - $ideal[$n]) * 1e3
    let ripple_mv = max(abs(vhigh - vdc), abs(vlow - vdc)) * 1e3
    let pp_mv = vpeak * 1e3
    let shift_mv = (vmean - vdc) * 1e3
    let static_mv = (vdc - $ideal[$n]) * 1e3
    echo {$tap}_static_$levels[$k]_mv = $&static_mv
    echo {$tap}_error_$levels[$k]_mv = $&error_mv
    echo {$tap}_ripple_$levels[$k]_mv = $&ripple_mv
    echo {$tap}_pp_$levels[$k]_mv = $&pp_mv
    echo {$tap}_shift_$levels[$k]_mv = $&shift_mv
    let nn = $n + 1
    set n = "$&nn"
  end

  * Filtered tap: ripple over the last cycle and its offset from T120
  meas tran fpeak pp v(t120f) from=$tp to=$ts
  meas tran fmean avg v(t120f) from=$tf to=$ts
  meas tran tmean avg v(t120) from=$tf to=$ts
  let t120f_pp_mv = fpeak * 1e3
  let t120f_offset_mv = (fmean - tmean) * 1e3
  echo t120f_pp_$levels[$k]_mv = $&t120f_pp_mv
  echo t120f_offset_$levels[$k]_mv = $&t120f_offset_mv

  let kk = $k + 1
  set k = "$&kk"
end
.endc
.end
