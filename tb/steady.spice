* KUMREL steady state at 0.1, 10 and 2 mA (0.1 mA at the operating point, 10 mA reached from
* below, 2 mA from above), or just under the corner's own SAT trip, reached from below

* INCLUDE
.include $ROOT/tb/harness.spice

* PARAMETERS
* Two modes, one deck. trip = 0 (the chattering and static-error rows): 0.1 mA is watched first,
* from the operating point: with every unit off and the analog loop regulating alone, it is the
* state that 0.1 mA reached from above ends in once the last unit is shed (the half unit carries
* at least 0.34 mA at 1.2 V, so none can stay on under HI's trip at 0.1 mA). The window starts
* 0.1 us after the operating point, the controller out of reset at 20 ns. The load then ramps to
* 10 mA in 0.3 us, so SAT and LO add the units from below (the case of the SAT and HI limit cycle,
* C1), and down to 2 mA, reached from above, so units are shed on HI (the high side of the static
* error, S1); 2 mA from below is crossed by the ramp bench. 10 mA is held 1.65 us and 2 mA 1.3 us,
* and the last 1 us of each watched. Near 10 mA the count climbs by SAT's half-unit adds, one in
* 8 cycles (40 ns), the last once the analog share has crept up to SAT's trip: at ss_hot it came
* 263 ns after the ramp at nominal and 483 ns after it in mismatch sample 1 (the CI run of
* 5f52449, where 0.45 us to settle put it inside the window), so 10 mA gets 0.65 us to settle.
* The ramp down takes 0.4 us: HI sheds half a unit in three edges, 23 sheds from 14 units to 2.5
* at ss_cold, and in 0.2 us the load outran them
* (VREG 1.485 V, every unit shed, LO adding back, settled 0.5 us after the ramp; doc/failures.md,
* "Steady loads, third pass"). In the 23 runs of the CI run of bd4b636, with whole-unit sheds,
* the last unit moved at most 181 ns after the ramp to 10 mA and 91 ns after the ramp down to
* 2 mA: units a little in excess lift VREG towards their triode balance with a time constant near
* 100 ns, and when that balance lies close to HI's trip point the last shed comes a time constant
* or so after the ramp.
* trip = 1 (U1, the static error at the worst load): the deck first finds this corner's own SAT
* trip with the controller in reset (below), then starts at 0.1 mA, ramps in 0.2 us to 95% of
* the trip and holds it 1.2 us, 0.2 us to settle and the last 1 us watched. Reached from below, no
* unit is on and the analog share carries the whole load, at the most it carries in steady state.
.param trip = 0
.csparam trip = {trip}
* ihold is set by the deck once it has found the trip; 1 mA is a placeholder
.param ihold = 1m
.param trip_fraction = 0.95
.csparam trip_fraction = {trip_fraction}
.param thold = 1.3u
.param thold_high = 1.65u
* the load's corners: t1 end of the first level, t2 end of the first ramp, l2 the second level,
* held to t3, then a ramp to l4 by t4, held to tstop
.param t1 = {trip > 0 ? 0.1u : 1.1u}
.param t2 = {trip > 0 ? 0.3u : 1.4u}
.param l2 = {trip > 0 ? ihold : 10m}
.param t3 = {trip > 0 ? 1.4u : t2 + thold_high}
.param t4 = {trip > 0 ? 1.45u : t3 + 0.4u}
.param l4 = {trip > 0 ? ihold : 2m}
.param tstop = {trip > 0 ? 1.5u : t4 + thold}
.param ttap = {t1 - 1u}
.csparam tstop = {tstop}
.csparam ttap = {ttap}
.csparam ttap_end = {t1}

* FORCE
* Supply with 50 mohm of package and grid resistance
VIN vin_src 0 {vdd}
RIN vin_src vin 0.05
* Load, measured through VSENSE: 0.1 -> 10 -> 2 mA by ramps of 0.3 and 0.4 us (trip = 0), or
* 0.1 mA -> 95% of the trip by a ramp of 0.2 us (trip = 1)
VSENSE vreg vload 0
ILOAD vload 0 PWL(0 0.1m {t1} 0.1m {t2} {l2} {t3} {l2} {t4} {l4})
* Added load for the trip search alone; zero in the transient
ISEARCH vload 0 0

* SAVE
.save i(vsense) v(xdut.t120) v(xdut.sat)

.control
* Tap shift: the clocked T120 over the 1 us window at 0.1 mA against its unclocked value at the
* operating point. MID is idle there (SAT low), so this is LO's and HI's share of the shift; the
* ladder bench holds SAT high for MID's kickback on T120 as well
op
let t120_idle = v(xdut.t120)
set t120_idle = "$&t120_idle"

* SAT TRIP (trip = 1)
* With the controller in reset (the operating point's), no unit is on and the analog share is the
* load: the share is raised from 0.1 mA until SAT rises, in 40 uA steps and then 2 uA steps over
* 100 uA about the crossing. The last rise is taken, as in the buffer bench: the replica's start
* can pulse SAT where it turns on. The load is then held at 95% of the load at that rise.
* Each analysis makes a plot of its own, so figures cross between them as variables
if trip gt 0
  dc ISEARCH 0 1.8m 40u
  let sat_rel = v(xdut.sat) - vlogic / 2
  meas dc search_coarse find i-sweep when sat_rel=0 rise=last
  let fine_top = search_coarse + 50u
  let fine_bottom = max(search_coarse - 50u, 0)
  set fine_top = "$&fine_top"
  set fine_bottom = "$&fine_bottom"
  dc ISEARCH $fine_bottom $fine_top 2u
  let sat_rel_fine = v(xdut.sat) - vlogic / 2
  meas dc search_fine find i-sweep when sat_rel_fine=0 rise=last
  let trip_load = 0.1m + search_fine
  let hold_load = trip_fraction * trip_load
  let sat_trip_load_ma = 1000 * trip_load
  let trip_hold_ma = 1000 * hold_load
  echo "sat_trip_load_ma = $&sat_trip_load_ma"
  echo "trip_hold_ma = $&trip_hold_ma"
  set hold_value = "$&hold_load"
  alterparam ihold = $hold_value
  reset
end
tran 50p $&tstop 0 250p
let vreg = v(vreg)
let iload = i(vsense)
let nunits = (v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) + v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) + 0.5 * v(xdut.en_half)) / vlogic
* The tap shift needs the 1 us at 0.1 mA, which only trip = 0 has
if trip eq 0
  meas tran t120_clocked avg v(xdut.t120) from=$&ttap to=$&ttap_end
  let tap_shift_mv = 1000 * (t120_clocked - $t120_idle)
  echo "tap_shift_mv = $&tap_shift_mv"
end
set wr_singlescale
set wr_vecnames
wrdata steady.txt vreg iload nunits
.endc
.end
