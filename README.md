# KUMREL

KUMREL is a hybrid point-of-load LDO for the 1.2 V core domain of a SKY130 power-management chip.
It regulates VREG from VIN of 1.62 to 1.98 V over -40 to 125 C, for loads of 0.1 to 10 mA on
500 pF of MOS decoupling. A clocked digital loop (three StrongARM comparators, a 16-bit
bidirectional thermometer register and 16 PMOS power units) answers large load steps one unit per
5 ns clock cycle. Inside the dead zone from 1.14 to 1.22 V an output-pole-dominant analog loop (an
OTA, an adaptive shunt buffer and an analog power PMOS) regulates alone, and only sources current.
The design follows "Switched-mode-control based hybrid LDO for fine-grain power management",
sections III, IV and VI.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the controller is
synthesisable SystemVerilog that runs inside ngspice through `d_cosim` and Verilator. The core is
drawn: the OTA, the shunt buffer, PASSA and both comparator cells are Magic Tcl scripts on the kit's
device generators (`layout/`), each DRC clean and LVS matched, and every whole-circuit row is
simulated with those five cells from their C-only extraction. The ladder, the power unit and the
clock buffer are still schematics; the nets between blocks carry wire estimates
(`kumrel_wires` in the top).

## Block diagram

```
 VREF 1.3 V --> LADDER (65 x 20 mV) -- T122 ----------------------> HI  (fine)  VREG > 1.22 V --+
                                    -- T120 ----------------------> MID         VREG < 1.20 V --+ hi mid lo
                                    -- T114 ----------------------> LO          VREG < 1.14 V --+
                                    -- T120F (RC filtered T120)       ^ clk   ^ clk_mid         v
 IBIAS 10 uA --> OTA <-- VREG           CLK 200 MHz --> CLKBUF -------+-------+------> CONTROLLER (d_cosim)
                  | OUT, OBAL                            ^ (MID's clock        |   sat -> 2-flop synchroniser
                  v                                      | gated by SAT)       |        -> sat & mid hold
               BUFFER --VG--> PASSA ---------+           |                     v en[15:0]
               (SAT) --------------------------------+---+--------------------> sat
                                             +--> VREG <-- 16 x UNIT (inverter + PMOS)
                                                  500 pF decoupling and load (bench)
```

| Port | Direction | Meaning |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREG | output | regulated 1.2 V |
| VREF | input | 1.3 V reference from the bench |
| IBIAS | input | 10 uA bias current, sunk into the OTA's bias diode |
| CLK | input | 200 MHz clock |
| RST_N | input | active-low reset; low turns every unit off |

The controller decides on the comparators' outputs at the clock's rising edge and moves the
register on the falling edge: LO adds a unit, HI sheds one in every three edges, and SAT with MID
adds one after 8 cycles. SAT is the buffer's flag that the analog share exceeds a replica of one
power unit's current (C1 of the architecture); it reaches the register through two flip-flops on
the free clock's rising edge. The register's clock is gated off while VREG stays in the dead zone,
and MID, which the controller reads only together with SAT, is clocked only while SAT is high.

## Results

The datasheet, with every row's source, the noise estimate and the main curves, is `doc/datasheet.md`.

Every figure below is from transistor-level ngspice with the OTA, the shunt buffer, PASSA and both
comparator cells simulated from their C-only extraction and the ladder, the power units and the
clock buffer from their schematics (signoff's own table says "on the schematic" while any cell
has no layout), from the CI run of `.ci/run` on a clean clone of `bc14f61` on two cores
(`taskset -c 0,1`, empty HOME, signoff 1.6c, 2026-12-24), unless the row says otherwise. In that
run the whole circuit and the five cell configurations ended SIGNOFF PASS: every row is met but
the PSR stretch row, which gates nothing. Corners are tt (1.8 V, 27 C), ss at 1.62 V cold (-40 C)
and hot (125 C), and ff at 1.98 V cold and hot; the loop rows `phase_margin_vin` and
`phase_margin_cold` add VIN 1.98 V at every corner and tt at -40 C. Mismatch rows draw fixed-seed
samples.

| Row | Limit | Worst | Where | State (CI run of bc14f61) |
|---|---|---|---|---|
| Droop at tt, VIN 1.62 V, every clock phase | <= 300 mV | 119.1 mV | tt phase=0.25 | met |
| Droop at every corner, VIN 1.62 V | <= 300 mV | 160.6 mV | ss_cold phase=0.25 | met (stretch 200 met) |
| Recovery above 1.14 V (last crossing), both VIN ends | <= 150 ns | 58.4 ns | ss_cold phase=0.25 | met |
| Settling within 12 mV of the final value, both VIN ends | <= 600 ns | 264.5 ns | ss_cold phase=0.25 | met |
| Static error at 0.1, 2 and 10 mA, tt, both VIN ends, 4 samples | <= 36 mV | 14.4 mV | tt vdd=1.98 sample 3 | met |
| Static error at 0.1, 2 and 10 mA, every corner, 3 samples (project row) | <= 36 mV | 17.3 mV | ff_hot sample 3 | met |
| Static error at 95% of the corner's own SAT trip, from below, VIN 1.98 V, 2 samples (project row `static_error_trip`) | <= 36 mV | 16.9 mV | ff_hot sample 1 | met (aim 27 low, 29 high: met) |
| Error on the 0.1 to 10 mA ramp in 3 us (project row) | <= 36 mV | 21.6 mV | ff_hot | met |
| Controller shifts in 1 us of steady state, every corner, 3 samples | 0 | 0 | | met |
| VREG ripple in 1 us of steady state, every corner, 3 samples | <= 5 mV | 0.89 mV | ss_cold sample 2 | met |
| Shifts, ripple and units on at 95% of the trip (project rows) | 0, <= 5 mV, 0 | 0, 0.77 mV, 0 | | met |
| Phase margin, 40 uA to 1.5 mA of analog share | >= 50 deg | 54.6 deg | ff_cold, 40 uA | met |
| Phase margin at VIN 1.98 V, 40 uA to 1.5 mA and 1 mA, every corner (project row `phase_margin_vin`) | >= 50 deg | 53.9 deg | tt, 1.98 V, 40 uA | met |
| Phase margin at tt, -40 C, VIN 1.98 V, 40 uA to 1.5 mA and 1 mA (project row `phase_margin_cold`) | >= 50 deg | 54.7 deg | 40 uA | met |
| Phase margin at each corner's own SAT trip (project row) | >= 50 deg | 62.2 deg | ff_cold | met |
| Phase margin at 95% of each corner's full share (project row) | >= 50 deg | 79.5 deg | ff_hot | met |
| SAT trip over 1.1 x (half unit + minimum share), both VIN ends, 3 samples (project row) | >= 1 | 1.008 | ss_cold vdd=1.62 sample 3 | met |
| Full share over 1.1 x the SAT trip, both VIN ends, 3 samples (project row) | >= 1 | 1.936 | ff_cold vdd=1.98 sample 2 | met |
| Buffer start-up from zero load | <= 1000 ns | 619.0 ns | ss_cold | met |
| Quiescent current at 0.1 mA, tt, MID idle | <= 200 uA | 181.9 uA | tt | met |
| PSR at 1 MHz and 5 mA, stretch | >= 12 dB | 10.67 dB | ss_cold | stretch missed |
| Model droop at tt, VIN 1.62 V, every clock phase (loop model) | <= 300 mV | 124.1 mV | tt phase=0.25 | met |
| Controller bench against the model: failed checks | 0 | 0 | | met |
| Controller reset test in Icarus | 0 unknown | 0 | | met |
| Controller setup and hold slack, slow and fast corners, 5% derate | >= 0 ns | 0.050 and 0.224 ns | slow, fast | met |
| Controller routed DRC violations | 0 | 0 | | met |

The planted faults (OTA inputs exchanged, a power unit drawn one finger wide, the controller's
shed counter wrapping late, and in the comparator's configuration a layout fault) were each caught.

After the 0.2 to 5 mA step at VIN 1.62 V the droop is 103.2 to 119.1 mV at tt over the four clock
phases and 160.6 mV at worst (ss_cold, phase 0.25); VREG is back above 1.14 V within 58 ns and
within 12 mV of its final value within 265 ns. In steady state at 0.1, 2 and 10 mA the static
error is at most 14.4 mV at tt with mismatch over both VIN ends and 17.3 mV at any corner. At the
load where it is worst, 95% of each corner's own SAT trip reached from below, with no unit on and
the analog path carrying the whole load, it is 7.5 to 16.9 mV (ff_hot, VIN 1.98 V, sample 1);
the ramp row's worst is 21.6 mV. A 3 sigma estimate from the OTA's and HI's block benches is in
`doc/static_error_estimate.md` (an estimate, not a row): 33.5 mV at worst (ss_cold, HI's
branch). The quiescent current at 0.1 mA is 181.9 uA with MID idle (its clock gated while SAT is
low, as it is at 0.1 mA): 168.7 uA of transistors in the transient and 13.2 uA estimated for the
controller from the kit's typical Liberty. With MID clocked too it would be about 218 uA: the
coarse cell draws 36.2 uA at 1.22 V clocked at 200 MHz (`signoff sim signoff/kumrel.toml
comparator --corner tt`, circuits of 8c2d6bd). The bench's 1.3 V reference supplies 12.4 to
17.5 uA to the ladder over the corners and must have a source impedance under 61 ohm to keep
every tap within 1 mV (`make reference` on 8c2d6bd's circuits; datasheet, "Reference"). PSR at
1 MHz and 5 mA is 10.7 dB (ss_cold) to 25.9 dB, with the units that the loop reaches when started
at 5 mA. After a 0.2 to 5 mA step PSR is lower, under 10.7 dB at ss_hot and ss_cold.

### Analog loop

Phase margin in degrees and unity-gain frequency in MHz from the `loop` bench (controller in
reset, units off, Tian probe at the OTA's input, extracted cells with the top's wire loads), at
the locked shares, at each corner's own SAT trip and at 95% of its full share (read at VREG
1.14 V), CI run of bc14f61; VREG is the closed-loop operating point:

| Corner | 40 uA | 150 uA | 500 uA | 1.5 mA | SAT trip | 95% of full share |
|---|---|---|---|---|---|---|
| tt | 57.5 / 3.7 | 65.3 / 8.6 | 62.7 / 17.1 | 64.1 / 22.1 | 62.6 / 21.2 at 0.925 mA | 81.6 / 6.7 at 3.06 mA |
| ss_cold | 62.7 / 4.2 | 66.6 / 10.6 | 62.9 / 18.4 | 67.9 / 16.8 | 62.9 / 17.7 at 0.452 mA | 80.9 / 5.5 at 1.88 mA |
| ss_hot | 66.1 / 2.1 | 68.0 / 5.9 | 67.4 / 12.0 | 71.2 / 13.7 | 67.7 / 12.3 at 0.540 mA | 82.4 / 5.8 at 2.78 mA |
| ff_cold | 54.6 / 4.8 | 64.5 / 11.2 | 62.1 / 20.3 | 62.6 / 27.9 | 62.2 / 27.7 at 1.367 mA | 80.6 / 9.3 at 3.26 mA |
| ff_hot | 59.5 / 2.4 | 66.4 / 5.6 | 66.7 / 12.5 | 69.7 / 16.4 | 69.6 / 16.5 at 1.460 mA | 79.5 / 8.5 at 3.54 mA |

At VIN 1.98 V the buffer's gain and the crossover are highest, and most of all at -40 C. The
rows `phase_margin_vin` (every corner at 1.98 V) and `phase_margin_cold` (tt at -40 C and
1.98 V) add 1 mA of share, the lowest point there (same run):

| Corner, VIN 1.98 V | 40 uA | 150 uA | 500 uA | 1 mA | 1.5 mA |
|---|---|---|---|---|---|
| tt | 53.9 / 3.9 | 63.3 / 8.8 | 60.8 / 18.0 | 60.2 / 23.1 | 61.4 / 24.6 |
| tt, -40 C | 54.7 / 4.8 | 62.6 / 11.7 | 59.7 / 21.1 | 59.0 / 26.8 | 60.1 / 28.5 |
| ss_cold | 55.1 / 4.8 | 61.1 / 12.0 | 57.8 / 21.6 | 57.2 / 27.2 | 58.1 / 28.6 |
| ss_hot | 66.0 / 1.9 | 65.4 / 6.0 | 62.9 / 13.9 | 63.6 / 17.3 | 65.6 / 17.7 |
| ff_cold | 54.6 / 4.8 | 64.5 / 11.2 | 62.1 / 20.3 | 61.5 / 26.1 | 62.6 / 27.9 |
| ff_hot | 59.5 / 2.4 | 66.4 / 5.6 | 66.7 / 12.5 | 67.9 / 15.7 | 69.7 / 16.4 |

The OTA's lag network (120 kOhm and a 100 um2 gate from OUT to VSS) takes about 2 dB off its gain
above 1.5 MHz and leaves the DC gain, so the crossover comes down (27 MHz at ss_cold, 1.98 V,
1 mA) while the analog band and the static error stay. The analog band from the operating points
above: VREG moves 29.5 (ss_cold) to 67.8 mV (ff_hot) from 40 uA to 95% of the full share, and
9.0 to 32.1 mV from 40 uA to the SAT trip, the most share the loop holds in steady state; the
plan's 15 mV and 1.178 V low end are missed (pending `budget:analog_band`). The architecture aims
at 55 degrees on the extracted core at every corner and share: it is met everywhere but at 40 uA
at ff_cold (54.6) and at tt with VIN 1.98 V (53.9, and 54.7 at -40 C); the rows' 50 degrees is met
everywhere.

### No chattering (C1)

The `buffer` bench prints, per corner, VIN end and mismatch sample, the unit and half-unit
currents, the SAT trip and the loop's full share. In the CI run of bc14f61, with three samples at
each of the five corners and both VIN ends, the trip is at least 1.008 times 1.1 x (Ih + minimum
share), Ih the half unit's current, SAT's step, and the full share at least 1.936 times 1.1 x the
trip; the buffer's full share is at least 1.730 mA in every sample (ss_cold, 1.62 V). The trip's
worst sample is a new draw: the OTA's two lag-network devices shift the fixed-seed draws of the
buffer's devices, and the nominal margin at ss_cold, 1.62 V, is 1.167 as before. No steady run
at 95% of the trip shifts a unit in its 1 us window.

### Unit current table

One `kumrel_unit` (W = 11, L = 0.15, ten fingers) from the `unit` bench, run with
`signoff sim signoff/kumrel.toml unit --corner C` on each corner on 2026-12-21, in uA:

| Corner | VIN at corner, VREG 1.2 / 1.14 V | VIN 1.62 V, 1.2 / 1.14 V | VIN 1.98 V, 1.2 / 1.14 V |
|---|---|---|---|
| tt (1.8 V) | 1293 / 1367 | 850 / 928 | 1751 / 1821 |
| ss_cold (1.62 V) | 694 / 746 | 694 / 746 | 1526 / 1576 |
| ss_hot (1.62 V) | 805 / 886 | 805 / 886 | 1633 / 1706 |
| ff_cold (1.98 V) | 1748 / 1805 | 861 / 927 | 1748 / 1805 |
| ff_hot (1.98 V) | 1950 / 2033 | 997 / 1094 | 1950 / 2033 |

The weakest unit, 694 uA at ss_cold and 1.62 V, carries a sixteenth of 10 mA with 11% to spare;
the strongest is 2.8 times that. SAT is referred to a one-finger replica of this unit, so its trip
follows the unit over corners (C1 above); the units' gate-low rail of design review R4 was not
needed.

### Corner crossings

`make crossings` runs each block's shortest bench once at the crossings that the five corners
leave out (ss cold at 1.98 V, ff hot at 1.62 V, sf and fs at both VIN ends, ss and ff against the
opposite resistor and capacitor corner), with the drawn cells from their extraction as sign-off
runs them, outside CI; `doc/crossings.md` holds the table, made on db001e0 (the circuits of the CI
run of bc14f61; only documents differed in the tree). Three figures miss there and are listed in
`signoff/pending` under `crossing:`: no loop at 40 or 150 uA of share and a start-up of 2035 ns at
ff hot with high resistors, each with three recorded attempts in `doc/failures.md` ("Corner
crossings: the buffer's range"), none kept, and a clock edge of 209 ps against 200 ps at ss cold
with low resistors, where the clock buffer now drives the comparators' extracted clock pins (no
attempt made). The 1.5 mA point at ss cold with low resistors, missed on the schematics, has a
loop on the extracted cells, at the edge of its full share (7.3 dB of loop gain at 100 Hz).
Every other figure is met there: SAT trip margin 1.161 to 1.320 and full-share margin 2.398 to
4.588, phase margin 53.3 to 113.9 degrees at the points that have a loop, 55.1 at worst at ss cold
with VIN 1.98 V (57.2 at 1 mA).

### Sweep across one unit step

`make sweep` (outside CI) takes the load from 8.5 to 10 mA in 4 us at ss_hot and ss_cold, VIN
1.62 V, after reaching 8.5 mA from below: the case of design review R1, where a saturated analog
share could park VREG between 1.14 and 1.2 V. On the circuits of 5f52449 (with the half unit,
which the deck counts as a half, rounded to whole units), VREG stayed within 6.0 mV of 1.2 V at ss_hot
(10 to 12 units) and 4.9 mV at ss_cold (12 to 14 units), against the static error's 36 mV
(15.0 and 9.7 mV on the circuits of 19f5c1c, before the half unit).

### Loop model

`model/kumrel.py` is the loop as its equations: C dV/dt = n(t) Iu(V) + IA(t) - Iload(t), with
the units' current table, comparators that sample on the rising edges with their offset and
clock-to-output delay, the dead zone from the ladder's taps, the analog share through the OTA's
and the buffer's measured poles and excess delays, clipped between the minimum and the full
share, SAT at its measured trip through the two-flop synchroniser, and the register moved on the
falling edges by the RTL's rules. The `model` bench (`model/fit.py`, a command bench) simulates
the blocks' decks in `tb/model/` through signoff's header and netlist at the run's corner, fits
every parameter from them, and prints the droop, recovery, settling, zone exits and ITAE for each
clock phase. The OTA's lag network enters as OUT = k F + (1 - k) S, F behind the output pole and
S behind the lag's pole, k its gain above the network over the DC gain. At tt, VIN 1.62 V, the
model's droop is 107.8, 124.1, 118.7 and 113.2 mV at phases 0, 0.25, 0.5 and 0.75, against the
transistors' 103.2, 119.1, 113.8 and 108.5 mV: 4.2 to 4.5% high at every phase (CI run of
bc14f61). Outside CI, `make model-studies` writes (parameters of the model bench on b9b9070 and,
for tt, `tests/cases/model_params_tt.json` from the model bench on d088843, the same circuits):

- the stability map against clock rate and dead-zone width (`doc/model_stability_map.md`): with
  no dead zone the loop cycles at every clock rate from 50 to 400 MHz, with a 10 mV zone at 200
  to 400 MHz, with 20 mV at 300 and 400 MHz, and from 40 mV up at none;
- the limit cycle with no dead zone (`doc/model_limit_cycle.md`): 115.9 mV peak to peak with a
  135 ns period for the hybrid, 211.8 mV and 205 ns with the digital loop alone;
- ITAE of the specified step at every corner and phase (`doc/model_itae.md`): 1661.4 V ns^2 at
  worst (ss_cold, phase 0.25);
- the static error over a 50 uA load sweep up and down, with C1 to C3 checked at every corner and
  both VIN ends (`doc/model_static_error.md`): 20.3 to 23.0 mV, and C1, C2 and C3 hold everywhere
  (the lowest dip after HI's first half-unit shed is 1.1769 V, at ff_hot, 1.98 V, against 1.16 V).

### Controller bench and flow

`tb/ctrl/kumrel_ctrl_bench_tb.sv` (Verilator) replays the model's per-cycle lo, mid, hi and SAT
traces (droop, shed, SAT hold, dead zone, reset; generated at tt from
`tests/cases/model_params_tt.json`) and one trace written from the stepping rules, with the half
unit's cases (a SAT add with the half unit off and on, a HI shed with it on and off, LO with it
on, the ends of the count), through the RTL, and compares en[15:0] and the half unit's enable
with the model's register every cycle; any falling edge of the gated clock in a cycle that the
rules leave idle is a failure (S3). It first checks itself on a planted mismatch trace and a
garbled one. In the CI run of bc14f61: 6 traces, 1275 cycles (863 of them idle), 0 failures.

`flow/` runs the controller through the stock OpenROAD flow on sky130_fd_sc_hd at 200 MHz with
`CORNERS = slow fast` (ss 100 C 1.60 V and ff -40 C 1.95 V, the kit's extremes for this library;
it has no 125 C view), a 5% derate and a hold margin of 0.1 ns; the register sits on the falling
edge of the gated clock, the comparators' flags arrive 0.1 to 1.0 ns after the rising edge and SAT
and reset are asynchronous. The next state under each flag is formed from the register's state
in kept nets and the flags select last, so the late flags pass through one mux level. Routed, in
the CI run of bc14f61: setup slack 0.050 ns (slow), hold slack 0.224 ns (fast), no DRC or antenna
violation. CLK fall to en is 2.10 to 2.54 ns at the slow corner and 0.74 to 0.93 ns at the fast
one (`make ctrl-flow` on 4bba60c); the co-simulated controller takes 2.5 ns at every corner
(design review R6), against about 1 ns in the droop budget (pending `budget:ctrl_delay`). The
flow's `make lvs` is not used.

### Known misses

- PSR at 1 MHz, a stretch row: 10.7 dB at ss_cold against 12 when started at 5 mA, and lower
  after a 0.2 to 5 mA step (ss_hot and ss_cold).
- The three crossings above.
- 55 degrees of phase margin at every share, the architecture's aim, at 40 uA at ff_cold and at
  tt with VIN 1.98 V (the rows' 50 is met).
- Block budgets of the plan that are not met (OTA offset, gain and output pole, the analog band's
  width, the comparators' current, the controller's clock-to-en delay, CI per simulated
  microsecond) are listed in `signoff/pending` under `budget:`.
- The specification's reset-recovery and all-digital modes are not built (`signoff/pending`).

### Simulation time

signoff's CPU time, printed by `make test` as "signoff CPU", in `.ci/run` on a clean clone of
5f52449 on two cores (`taskset -c 3,4 bash .ci/run` with an empty HOME: signoff then runs two at
a time; block-bench runs used four other cores for its first 20 minutes and a sweep two for 10):
184.8 core-minutes of signoff CPU and 93.6 minutes of `.ci/run`, within the 200 core-minutes and
120 minutes. Per bench, the sums of each run's wall time (`python3 tools/bench_time.py
build/signoff`; one ngspice thread a run):

| Configuration | Bench | Runs | Core-minutes |
|---|---|---|---|
| kumrel | steady (23 runs of 4.55 us, 10 trip holds of 1.5 us) | 33 | 106.7 |
| kumrel | droop | 40 | 31.6 |
| kumrel | ramp | 5 | 16.1 |
| kumrel | psr | 5 | 10.2 |
| kumrel | buffer | 30 | 8.5 |
| kumrel | loop | 30 | 4.6 |
| kumrel | ctrl_flow | 1 | 1.4 |
| kumrel | model | 4 | 1.2 |
| kumrel | quiescent | 1 | 0.6 |
| kumrel | startup, unit, ctrl_bench, ctrl_reset | 9 | 0.4 |
| five cells | their own rows | 15 | 0.5 |
| all | | | 181.9 |

The 2.9 core-minutes between the table and signoff's CPU are the harness, DRC, LVS,
extraction and post scripts. The steady deck of dedc5f7 is 0.2 us longer (4.75 us), about 4
core-minutes more. Earlier runs of the benches before the half unit took 161.9 and 177.1
core-minutes on two cores and 170.2 to 224.4 on eight cores with eight runs sharing the machine
(over 200 in three of five; `doc/failures.md`, "CI time"): the 200 core-minute limit is held on
two cores, and the plan's 0.5 core-minutes per simulated microsecond is not (0.90 in the steady
runs, pending `budget:ci_time`).

## Running it

`signoff` is a tool that the project needs: it is the project's sign-off command, installed on
the machine, and it judges every row of the specification on the project's own benches. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

```
make            # builds the controller and the layout, and prints the droop at tt, every clock
                # phase, VIN 1.62 V
make layout     # draws the five cells into build/layout/ with Magic
make test       # what CI runs: controller build and synthesis, layout, measurement tests, and
                # signoff run on every configuration in signoff/ with its CPU time
make crossings  # the corner crossings, outside CI, into doc/crossings.md
make sweep      # the slow sweep across one unit step near 10 mA at the slow corners (R1), outside CI
make ctrl-bench # the controller's Verilator bench against the loop model's traces (a CI bench)
make ctrl-flow  # the controller through the stock OpenROAD flow, slow and fast corners (a CI bench)
make model-studies    # the loop model's stability map, limit cycle, ITAE and static-error sweep
                      # at every corner, outside CI, into doc/model_*.md and doc/plots/
make datasheet-plots  # the datasheet's curves and noise estimate, outside CI, into doc/plots/
make static-estimate  # 3 sigma static error from the OTA's and HI's offsets, 30 samples a
                      # corner, outside CI, into doc/static_error_estimate.md
make reference        # the ladder bench at every corner: VREF's current and source impedance,
                      # outside CI, into build/reference for the datasheet
python3 tools/datasheet.py build/signoff/kumrel/report.json --run "..." \
    --cells DIR --cell-config signoff/kumrel_*.toml --plots build/datasheet/plots.txt \
    --comparator-run DIR=RUN --ladder-run DIR=RUN --estimate doc/static_error_estimate.md
                      # doc/datasheet.md from a sign-off run's report.json and values
python3 tools/bench_time.py build/signoff   # core-minutes per bench of a finished sign-off run
```

`.ci/run` installs what it needs, runs `make test`, then prints `signoff/pending` and its own run
time. `taskset -c 0,1 bash .ci/run` runs it as a 2-core machine would (signoff takes its worker
count from the cores it may use). While designing, one bench runs at one corner with
`signoff sim signoff/kumrel.toml BENCH --corner tt`.

## Blocks

| Block | File | Layout | What it is |
|---|---|---|---|
| OTA | `circuits/kumrel_ota.spice` | `layout/kumrel_ota.tcl` | nfet_01v8 pair W 20 L 1 (common centroid) with a PMOS mirror load of L 0.25 (7:5, interdigitated), 30 uA tail from six units of the 5 uA bias mirror; gain set near 21 dB by a res_high_po from OUT to the mirror's diode node; a lag network from OUT (120 kOhm and a 100 um2 gate) that takes about 2 dB off the gain above 1.5 MHz and leaves the DC gain; OBAL from a replica leg that tracks the balanced output |
| Shunt buffer | `circuits/kumrel_buffer.spice` | `layout/kumrel_buffer.tcl` | degenerated lvt pair (4:1) on a 20 uA tail from VBN compares OTA OUT with OBAL; a PMOS fold and a 1:13 NMOS mirror pull the share from VG's diode; start-up sinks from VBN; SAT from a share copy against a one-finger replica of a power unit, whose drain a cascode holds at VREG, mirrored 0.25:1 so SAT trips above 1.1 x (half a unit + minimum share), enabled only while the share is high |
| Analog power device | `circuits/kumrel_passa.spice` | `layout/kumrel_passa.tcl` | pfet W 192 L 0.3 (32 fingers of 6 um), 16 times the buffer's diode finger |
| Ladder | `circuits/kumrel_ladder.spice` | schematic | 65 res_high_po segments of 20 mV from VREF with end dummies, 60 pF on T122, 40 pF on T120 and T114, T120F through 50 um of res_high_po_0p35 into 2 pF |
| Comparators | `circuits/kumrel_comparator.spice`, `circuits/kumrel_comparator_fine.spice` | `layout/kumrel_comparator.tcl`, `layout/kumrel_comparator_fine.tcl` (shared procedures in `layout/strongarm.tcl`) | StrongARM on an nfet_01v8 pair (cross-quad and ABBA) with a delayed tail clock, two inverters a side and a NAND SR latch; 3.2 um2 pair for LO and MID, 8 um2 for HI |
| Power unit | `circuits/kumrel_unit.spice` | schematic | pfet W 11 L 0.15 from VIN to VREG, driven by an inverter from VIN |
| Half unit | `circuits/kumrel_unit_half.spice` | schematic | half the power unit's fingers (pfet W 5.5 L 0.15, five of 1.1 um) with its own inverter; the register's finest step, which SAT adds and HI sheds |
| Clock buffer | `circuits/kumrel_clkbuf.spice` | schematic | two inverters from the bench clock to LO, HI and the controller; a latch (transparent while CLK is low) and an AND gate give MID its clock only while SAT is high |
| Controller | `rtl/kumrel_ctrl.sv` | `flow/` (stock OpenROAD flow, sky130_fd_sc_hd) | two-flop SAT synchroniser, gated-clock thermometer register, in ngspice through `d_cosim` and Verilator with the routed clock-to-en delay |

Every MOS carries its junction areas and perimeters, estimated wire loads are marked as such, and
no ideal source, switch, delay or amplifier sits in or between the blocks; the bridges of the
co-simulated controller are the only XSPICE parts, with their delays set.

## Layout

Each drawn cell is one Magic Tcl script that places the kit generator's devices
(`sky130::*_draw`) and draws its own wires; `make layout` writes `build/layout/CELL.mag`, which
`.ci/run` rebuilds from the scripts before signing off. Each cell has a configuration of kind
analog (`signoff/CELL.toml`: DRC, LVS, extraction and one row on the block alone at tt, ss_hot and
ff_cold); the whole-circuit configuration simulates the same extractions. The planted layout fault
(`comparator_pair_drain` in `signoff/kumrel_comparator.toml`) wires one input device's drain to
the wrong latch node, and LVS catches it. The PNGs come from `tools/layout_png.py`.

| Cell | Size | Row on the block alone | Figure (extracted) |
|---|---|---|---|
| OTA | 1310.1 um2 | gain, OUT against INP at 100 Hz (`tb/cells/ota_gain.spice`), at least 18.5 dB | 20.73 (ss_hot) to 21.26 dB |
| Shunt buffer | 669.5 um2 | full share into PASSA's equivalent, IN 0.5 V under OBAL (`tb/cells/buffer_share.spice`), at least 2.65 mA | 2.791 (ss_hot) to 3.381 mA |
| PASSA | 386.3 um2 | mirror ratio against the buffer's diode at 100 uA (`tb/cells/passa.spice`), 12.8 to 19.2 | 14.17 (ss_hot) to 14.80 |
| Coarse comparator | 211.6 um2 | CLK rise to Q at 10 mV, 1.14 V (`tb/cells/comparator_delay.spice`), at most 1000 ps | 478 to 979 ps (ss_hot) |
| Fine comparator | 272.7 um2 | CLK rise to Q at 10 mV, 1.22 V (`tb/cells/comparator_fine_delay.spice`), at most 1000 ps | 473 to 995 ps (ss_hot) |

![OTA](doc/layout_kumrel_ota.png)
![Shunt buffer](doc/layout_kumrel_buffer.png)
![PASSA](doc/layout_kumrel_passa.png)
![Coarse comparator](doc/layout_kumrel_comparator.png)
![Fine comparator](doc/layout_kumrel_comparator_fine.png)

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the top level `kumrel_ldo.spice` with its wire estimates |
| `layout/` | one Magic Tcl script for each drawn cell, and `strongarm.tcl`, the procedures that both comparator cells draw from |
| `rtl/` | the controller and its `d_cosim` wrapper |
| `tb/` | whole-circuit benches (`droop`, `steady`, `ramp`, `loop`, `startup`, `quiescent`, `psr`, `unit`, `sweep`, `noise`) and their shared harness; block benches in `tb/blocks/`, the model's block decks in `tb/model/`, the drawn cells' own benches in `tb/cells/`, the controller's reset bench and its bench against the model in `tb/ctrl/` |
| `model/` | the loop model (`kumrel.py`), the `model` bench that fits it from block benches (`fit.py`) and its studies (`studies.py`) |
| `flow/` | the controller's configuration, SDC and script for the stock OpenROAD flow |
| `tools/` | measurement code used by the benches' post scripts, the flow's report reader, the datasheet's generator and curves, the crossing table's and the layout PNGs' generators |
| `tests/` | pytest cases on generated waveforms, reports, traces and parameter files (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | the copied lock, the whole-circuit and per-cell configurations, and the pending list |
| `crossings/` | the configuration of the corner crossings, outside CI |
| `doc/` | the datasheet (`datasheet.md`, generated), design failures (`failures.md`), the review table (`design_review.rst`), the crossing table (`crossings.md`), the model's studies (`model_*.md`), curves (`plots/`), layout PNGs |
