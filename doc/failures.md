# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Analog loop

- **OTA polarity.** With INP on the output-side input device, OUT fell as VREG rose and the loop
  was positive. INP moved to the mirror-diode side.
- **OTA mirror headroom at ss_cold.** An L = 1 PMOS mirror needs about 1.25 V of source-to-gate
  voltage at -40 C, so OBAL sat at 0.37 V and the input pair went into triode. The mirror went to
  L = 0.18 and its diode closes through 15 kohm, which lifts OBAL 0.22 V above the mirror gate.
- **Buffer tail starved at ss_cold.** With OBAL at 0.74 V the tail node sat at 58 mV and the full
  share was 0.58 mA. Fixed by the OBAL lift and a W/L = 4 bias unit.
- **Short mirrors at ff_hot.** At L = 0.15 drain-induced barrier lowering turned the 1:12 NMOS
  mirror into about 1:40 and raised the PASSA ratio 3.6x in weak inversion: 580 uA of minimum share
  and 6.6 mA of full share. The fold went to L = 0.5, the NMOS mirror, the shunt diode and PASSA to
  L = 0.3, and the minimum-share sink was made smaller.
- **PASSA ratio.** At L = 0.15 and 16x the full share was 1.2 mA at ss_cold, below the 1.5 mA loop
  point; 24x restored it but cut the ff_hot phase margin to 43 to 45 degrees. PASSA is 16x at
  L = 0.3.
- **No turn-off room at ff_hot.** The buffer's pair needs about 0.4 V above its half-share point to
  reach the minimum share, and OTA OUT has about 0.3 V above OBAL there. Unequal degeneration moves
  the half-share point 50 mV below OBAL. That still left the 40 uA loop point at ff_hot
  inactive; the second cut below reached it.
- **Deck mistakes.** A second `op` in `.control` starts a new plot and drops the vectors made
  before it, and `>` in `.control` is a redirect. Values now pass through `set` variables, and
  comparisons use `gt` and `lt`.

## Controller and its build

- **Recovery after the step (R5).** With one shed on every HI edge, VREG fell back through
  1.22 V several cycles after the units already matched the load: at ss_cold, 1.62 V, 10 units
  were shed to 4 where 6 were needed, VREG dipped below 1.14 V a second time and recovery took
  172 ns against 150 ns. Shedding on every other edge gave 63 ns there but still 105 ns and four
  zone exits at ff_cold, 1.98 V; the register now sheds on every third edge while HI holds, which
  gives 31 to 51 ns at ff_cold. Adding stays at one unit a cycle, since the droop depends on it.

- **vlnggen output name.** vlnggen names its library after a `.v` source only, so a `.sv` build came
  out as `build/.so`, and it exits 0 when Verilator fails. The Makefile builds in `build/vlnggen`,
  checks that the library exists and renames it.
- **`.param` in `.control`.** A `.control` block cannot read a `.param`, so `$&vdd` was empty and
  every measure of the cosim deck failed. The decks export what they need with `.csparam`.
- **Reset bench output.** Icarus's `$finish` prints a line on stdout, which the bench's only output
  line must not share: `$finish(0)`, with diagnostics on stderr.

## Measurement code

- **Steady windows ran into the ramps.** With 5 ns bins and a 1% band, windows ran 5 to 15 ns into
  the next ramp and inflated ripple and shifts. Each window now ends at the last sample within 0.1%
  of its stretch's median load.
- **Wrong-order case.** The first case for a wrong load order merged two equal holds into one
  stretch, so it tested the count of windows rather than their order. The case now uses 0.1, 10, 2,
  10 and 0.1 mA.
- **numpy threads.** OpenBLAS started a thread per core under the tools; they run with
  `OPENBLAS_NUM_THREADS=1`.

## Benches

- **Reference through 1 kohm.** The harness first fed VREF through 1 kohm; the ladder's 15 uA
  dropped 15 mV there, so every tap sat 1.15% low and VREG regulated near 1.185 V, with static
  errors up to 34 mV at tt in the first whole run. The reference now comes through 10 ohm, as from
  a buffered on-chip reference.

- **Bench parameters.** signoff requires a swept parameter to appear as `{phase}` in the deck; the
  droop deck first used `phase` only inside a larger expression and was refused.
- **Counting units.** The quiescent and supply decks first lost their `nunits` line in an edit,
  and ngspice has no `round()`; both failed at their first run and now use `floor(x + 0.5)`.
- **Supply rejection from a late tone.** `psr.py` first took the last two periods of the run
  whatever the tone's start, so a run that began its tone 1.5 periods before the end read 15 mV on
  VIN instead of 20 mV and still printed a figure. Its pytest case caught it: the tool now requires
  the same tone amplitude in every period of the window.

## Analog loop, second cut

- **Slow start-up.** `t_start_ns` was 1147 at tt against 1000. The VG diode was not the slow part:
  the buffer's NMOS mirror node decayed as 1/t in weak inversion and the 1:12 mirror copied that
  onto VG. A 0.1 uA sink from VBN on the mirror node turns the mirror off once the fold current
  falls below it; start-up is now 233 to 552 ns.
- **Band out of the OTA's reach at ff_hot.** OUT has only 0.17 to 0.33 V above OBAL there, and the
  share needed about 0.25 V to fall to 40 uA. The buffer's pair became 2:1 (IN side wider) and the
  OTA's mirror 6:5, which centres VREG at 40 uA of share within 1.198 to 1.204 V at every corner.
- **Wide buffer input device.** A 64 um IN-side device, to sharpen the turn-off, loaded the OTA's
  output and cut the phase margin to 35 degrees; it went back to 4 um.
- **Mixed lengths in the buffer's pair.** An L 0.15 / L 0.25 pair moved the turn-off by 0.17 V
  between corners. The pair now differs in fingers only.
- **Second operating point in the loop bench.** A free operating point landed at VREG 1.91 V
  (ff_hot, 40 uA) or 0.49 V (ss_cold, high shares). The bench now finds its operating point under
  a 1 GH hold swept from 1.1 to 1.3 V.
- **Higher OTA gain.** Mirror L 0.25 narrowed the analog band to about 20 mV but cut the phase
  margin to 32 to 39 degrees and broke ss_cold at 1.62 V; it was not kept.
- **Loop bench blind to the loop's sign.** With the OTA's inputs exchanged (the planted fault),
  the bench's held operating point still sat at 1.198 V and it printed a phase margin of 232
  degrees, 180 plus the phase at crossover. The bench now also requires the loop gain's phase at
  100 Hz to lie within 30 degrees of zero, and prints 0 otherwise.

## Comparators and ladder

- **Offset towards the last decision.** The SR latch's NAND inputs sat directly on the StrongARM's
  output nodes, whose capacitance depends on the held state; that gave 12 mV of offset towards the
  last decision. Two inverters a side now stand between the StrongARM and the latch.
- **Hysteresis with a long latch NMOS.** At L = 0.5 both output nodes fell far before regenerating,
  both inverters tripped, and the held state decided the race. The first inverter now trips low and
  the latch NMOS is L = 0.3.
- **Offset from a small latch.** A minimum latch NMOS passed about a third of its mismatch to the
  input: sigma(Vos) 7.5 mV at first, 3.9 to 4.1 mV with an 8 um2 pair and a W = 4 latch NMOS.
- **lvt input pair.** Its matching constant is 1.6 times that of nfet_01v8; the pair moved to
  nfet_01v8 (3.47 mV instead of 4.12 mV at the same size, with headroom to spare at 1.14 V).
- **Precharge overlapping the tail.** The precharge PMOS on the pair's drains still conducted when
  the tail turned on, and their Vth mismatch became offset. The tail is now clocked two inverters
  after CLK: 2.52 mV at 8 um2, and 2.34 mV for the fine cell that HI uses.
- **Kickback on the taps.** The pair's channel charge, about 30 fC a cycle, gave 0.9 to 1.0 mV of
  ripple on 30 pF taps. T122 now carries 60 pF and T120 and T114 40 pF: 0.22 to 0.40 mV.
- **Ladder bench too short.** A 402 ns run is about one time constant of a 40 pF tap and mixed the
  start-up into the shift and ripple figures; the bench now holds each VREG level 1.2 us.

## Whole circuit

- **SAT and HI limit cycle at ff_cold (fixed by the third analog cut below).** In the first whole CI run, ff_cold with mismatch
  samples 2 and 3 made 20 shifts in 1 us at 10 mA. With five units the analog share sits near 54%
  of full, above SAT's trip point there (61 to 72% of a full share of 2.05 to 2.61 mA), so SAT adds a
  sixth unit; one unit is 1.75 mA, more than the share it relieves, so the units are in excess, VREG
  climbs through 1.22 V and HI sheds the unit again, every 100 ns. Raising SAT's replica ratio to
  40:3 lifted the ff_cold trip to 71 to 81% but pushed the ss_cold trip to 91%, where the loop only
  reaches 91 to 94% of the full share, so it was not kept. The fix needs SAT referred to a unit's
  current, or a gate-low rail that caps the units at the strong corners (design review R4); both
  rows were listed in `signoff/pending` until the third analog cut met them.
- **A shed inside the watch window.** In the first whole run, ss_cold with the first mismatch
  sample shed its last unit at 2 mA 330 ns after the ramp down from 10 mA, inside the 1 us watch
  window (one shift, 34 mV of ripple). Three units there carry 2 mA at about 1.216 V, so VREG crept
  up to HI's trip point with a time constant near 100 ns. Loads reached from above now get 1 us to
  settle before the watch.

## Analog loop, third cut: SAT against a unit, corners closed

- **SAT referred to the full share.** The limit cycle above. SAT now compares a copy of the
  share (one PASSA finger) with a one-finger slice of a power unit, whose drain a cascode holds
  at VREG: the trip is 1.13 to 1.29 units over corners and both VIN ends (`buffer` bench).
- **Replica held off by a floating cascode gate.** With the replica off, nothing held the
  cascode's gate, which floated up; when the replica turned on MC stayed off, the trip node rose
  on the share copy alone, and SAT added a unit at 0.7 mA of share at tt (20 shifts in the
  `steady` window at 2 mA). A 0.1 uA sink keeps the gate biased at rest.
- **Replica start slower than the SAT hold.** The replica's drain then kicked the cascode's
  gate up through MC's gate capacitance, and the 0.1 uA took 110 ns to bring it back: SAT stood
  high long enough to add. A 2.5 uA sink switched in with the replica clears it within about
  10 ns, well under the synchroniser and the eight-cycle hold.
- **Cascode headroom at cold.** The cascode's gate sits one pfet VSG under VREG: 0.04 to 0.06 V at
  the cold corners, where the sink beneath it is in triode and the replica's drain rises to
  1.23 to 1.27 V. The replica then reads low and the trip falls to 1.13 units at ss_cold against
  1.29 at ff_hot. L 0.15 in the cascode and its diode gave headroom but a 90 mV spread of the
  replica's drain from DIBL; L 0.3 was kept.
- **NMOS mirror 1:16 for the full share.** It lowered the phase margin at 40 uA to 43.7 degrees at
  tt (the mirror node's capacitance grows with the ratio). A fourth tail unit (20 uA) raises the
  full share instead and leaves the low-share poles where they were.
- **20 uA tail and the minimum share at ss_hot.** With the larger tail the OBAL leg still carried
  about 1% of it at the top of OTA OUT, 49 uA of share, so the 40 uA loop point at ss_hot had no
  operating point. The IN side went to four fingers (4:1).
- **OBAL moving with the OTA's imbalance.** OBAL was the mirror diode's drain, 15 kOhm above its
  gate: when VREG rose the pair unbalanced, the lift doubled and OBAL rose towards OUT, so the
  share rose again above 1.21 V. The loop bench found a second operating point at 1.28 V (ss_hot,
  40 uA). OBAL is now a replica of one diode finger on 2.5 uA, fixed against the imbalance.
- **OTA offset.** 4.7 mV sigma (12 samples) with the lvt pair and the L 0.18 mirror: the pair gave
  about 3.7 mV of it. The pair is now nfet_01v8, 20 um2 each, and the mirror L 0.25: 2.4 mV. A
  longer mirror (L 0.5) put the pair in triode at ss_cold, VIN 1.62 V.
- **OTA output pole.** The mirror's drain and overlap capacitance set the OTA's gain-bandwidth;
  its own output resistance gave 31 dB and a 40 MHz pole. A 95 kOhm resistor from OUT to the
  diode's drain sets the gain near 21 dB and the pole above 120 MHz. A 40 uA tail gave about
  1.5 dB more gain at the same margin but put the quiescent current at 208.8 uA; the tail is
  30 uA.
- **Quiescent current.** 208.8 uA with the first third cut: the two synchroniser flip-flops add
  9 uA to the controller's estimate (13.2 uA), the share copy drew 4 uA into the held-low trip
  node at 0.1 mA, and the OTA had 40 uA. The copy got a drain switch and the OTA went back to
  30 uA: 189.35 uA. An enable copy of W 0.6 tripped at 0.1 mA (the narrow device reads three
  times its width ratio) and went back to W 1.5.
- **Fold starved at ss_cold.** A W 2 fold PMOS left the OBAL-side device in triode at 1.5 mA of
  share at ss_cold, VIN 1.62 V (no operating point in the loop bench). The fold is W 3.
- **Tail boost with the replica.** Two more tail units switched in with SAT's enable raised the
  share at 2.5 mA by 7 mV at ff_hot, but at a share near the enable's threshold the enable became
  a high-gain path inside the loop (ss_cold, 150 uA: 222 kHz and 92 degrees, no loop to speak of).
  Not kept.

## Benches, third cut

- **Droop run one step short.** With the run ending exactly 1.0 us after the step, ngspice's last
  point fell a fraction of a step before it and `droop.py` refused the run as shorter than 1.0 us.
  The deck now runs to the step plus 1.05 us.
- **Start-up ringing.** The start-up deck's trapezoidal steps rang on VG when VIN ramped, and the
  bias looked settled late; it now runs `.options method=gear` and measures PASSA's current
  through an ammeter.
- **Multi-finger mirror devices.** `XMN2` as one nf = 13 device binned differently from the 13
  single-finger devices that the layout draws; the schematic now repeats the single-finger device.
- **res_high_po of width 0.35.** The extracted resistors read 11 to 16% above the generic model
  with W = 0.35; the schematics use `sky130_fd_pr__res_high_po_0p35`, the kit's model for that
  width, in the OTA, the buffer and the ladder's filter.

## Layout

Found by the first extractions, DRC and LVS of each drawing, each mended in the script:
- **Comparator clock coupling.** The first comparator drawing coupled CLK unequally into the two
  sides of the latch: -7.5 mV of offset extracted. The clock route was redrawn symmetric; the
  residual offset is +1.5 mV (extracted, nominal).
- **Comparator delay extracted.** The first extraction gave 1249 ps at ss_hot against 1 ns, from
  the wiring capacitance on the latch nodes; the redrawn cells give 979 ps (coarse) and 995 ps
  (fine) at ss_hot, the fine cell with 5 ps to spare.
- **Shorts found by LVS.** XN against DP, and a VIN feed, in the comparator; the buffer's trip node
  against the replica sink, and the share copy against VG.
- **Rules.** Local-interconnect notches, met1 spacing and the replica sink's gate contact in the
  OTA; local interconnect too close to a gate in the buffer; the guard ring's vias in PASSA.
- **Finger counts.** An integer division in the buffer's script drew a wrong finger count.

## Quiescent current on the extracted core

- **220.8 uA against 200.** The first whole CI run with the drawn cells extracted measured
  207.6 uA of transistor current plus the controller's 13.2 uA. Split by block at tt (scratch deck
  with a source per block): the comparators drew 33.1 (LO), 36.0 (MID) and 52.2 uA (HI) against
  26.4, 28.9 and 43.7 on schematics, and the clock buffer 25.1 against 16.0, all from the drawn
  cells' wiring capacitance at 200 MHz. In the coarse cell 13 of 27 uA go to precharging the
  pair's drains (their junctions and the pair's channel charge), 8 to the latch nodes.
- **Smaller pairs.** A coarse pair of W 6, L 0.3 with a W 2 latch NMOS saved 4.6 uA a cell but its
  sigma(Vos) went from 3.2 to 4.6 mV (8 samples) against LO's 5 mV; the fine cell at W 12 or 16,
  L 0.3 saved 7 to 13 uA but gave 3.8 to 4.3 mV against HI's 3 mV. Not kept.
- **MID clocked only with SAT.** The controller reads MID only in `sat & mid`, so the clock buffer
  now gates MID's clock with SAT, latched while CLK is low: 181.7 uA at tt on the extracted core.
  The controller's synchroniser holds `sat & mid` low until MID has made a whole decision.

## Static error on a slow ramp at ff_hot (closed by the half unit)

The `ramp` bench reaches 10 mA in 5 us. At ff_hot the analog share carries up to SAT's trip,
2.5 mA (1.29 units of 1.95 mA), before a unit is added, and at that share VREG is 1.159 V:
40.7 mV from 1.2 V against 36 (schematics, `signoff sim ... ramp --corner ff_hot`); 36.35 mV
with the drawn cells extracted (the first whole CI run of the layout). The share is
then 73% of the path's full share, where the degenerated pair compresses. Three changes were tried
on the loop bench at 2.5 mA, ff_hot:
1. NMOS mirror 1:15: VREG +6 mV, worst phase margin 55.8 degrees (ss_cold, 500 uA).
2. Gain resistor 125 um (higher OTA gain): +3 mV, worst margin 54.6 degrees.
3. Both: +8 mV, worst margin 50.1 degrees.
Halving the pair's degeneration gave +2 mV and cost 6 degrees. Attempts 2 and 3 took the margin
under its 55-degree aim; attempt 1 kept a worst margin of 55.8 degrees on schematics with the
5 us ramp (the pending row said that every attempt cost the aim, which was wrong for it). None
was taken up, and the row stayed in `signoff/pending` until the half unit (design review U1, V1) halved the
share that the analog path carries before SAT adds: at ff_hot the trip is now 1.46 mA and the
ramp row 20.38 mV (`signoff sim signoff/kumrel.toml ramp --corner ff_hot` on the extracted core
of 5d66ee5), and in CI (README, results table).

## The half unit (design review U1, V1)

- **SAT's replica ratio.** SAT must trip above 1.1 x (Iu/2 + minimum share) at every corner, both
  VIN ends, with mismatch, with the buffer's tail unchanged. With the replica NMOS MN5 at three
  fingers of 1.0 um the trip fell to 0.53 unit currents at ss_cold, 1.62 V, under the 0.55 and
  more that the margin needs; at 1.2 um it rose to 0.68 to 0.79 units, more share for the
  analog path to carry at the trip than the margin asks. 1.15 um gives 0.643 to 0.757 units
  (0.446 mA at ss_cold, 1.62 V, to 1.43 mA at ff_hot, 1.98 V), a trip margin of 1.167 to 1.372
  nominal and at least 1.12 in three mismatch samples at ss_cold and ss_hot, 1.62 V (buffer
  bench, extracted buffer, `signoff sim` while designing); the CI figures are in the README.
- **Model bench: the fine SAT sweep.** The model's analog deck found SAT's trip with VREG swept in
  2 mV steps, then in 0.1 mV steps over 1 mV either side of the interpolated crossing. SAT now
  switches inside one 2 mV step, so the interpolation put the crossing at 1.19304 V where it is
  1.19398 V (tt, 1.62 V), at the very top of the fine window, and the fine measure found no
  crossing: the model bench failed. The fine sweep now spans 2 mV either side.
- **Steady trip search, one plot a sweep.** The first trip search in the steady deck measured the
  fine DC sweep against the vector it had built in the coarse sweep's plot: each analysis makes a
  plot of its own, and a vector made with let stays in the plot it was made in. Each sweep now
  builds its own vector, and figures cross between them as variables.
- **Release after the half unit.** HI sheds half a unit in three edges, so a release takes twice
  the edges it took with whole units. The steady deck's 0.2 us ramp from 10 to 2 mA outran the
  sheds at ss_cold: VREG rose to 1.485 V, every unit was shed, LO added back, and the 2 mA window
  still held 5 shifts and 42.8 mV of static error (nominal steady run at ss_cold while designing).
  See "CI time", "Steady loads, third pass". A faster release that keeps C2 is the next work's.

- **The last SAT add inside the 10 mA window.** In the CI run of 5f52449 the steady row at
  ss_hot, mismatch sample 1, moved a unit inside its 10 mA window: after the ramp to 10 mA, SAT's
  half-unit adds came every 40 ns to 11.5 units by 1.52 us, and then, with VREG creeping from
  1.1918 to 1.1962 V as the analog share rose to SAT's trip, one more at 1.883 us, 483 ns after
  the ramp and 33 ns inside the window (1.85 to 2.85 us): one shift and 6.67 mV of ripple, against
  0 and 5 mV; the count then held at 12 to the ramp down. At nominal the last add had come 263 ns
  after the ramp, and 0.45 us to settle had been chosen from that. Fix: 10 mA is held 1.65 us,
  0.65 us to settle (dedc5f7); the deck is 4.75 us. With it, the 23 conditions of the two rows on
  dedc5f7 (the CI run's tt runs, the rest by `signoff sim ... steady` at each corner's own VIN,
  3 samples) moved no unit, with at most 0.32 mV of ripple. A settling time chosen at nominal
  needs the mismatch samples' margin too.

## Corner crossings: the buffer's range

The three crossing misses of `make crossings` (`doc/crossings.md`) share a cause: OBAL follows the
OTA's replica resistor, so it sits at 1.756 V at ff, 125 C, 1.98 V with high resistors (1.643 V
with low) and at 0.810 V at ss, -40 C, 1.62 V with low resistors (0.891 V with high). Figures from
the loop, buffer and start-up benches at those crossings (`signoff sim
crossings/kumrel_crossings.toml BENCH --corner C`, schematics) and on the five corners with the
extracted buffer (`signoff sim signoff/kumrel.toml loop` and `buffer`), while designing.

- **ff_hot_rchigh: no loop at 40 uA, start-up 2355 ns (open).** OTA OUT may rise to 100 mV under VIN,
  about 0.12 V above OBAL there, but the share comes down to 44 uA (40 uA and the off units'
  leakage) only 0.181 V above OBAL. At zero load OUT rails about 0.21 V above OBAL, the OBAL leg
  (0.16 uA) still exceeds the 0.14 uA bleed, so the mirror never turns off and the share follows
  VREG as it creeps up on the decoupling: the start-up bias was still moving at 2355 ns.
  1. IN side 16 fingers and the NMOS mirror 1:15: the crossing met, but ff_cold fell to 51
     degrees on schematics. Not kept.
  2. RA and RB each three in parallel (their ratio kept) and an 8-finger IN side: every crossing
     point met, but ff_cold 49.2 degrees at 1.5 mA and 49.0 at the trip on schematics, and four
     more resistors to draw. Not kept.
  3. IN side XMA at L 0.15 instead of 0.25: its drain sits at VIN, and barrier lowering lowers its
     threshold most at ff, 125 C, 1.98 V, so the 40 uA share moves from 0.181 to 0.057 V above
     OBAL there (6 mV at ss_cold_rclow). At the crossing 63.3 to 69.6 degrees from 40 uA to
     1.5 mA and a start-up of 265 ns; on the five corners, extracted, SAT trip margin 1.155 to
     1.373, full-share margin 1.96 to 5.04, start-up 283 to 609 ns, phase margin 52.6 to 64.2
     degrees at 40 uA (ff_cold, 52.0 before), 53.8 to 64.3 at the trip, 71.7 to 81.6 at 95% of
     the full share; the buffer's configuration, drawn with a poly bar over the gate heads
     (under L 0.185 the kit's generator spreads the fingers so that they break poly spacing),
     ended SIGNOFF PASS. But the whole circuit lost the static error at the trip: the loop's full
     share at ff_hot, 1.98 V, fell from 3.73 to 3.08 mA, and with trip = 1 the steady deck held
     VREG 31.5 mV low at 1.40 mA there, against 16.7 mV with L 0.25 (nominal), too close to
     36 mV for mismatch; the SAT trip margin fell to 1.064 in a mismatch sample at ss_cold,
     1.62 V. Not kept.
  The two rows stay in `signoff/pending` with these attempts.
- **ss_cold_rclow: no loop at 1.5 mA (met on the extracted cells).** On the schematics there is
  no operating point: the loop's most share is 1.449 mA at VREG 1.14 V (1.464 mA at 1.10 V). The OBAL-side device needs 0.736 V of
  VGS and 40 mV across RB, which leaves its tail node at 34 mV against 81 mV of saturation, so
  the tail carries 10.0 of its 20 uA; VG falls to 0.31 V, and the NMOS mirror nears triode.
  1. NMOS mirror 13 to 15 fingers: 80.8 degrees at 1.5 mA there (full share 1.655 mA), but
     ff_hot_rchigh then missed at 150 uA too, and ff_cold lost about 5 degrees on schematics
     (53.8 against 59.0 at 40 uA). Not kept.
  2. The parallel degeneration and 8-finger IN side of attempt 2 above: 73.3 degrees at 1.5 mA
     (full share 1.77 mA), with the ff_cold losses above. Not kept.
  3. OBAL side two fingers (W 4) with the IN side at L 0.15 (which alone costs the trip's static
     error, above): every crossing point met, at least
     65.3 degrees, 76.5 at 1.5 mA (full share 1.73 mA), ff_cold and tt 1 to 2 degrees lower on
     schematics. Not kept: the layout script has one free second-metal track over the OBAL
     device, which would have to carry both the fold and the source_bal contacts, and the
     source_bal track would cross the second fold via. A rework of the buffer's layout would
     let it in; not extracted.
  Its root is OBAL's resistor dependence in the OTA's replica, which a fix there would remove
  for all three crossings. With the drawn cells from their extraction (`make crossings` on
  db001e0) the full share there is 1.516 mA and the bench finds a loop at 1.5 mA with its OBAL
  leg at 99% of its tail: 7.3 dB of loop gain at 100 Hz and 113.9 degrees, a loop at the edge of
  the full share. The row left `signoff/pending`. On the extracted cells ff_hot_rchigh also has
  no loop at 150 uA (OUT 94 mV under VIN) and starts up in 2035 ns; the circuits of 5eadb17 give
  the same two points and 2107 ns there.

## Phase margin at VIN 1.98 V on the drawn core

- **Fault.** With the cells extracted, the loop had 46.8 degrees at ss, -40 C, VIN 1.98 V and
  1 mA of share (48.3 at 500 uA, 47.8 at 1.5 mA) and 49.1 at tt, -40 C, 1.98 V, 1 mA; the
  schematics gave 56.4 at the worst point (`signoff sim signoff/kumrel.toml loop` with the rows
  `phase_margin_vin` and `phase_margin_cold`, circuits of 5eadb17). From 1.62 to 1.98 V the
  buffer's gain from OUT to VG rises about 2 dB at -40 C (its tail leaves triode as OBAL rises)
  and the crossover with it, 25 to 32 MHz. At 30 MHz the extracted OTA lagged 7.3 degrees more
  than its schematic and the extracted buffer 2.6 more. OUT carried 16.0 fF of extracted wiring,
  6.2 fF of it to VIN: its track crossed the mirror row's VIN stripes, and the drain stripes ran
  beside VIN's for the finger's length. Taking OUT's wiring out of the netlist alone gave back
  5.5 degrees.
- **Attempt 1: contacts in local interconnect.** The mirror and pair rows' drain contacts carry
  local interconnect with first metal only under their vias, VIN's contacts first metal only at
  their top, and OUT's riser moved clear of MG's: OUT's wiring 10.7 fF, 3.0 fF of it to VIN, and
  48.4 degrees at the worst point. Kept, but not enough alone.
- **Attempt 2: a larger tail.** Eight tail units (40 uA), the gain resistor at 81 kOhm and the
  diode's at 12 kOhm to keep the gain and the balance point, with attempt 1: 52.1 degrees at
  worst (ss, -40 C, 1.98 V, 1 mA), but the tail alone is then 40 uA against the OTA's 35 uA
  budget (the crossings' `ota_current` row), and the quiescent current at tt went from 181.9 to
  191.6 uA. Not kept. Studied on the extracted netlist and not kept either: a lower gain (gain
  resistor 88 kOhm, 51.9 degrees, but the analog band and the static error about 10% wider), a
  pair of W 40 and L 0.5 (1.9 degrees more at equal gain, less VDS for the pair at ss_cold,
  1.62 V) and narrower mirror fingers (more offset).
- **Fix, attempt 3: a lag network on OUT.** 120 kOhm of res_high_po and a 100 um2 nfet gate
  (0.69 to 0.77 pF at ss, -40 C) from OUT to VSS, with attempt 1. Above about 1.5 MHz OUT sees
  the gain resistor in parallel with 120 kOhm, so the gain falls about 2 dB and the output pole
  rises by as much, while the DC gain, the analog band and the static error stay (29.5 to
  67.8 mV of band, as before). The crossover at ss, -40 C, 1.98 V, 1 mA comes down to 27 MHz and
  the worst margin over every loop row is 53.9 degrees (tt, VIN 1.98 V, 40 uA). The cost: 356 um2
  of OTA, the settling after the step at ss_cold, 1.62 V, phase 0.25 from 215 to 265 ns, and PSR
  at ss_cold from 10.76 to 10.67 dB. The OTA's block bench and the model bench read the output
  pole 3 dB under the gain at 10 MHz, above the lag network, since 3 dB under the DC gain now
  falls inside it; the model carries the lag network as its own pole.
- **Mismatch draws moved.** The two new devices shift the fixed-seed draws of every device after
  them, so the buffer bench's worst SAT trip margin is now ss_cold, 1.62 V, sample 3, 1.008
  (1.120 in sample 1 before); the nominal margin there is 1.1669 before and after.

## CI time

- **Step size.** The droop deck at tt, VIN 1.62 V, phase 0 took 97 s of CPU with `tran 50p` and
  66 s with a TMAX of 250 ps and KLU: droop 111.35 and 111.27 mV, recovery 39.647 and 39.634 ns,
  settling 89.137 and 89.146 ns. The steady deck at tt took 8 min 46 s and 6 min 3 s: static
  error 10.678 and 10.677 mV, ripple 0.33232 and 0.33249 mV, no shift in either.
- **Run lengths.** 1.6 us and 1.0 us after the droop step gave equal droop, recovery and settling
  at tt, all four phases (settling within 0.001 ns); the droop tool's minimum went to 1.0 us. The
  steady deck went from 9.72 to 8.72 us (0.4 us ramp down from 10 mA, 0.6 us to settle after a
  load reached from above): static error 9.2105 mV, ripple 0.3334 mV and no shift in both at tt.
  The supply-rejection tone starts at 0.5 us instead of 1 us: 20.94 against 20.90 dB at tt.
- **Simulator tolerance.** RELTOL 5e-3 in the whole-circuit harness took 48% of the time points
  out of the droop deck at tt on the extracted core with droop, recovery, settling, static error
  and ripple within 0.05 mV and 0.02 ns at tt and ff_cold; but at ss_cold HI then decided wrongly
  after SAT's edges (HI high with VREG at 1.193 V): 27 shifts in 1 us at 10 mA, where the default
  gives none. 3e-3 passed the same nominal ss_cold run (static error 6.372 against 6.402 mV) and
  droop at tt (95.52 against 95.44 mV), but in CI the first mismatch sample at ss_cold made
  23 shifts the same way (HI high with VREG at 1.199 V); the same sample gives none at 2e-3. The
  harness runs 2e-3 (28% fewer points; static error 6.403 against 6.402 mV and ripple 0.251
  against 0.254 mV at ss_cold, droop 95.42 against 95.44 mV at tt).
- **Steady loads.** 23 steady runs of 8.72 us were two thirds of CI. The deck now ramps from the
  0.1 mA operating point to 10 mA and holds 10, 2 and 0.1 mA (5.07 us): 10 mA from below (the
  SAT case), 2 and 0.1 mA from above (S1) with 0.5 us to settle; 2 mA from below is crossed by
  the ramp bench, and 0.1 mA from below is the operating point.
- **Run lengths, second pass.** The droop deck starts its step 200 ns after reset release and runs
  0.85 us after it; `droop.py` asks for 0.8 us, the 600 ns settling limit plus the 200 ns final
  span (droop 95.30 against 95.44 mV at tt). The ramp bench ramps in 3 us instead of 5 us, still
  one unit of load in 210 ns or more. The loop bench reads the off units' leakage from one
  operating point and finds VREG's hold point in 2 mV steps and then 0.05 mV steps over 4 mV
  (ff_cold: phase margins within 0.05 degrees of the 0.5 mV sweep).
- **Buffer bench sweeps.** Each point of the DC sweeps costs about 0.15 s of CPU with the
  extracted buffer, and its 30 runs took 48 core-minutes with 2 mV steps. The drive now sweeps in
  20 mV steps and then in 1 mV steps over 50 mV around SAT's trip and the 0.1 mA share: 47 s a
  run, SAT's trip 2.3071 against 2.3015 mA (the 2 mV steps' interpolation) at ff_cold, 1.98 V.
- **The first CI run with the drawn cells.** 262 core-minutes: steady 117, buffer 48, droop 45,
  ramp 25, loop 15, supply rejection 11 (sums of each bench's runs). After the changes above, the
  CI run of 34f9034 took 193.4 core-minutes: steady 107.9, droop 39.9, ramp 17.4, supply
  rejection 12.0, buffer 9.8, loop 4.0. The next CI run, of 8d25c00 with the same benches, took
  200.8, and the runs of 86192b2 and bd4b636 (documents and comments only) 204.5 and 210.8: the
  CPU time of eight runs sharing the machine moves by up to 9%, and the benches sit over the
  limit in most runs (open, `budget:ci_time`). The next cut is the steady deck, 117 of the
  210 core-minutes.
- **Truncation tolerance.** ngspice lowers TRTOL from 7 to 1 in any circuit with XSPICE devices
  (the controller's bridges), so `.options trtol` does nothing here (the steady deck at tt kept
  every time point with trtol 10 and 14); `set xtrtol=N` overrides it. The steady deck at tt with
  xtrtol 2, 4 and 7 took 19%, 30% and 37% fewer points with equal figures at 2 and 4, but 7 made
  41 shifts at 10 mA; at ss_cold, xtrtol 2 made HI decide high with VREG at 1.194 V (25 mV below
  T122) one clock after a stretch of correct decisions, and units went 1, 2, 1, 2 at 2 mA
  (7 shifts, 11.4 mV of ripple), the same failure as RELTOL 3e-3. Rejected: the harness keeps
  ngspice's TRTOL of 1. HI's decision at ss_cold is sensitive to the simulator's tolerance, which
  a comparator with 25 mV of overdrive should not be; its cause is in "Wrong decisions under
  looser tolerances" below: the time step, not the comparator. `method=gear` took 36% more
  points than the trapezoidal rule at tt and ss_cold. Rejected.
- **Supply rejection, one period.** Watching one period of the 1 MHz tone instead of two, from
  0.75 us, gave 20.95 against 20.91 dB at tt but 9.45 dB at ss_cold: a unit moved (6 to 7) inside
  the one-period window, where the two-period run's window starts after it. Rejected; the deck
  keeps two periods.
- **Steady loads, second pass.** 0.1 mA is now watched first, from the operating point (every
  unit off, the state that 0.1 mA reached from above ends in: one unit carries at least 0.69 mA
  at 1.2 V, so none can stay on under HI's trip), then 10 mA from below and 2 mA from above, each
  with 0.3 us to settle: in the 23 runs of the CI run of bd4b636 the last unit moved at most
  181 ns after the ramp to 10 mA and 91 ns after the ramp down to 2 mA. 4.2 us instead of
  5.07 us; `steady.py` takes load stretches of 1.05 us or more. At tt: static error 8.45 against
  8.51 mV, ripple 0.26 against 0.17 mV (the 0.1 mA window now holds VREG's 0.2 mV drift after
  the comparators start); at ss_cold 6.55 against 6.43 mV and 0.32 against 0.29 mV; at ss_hot
  13.35 mV; at tt, 1.62 V, 4 samples: 5.25 to 7.23 mV (5.30 to 7.31 in the CI run), no shift.
- **Droop, pre-step time.** The step lands 100 ns after reset release instead of 200 ns: droop
  95.35, 111.34, 106.02 and 100.70 mV at tt, phases 0 to 0.75 (95.39, 111.38, 106.06 and
  100.73 mV before).
- **CI time with the model and the controller's flow.** The CI runs of 19f5c1c, d2b3e75 and
  0a00551 (and 04f99b0: 181.7), with the same circuits and benches and equal figures, took
  170.2, 207.4 and 214.5 core-minutes of signoff CPU (steady 86, 107 and 119, droop 35, 44 and 40 core-minutes by
  the sums of each run's wall time): the CPU time of the same work moves by up to 25% between runs
  on this machine, so one run under the limit does not show the budget kept. The model bench, the controller's bench and flow and the
  two new faults take about 10 of it. See "CI on two cores" below.
- **Wrong decisions under looser tolerances.** The steady deck at ss_cold (nominal, no
  mismatch) with HI's inner nodes saved, each of the 839 clock cycles checked for a decision
  against the sign of VREG - T122 at the rising edge: with `set xtrtol=2`, HI decided high in three
  cycles with VREG 18 to 27 mV below T122, each with no unit on to shed (two at 0.1 mA, one
  18 ns into the ramp), so no row saw them, and low once with VREG 5 mV above (13 units on, in
  the ramp down). In each, the input pair had decided right (XP and XN 24 to 165 mV apart the
  right way), and then one time step of 129 to 142 ps crossed the latch's regeneration, which
  takes about 100 ps, and landed on the wrong side: in the first, from DP 1.66 V and DN 1.65 V to
  DP 1.12 V and DN 1.22 V, with XN 100 mV below XP. With the
  harness's settings (TRTOL 1, RELTOL 2e-3) the steps there are 45 to 60 ps, and the same check
  finds no wrong decision in the same run. In the three mismatch samples at ss_cold, xtrtol 2
  gave up to 19 shifts and 23.7 mV of ripple. The decision needs short steps; no tolerance
  looser than the harness's is safe for the fine comparator at ss_cold.
- **Other simulator settings.** On the first 0.6 us of the steady deck at tt (ngspice's own
  counts, one run at a time): device bypass (`bypass=1`) took 26% less CPU, CHGTOL 3e-14 with
  bypass 48% and CHGTOL 1e-13 with bypass 52%. On the whole deck at ss_cold: bypass alone moved
  T120 by -25 mV and gave 79 mV of static error and one shift; CHGTOL 3e-14 alone kept the
  figures (static error 6.58 mV, ripple 0.30 mV, no shift) but made four wrong HI decisions as
  above; with bypass, 4 and 133 shifts. Rejected. A clock with no breakpoints (a tanh of a sine,
  the same 50 ps edges and crossing times) took 25% fewer time points at tt but as many Newton
  iterations, with more rejected steps: the same CPU (215 against 217 s). TMAX 500 ps changed
  nothing. Rejected.
- **Faster steady ramps.** Ramps of 0.1 us each, 0.25 us to settle and the 0.1 mA window from
  60 ns (3.76 us, 10% less) gave no shift in the 23 runs of the CI's steady conditions, but the
  units ended at other counts after the faster ramps: static error moved by up to 15.4 mV at
  tt, 1.98 V, sample 1 (2 mA window), and by 21 mV at ff_hot, and ripple by 2.7 mV at tt, 1.62 V,
  sample 4. That is a different path, not a faster run of the same one, and it misses the
  1 mV keep rule at tt. Rejected; the deck keeps its 0.3 and 0.2 us ramps.
- **Running eight at a time.** Eight copies of the same 0.6 us deck at once took 31.1 to 32.4 s
  of CPU each, two copies 29.2 to 29.8 s: eight at a time costs about 7% more CPU than two, less
  than the spread between CI runs.
- **CI on two cores.** `taskset -c 0,1 bash .ci/run` on clean clones of c21e5ad and 62e0c30
  (the same benches and figures as the four runs above, signoff two runs at a time) took 161.9
  and 177.1 core-minutes of signoff CPU, 82 and 90 minutes in all (per bench in the README's
  "Simulation time"). The first cost 1 to 21% less per bench than the eight-core run of 04f99b0;
  the second, with no other simulation on the machine either, 9% more than the first. The 200
  core-minute and 120-minute limits hold on two cores; the plan's 0.5 core-minutes per simulated
  microsecond (0.83 to 0.93 there) does not (`budget:ci_time`). The eight-core run of 174015f,
  after them, took 224.4 core-minutes for the same work.
- **Steady loads, third pass (the half unit).** The ramp down from 10 to 2 mA takes 0.4 us
  instead of 0.2 us (see "Release after the half unit"): the last shed then came 153 ns after
  the ramp at ss_cold, and the 2 mA window held no shift and 0.26 mV of ripple. Near 10 mA the
  count now climbs by SAT's half-unit adds, one in 8 cycles: at ss_hot the last came 263 ns after
  the ramp, 37 ns inside the 0.3 us to settle (nominal steady runs while designing), so 10 mA now
  gets 0.45 us. The deck is 4.55 us (0.65 us and 4.75 us since dedc5f7: see "The last SAT add
  inside the 10 mA window").
- **The trip hold in every steady run, rejected.** Holding 95% of the trip inside each of the 23
  steady runs, with its own 0.2 us ramp, 0.2 us to settle and 1 us watched, made the deck 5.8 us:
  330 to 377 s a run at tt, ss_cold and ff_hot (seven runs sharing the eight cores), against
  216 s on average for the 4.2 us deck (82.7 core-minutes for 23 runs in the two-core CI run of
  c21e5ad): about 40 core-minutes more in CI, which would take it over the 200. It also put
  the trip in the runs at each corner's own VIN, where 1.62 V is not the worse end at the slow
  corners (ss_cold: 4.24 mV at 1.62 V against 8.21 mV at 1.98 V). The hold now has runs of its
  own: the same deck with trip = 1, 1.5 us, 78 to 95 s a run (tt at 1.62 and 1.98 V, ff_hot), at
  VIN 1.98 V with two mismatch samples a corner.

- **CI on two cores with the half unit and the trip rows.** `taskset -c 0,1 bash .ci/run` (as a
  2-core machine; it ran on cores 3 and 4, with block-bench runs on four other cores for its first
  20 minutes and a sweep on two for 10) on a clean clone of 5f52449: 184.8 core-minutes of
  signoff CPU, 93.1 minutes of signoff's wall time and 93.6 of `.ci/run`. Per bench (`tools/bench_time.py`,
  sums of each run's wall time): steady 106.7 (94.2 for the 23 runs of 4.55 us, 12.5 for the ten
  trip holds of 1.5 us), droop 31.6, ramp 16.1, supply rejection 10.2, buffer 8.5, loop 4.6, the
  model, the controller's bench and flow, the five cells and the rest 4.2. That is 0.90
  core-minutes per simulated microsecond in the steady runs and 0.81 in the droop runs. The
  10 mA hold's extra 0.2 us (below) adds about 4 core-minutes.

## Datasheet

- **Noise analysis aborted.** The first `tb/noise.spice` gave no figure: ngspice's `noise` needs
  an AC magnitude on its input source ("Noise input source has no AC value"), and with a `.save`
  of named nodes it saved nothing ("no data saved for Noise analysis"). VSUPPLY and the resistor
  check's source now carry `ac 1`, and the deck has no `.save` (an operating point and one short
  spectrum).
- **Noise totals read from the wrong plot.** After `noise` the current plot holds the integrated
  totals and the spectrum is one plot back, so `onoise_spectrum` was not found. The deck reads
  the total first, then steps back with `setplot previous` for the spectrum. Control-language
  references to `.param` values (`$&flow`) failed too, so the band is written out (10 kHz to
  100 MHz).
- **KLU.** The deck does not include the harness, so it never sets `.options klu`. A check in the
  deck compares the noise of two ladder segments with their thermal noise (ratio 1.00 at tt), so
  the poly resistors are known to make noise in `.noise`.
- **Run folders.** signoff names a run folder with the `--at` value as it parsed it
  (`atfull_1.0` for `atfull=1`), so the first plot run found no loop folder. Parameters are now
  compared as numbers.
- **Plot size.** The loop-gain PNG came out at 79 kB against 60 kB. The PNGs are saved with a
  64-colour palette (8 to 21 kB); the palette merged two similar default colours, so the loop
  curves now have fixed colours and line styles.
- **matplotlib** was not installed on this machine; `make datasheet-plots` installs it with pip
  before it runs (the target is outside CI, so `.ci/run` does not need it).

## Controller bench and flow

- **Latency balancing on the free clock.** The first run of the stock flow (`make ctrl-flow`)
  ended with -0.57 ns of setup slack at the slow corner. The clock tree builder balanced the free
  clock's four sinks (the two synchroniser flip-flops, the enable latch and the clock gate's
  clock pin) against the gated tree below the gate, with two delay buffers worth 0.45 ns there.
  That late clock made the synchroniser's paths into the register and the enable latch's clock
  gating check fail. `-delay_buffer_derate 0` left the buffers in place; `-no_insertion_delay`
  removed them, and the port buffers (0.2 ns each) went too. The gating check then has 0.30 ns
  of slack at the slow corner.
- **en against the next rising edge.** With en due before the next CLK rise, the routed design
  missed by 0.06 ns at the slow corner: CLK fall to en is 2.05 to 2.46 ns there (0.73 to 0.90 ns
  at the fast corner), of which 1.4 ns is the clock tree and the gate. Nothing samples en, so
  the SDC now asks only that en settle within one register period, and the delay is reported as
  a figure of the loop (design review R6). It was about twice the 1 ns that the co-simulation's
  output then assumed; the co-simulation now takes 2.5 ns from CLK fall to en at every corner
  (d_cosim delay 2.5 ns and the 1 ps input bridge, `circuits/kumrel_ldo.spice`), more than the
  routed 2.05 to 2.46 ns, and every whole-circuit bench runs with it (`budget:ctrl_delay` keeps
  the gap to the droop budget's 1 ns open).
- **The half unit's rules against the slow corner.** The register with the half unit, as first
  written (one priority chain: LO, then HI, then SAT with MID, each step's conditions after the
  flag), passed the controller bench but missed setup by 1.27 ns at the slow corner (`make
  ctrl-flow`, path HI to en[1]): the flags, which arrive 1 ns after CLK rises, went through the
  whole chain and the shift select's buffers before the register's 0.37 ns setup at CLK fall.
  Three trials, each with the controller bench at 0 failures and the reset test at 0 unknowns:
  the steps computed from the state with the flags last gave -0.09 ns (the enable latch's
  gating check: HI through a four-input NOR and a NAND into the latch); the register's own
  terms of the gate enable kept as one net gave -0.29 ns (MID's SAT hold then led the chain into
  en); the next state under each flag formed from the state alone, in kept nets, with LO, HI and
  MID only selecting among them (`rtl/kumrel_ctrl.sv`, "Timing"), gave +0.050 ns of setup slack
  at the slow corner and +0.224 ns of hold at the fast one, with no routing DRC or antenna
  violation. CLK fall to en is then 2.10 to 2.54 ns at the slow corner (was 2.05 to 2.46), under
  the co-simulation's 2.5 ns delay plus half its bridge's 100 ps edge. The 0.05 ns is thin: a
  change of the controller must run `make ctrl-flow` before anything else.

## Loop model

- **One pole a block made the share rise early.** The first model put the OTA and the buffer's
  inner path each as one pole at its measured -3 dB frequency. At tt, phase 0, it gave 111 mV of
  droop against 95 mV on transistors. Replaying the transistors' VREG through the analog blocks
  alone showed the share rising about 1 ns later than the model's, so VREG reached LO's trip
  just after a rising edge in the transistors and just before it in the model, and the first
  unit came a cycle apart. Both blocks lag more than one pole at their -3 dB point (OTA 61 deg,
  the share against OUT 68 to 83 deg over the share). The model now keeps each pole and adds the
  lag beyond 45 deg as a delay (0.48 ns for the OTA, 5 to 0.4 ns for the inner path from 2% to
  80% of the full share); the droop then came within 3% at every phase.
- **Inner pole read only at high share.** The pole was first read at 20, 50 and 80% of the full
  share and held below; at the 0.2 mA that the step starts from it is 48 MHz, not the 101 MHz
  read at 0.58 mA. Points at 2% and 7% of the full share were added.
- **Units never turned off.** A unit whose enable fell was dropped from the model's switching
  list before its edge started, so a shed moved the register but not the current. The reset
  trace showed it (VREG held at 1.21 V with every unit off at 5 mA). Fixed; the droop figures did
  not move, since the specified step sheds nothing before it settles.
- **Tables too narrow.** The step down from 5 to 0.2 mA overshoots towards VIN, so the model
  stopped at the edge of its 0.9 to 1.3 V tables. The block decks now sweep VREG from 0.4 V to
  VIN, low enough for the planted weak-unit fault (VREG settles near 0.58 V there), and the
  model refuses to run past the tables rather than extrapolate.
- **A planted unit too narrow for the kit.** The first weak-unit fault wrote W = 1.1 with nf = 10,
  fingers of 0.11 um that the kit has no model bin for, so ngspice stopped and the fault was a
  crash rather than a catch. The fault now draws the unit one finger wide (W = 1.1, nf = 1).
