* kumrel_ladder tap error and kickback with the three comparators clocked at 200 MHz; VREF's
* input current and the source impedance that keeps every tap within 1 mV (review U5)

* PARAMETERS
.param period = 5n
.param rclock = 200
.param vvreg = 1.2

* FORCE
* Reference and supply from the bench; RVREF is the reference's source impedance, 10 ohm for
* every figure but the impedance check below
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

* VREF source impedance, DC part: two operating points (clock low, comparator inputs idle) at
* RVREF 10 and 110 ohm give each tap's shift per ohm at the string's DC current. 110 ohm is near
* the answer, since the string's 88 kOhm bends the shift (1% less a ohm at 1 kOhm). T120F is
* included: no DC current, so it follows T120. Tap values are kept as mV from the ideal, since
* $& passes six digits.
set alltaps = ( t122 t120 t114 t120f )
set allideal = ( 1.22 1.20 1.14 1.20 )
op
let iop = -i(VVREF)
set iop = "$&iop"
set v10 = ( )
set n = 1
foreach tap $alltaps
  let x = (v($tap) - $allideal[$n]) * 1e3
  set v10 = ( $v10 "$&x" )
  let nn = $n + 1
  set n = "$&nn"
end
alter RVREF = 110
op
set dcslope = 0
set n = 1
foreach tap $alltaps
  let s = abs($v10[$n] - (v($tap) - $allideal[$n]) * 1e3) * 1e-3 / 100
  if s gt $dcslope
    set dcslope = "$&s"
  end
  let nn = $n + 1
  set n = "$&nn"
end
alter RVREF = 10

set vref_ua = 0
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
  if istring_ua gt $vref_ua
    set vref_ua = "$&istring_ua"
  end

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

* VREF input current: the worst string current of the three levels
echo vref_input_ua = $vref_ua

* Largest VREF source impedance for 1 mV at every tap, counted from an ideal source. The
* comparator inputs are gates, so once clocked VREF's mean current is still the string's; the
* kickback adds ripple, which a source impedance hardly changes (each tap's charge comes from
* its 40 to 60 pF, refilled through about 5 kOhm of string). So the mean shift per ohm is the
* DC one scaled by the clocked mean current (istring, the kickback's rectified part included).
* This saves a second set of transients: run at 110 ohm, they gave the same shift per ohm to
* 0.2%, in the taps' means and at the sampling instant (tt, ss_cold, all three levels).
let rshift = $dcslope * $vref_ua / $iop * 1e-6
let vref_rmax_ohm = 1e-3 / rshift
echo vref_rmax_ohm = $&vref_rmax_ohm
.endc
.end
