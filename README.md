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

Every figure comes from transistor-level ngspice on the schematics (no block is drawn yet), from
the CI run of `.ci/run` on a clean clone of commit `9aa70c1` (signoff 1.6c, 2026-12-22), which ended SIGNOFF OPEN, unless
the row says otherwise. Corners are tt (1.8 V, 27 C), ss at 1.62 V cold (-40 C) and hot (125 C),
and ff at 1.98 V cold and hot; mismatch rows draw fixed-seed samples.

| Row | Limit | Worst | Where | State |
|---|---|---|---|---|
| Droop at tt, VIN 1.62 V, every clock phase | <= 300 mV | 131.7 mV | tt, phase 0.25 | met |
| Droop at every corner, VIN 1.62 V | <= 300 mV | 166.7 mV | ss_cold, phase 0.25 | met on schematics; extracted core pending |
| Droop, stretch | <= 200 mV | 166.7 mV | ss_cold, phase 0.25 | met |
| Recovery above 1.14 V (last crossing) | <= 150 ns | 131.9 ns | ff_cold, 1.98 V, phase 0 | met |
| Settling within 12 mV of the final value | <= 600 ns | 194.4 ns | ff_cold, 1.98 V, phase 0 | met |
| Static error, tt, both VIN ends, 4 samples | <= 36 mV | 22.1 mV | tt, 1.62 V, sample 3 | met |
| Static error, every corner, 3 samples (project row) | <= 36 mV | 31.5 mV | ff_hot, sample 3 | met |
| Controller shifts in 1 us of steady state | 0 | 20 | ff_cold, samples 2 and 3 | missed, pending |
| VREG ripple in 1 us of steady state | <= 5 mV | 49.2 mV | ff_cold, sample 3 | missed, pending |
| Phase margin, 40 uA to 1.5 mA of analog share | >= 50 deg | 51.1 deg | ss_hot, 500 uA | met |
| Phase margin at 95% of the full share (project row) | >= 50 deg | 64.7 deg | ff_hot, 2.36 mA | met |
| Buffer start-up from zero load | <= 1000 ns | 552 ns | ss_cold | met |
| Quiescent current at 0.1 mA, tt | <= 200 uA | 175.9 uA | tt | met |
| PSR at 1 MHz and 5 mA, stretch | >= 12 dB | 19.2 dB | ss_cold | met |
| Unit current, VREG 1.2 V, VIN 1.62 V (project row) | >= 625 uA | 694 uA | ss_cold | met |
| Model droop against the transistors | within 15% | none | | pending: no model yet |
| Controller bench, flow, slack and routing | | none | | pending: not built |
| Controller reset test in Icarus | 0 unknown | 0 | | met |

The whole circuit regulates at tt. After the 0.2 to 5 mA step at VIN 1.62 V the droop is 111 to
132 mV over the four clock phases, VREG is back above 1.14 V after 40 to 46 ns and within 12 mV of
its final value after 89 to 100 ns. In steady state at tt the static error is 8.4 to 22.1 mV with
mismatch over both VIN ends, with no shift and 0.32 to 0.34 mV of ripple, and the clocked
comparators move the 1.2 V tap by -0.08 to -0.13 mV. The quiescent current at 0.1 mA is 175.9 uA:
171.7 uA of transistors in the transient (comparators clocked, register gated) and 4.2 uA estimated
for the controller from the kit's typical Liberty (its clock-gate latch and gate on the free clock,
and the leakage of 71 cells after a plain Yosys mapping). The bench's 1.3 V reference supplies
14.7 uA to the ladder and its bias source 10 uA; neither is counted.

PSR is measured in a transient with a 20 mV, 1 MHz tone on VIN at 5 mA, units as the controller
left them: 19.2 dB (ss_cold) to 26.7 dB (ff_cold), 23.6 dB at tt.

### Analog loop

Phase margin in degrees and unity-gain frequency in MHz from the `loop` bench (controller in reset,
units off, Tian probe at the OTA's input), and the margin at 95% of each corner's own full share:

| Corner | 40 uA | 150 uA | 500 uA | 1.5 mA | 95% of full share |
|---|---|---|---|---|---|
| tt | 52.6 / 6.1 | 55.3 / 14.0 | 51.5 / 27.9 | 55.3 / 34.5 | 76.1 at 2.32 mA |
| ss_cold | 54.6 / 6.8 | 56.5 / 15.3 | 54.5 / 27.7 | 71.4 / 15.9 | 78.4 at 1.60 mA |
| ss_hot | 63.4 / 3.3 | 57.7 / 10.2 | 51.1 / 22.7 | 54.9 / 28.4 | 69.6 at 2.21 mA |
| ff_cold | 57.4 / 6.9 | 59.9 / 15.5 | 56.5 / 30.2 | 60.5 / 35.4 | 79.0 at 2.20 mA |
| ff_hot | 66.0 / 3.2 | 61.0 / 10.0 | 53.5 / 23.4 | 53.0 / 32.9 | 64.7 at 2.36 mA |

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
the strongest is 2.8 times that. The buffer's full share is capped by its transconductor's tail
from the bias current, and the `buffer` bench measured it at 1.73 to 3.11 mA over the corners and
VIN ends, 1.33 to 3.10 times the unit current there (nominal, no mismatch), with the loop stable
at 95% of it. On that reading the gate-low rail of the units is not needed for stability. It is
one of two fixes for the limit cycle at ff_cold below: with mismatch the full share there falls to
2.05 mA, near the 1.75 mA unit, and SAT trips below one unit's current.

### Known misses

- At ff_cold with mismatch, the controller chatters at 10 mA: SAT adds a unit when the analog
  share passes its trip point (61 to 72% of the full share there), the unit is larger than the share
  it relieves, VREG climbs through 1.22 V and HI sheds the unit again, every 100 ns. Both chattering
  rows are in `signoff/pending` until SAT is referred to a unit's current or the units' current is
  capped at the strong corners.
- Block budgets of the plan that are not met (OTA offset and gain, the analog band's width, SAT's
  trip point, the comparators' current) are listed in `signoff/pending` under `budget:`.

### Simulation time

The whole-circuit droop deck costs 0.89 core-minutes per simulated microsecond at tt and at
ss_cold (CPU time of one run of 1.92 us, `signoff sim ... droop` on 2026-12-22), against a target
of 0.7. The whole `.ci/run` took 2412 s (40 minutes) on 8 cores, over the 30-minute aim; most of it is
the 23 runs of the steady bench, 9.7 us each.

## Running it

`signoff` is a tool that the project needs: it is the project's sign-off command, installed on
the machine, and it judges every row of the specification on the project's own benches. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

```
make            # builds the controller and prints the droop at tt, every clock phase, VIN 1.62 V
make test       # what CI runs: the controller build, the measurement tests and signoff run
```

`.ci/run` installs what it needs, runs `make test`, then prints `signoff/pending` and its own run
time. While designing, one bench runs at one corner with
`signoff sim signoff/kumrel.toml BENCH --corner tt`.

## Blocks

| Block | File | Layout | What it is |
|---|---|---|---|
| OTA | `circuits/kumrel_ota.spice` | `layout/kumrel_ota.tcl` | nfet_01v8 pair W 20 L 1 (common centroid) with a PMOS mirror load of L 0.25 (7:5, interdigitated), 30 uA tail from six units of the 5 uA bias mirror; gain set near 21 dB by a res_high_po from OUT to the mirror's diode node; OBAL from a replica leg that tracks the balanced output |
| Shunt buffer | `circuits/kumrel_buffer.spice` | `layout/kumrel_buffer.tcl` | degenerated lvt pair (4:1) on a 20 uA tail from VBN compares OTA OUT with OBAL; a PMOS fold and a 1:13 NMOS mirror pull the share from VG's diode; start-up sinks from VBN; SAT from a share copy against a one-finger replica of a power unit, whose drain a cascode holds at VREG, enabled only while the share is high |
| Analog power device | `circuits/kumrel_passa.spice` | `layout/kumrel_passa.tcl` | pfet W 192 L 0.3 (32 fingers of 6 um), 16 times the buffer's diode finger |
| Ladder | `circuits/kumrel_ladder.spice` | schematic | 65 res_high_po segments of 20 mV from VREF with end dummies, 60 pF on T122, 40 pF on T120 and T114, T120F through 50 um of res_high_po_0p35 into 2 pF |
| Comparators | `circuits/kumrel_comparator.spice`, `circuits/kumrel_comparator_fine.spice` | `layout/kumrel_comparator.tcl`, `layout/kumrel_comparator_fine.tcl` | StrongARM on an nfet_01v8 pair (cross-quad and ABBA) with a delayed tail clock, two inverters a side and a NAND SR latch; 3.2 um2 pair for LO and MID, 8 um2 for HI |
| Power unit | `circuits/kumrel_unit.spice` | schematic | pfet W 11 L 0.15 from VIN to VREG, driven by an inverter from VIN |
| Clock buffer | `circuits/kumrel_clkbuf.spice` | schematic | two inverters from the bench clock to LO, HI and the controller; a latch (transparent while CLK is low) and an AND gate give MID its clock only while SAT is high |
| Controller | `rtl/kumrel_ctrl.sv` | flow not built | two-flop SAT synchroniser, gated-clock thermometer register, in ngspice through `d_cosim` and Verilator |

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
| OTA | 954.0 um2 | gain, OUT against INP at 100 Hz (`tb/cells/ota_gain.spice`), at least 18.5 dB | 20.73 (ss_hot) to 21.27 dB |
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
| `layout/` | one Magic Tcl script for each drawn cell |
| `rtl/` | the controller and its `d_cosim` wrapper |
| `tb/` | whole-circuit benches (`droop`, `steady`, `ramp`, `loop`, `startup`, `quiescent`, `psr`, `unit`) and their shared harness; block benches in `tb/blocks/`, the drawn cells' own benches in `tb/cells/`, the controller's reset bench in `tb/ctrl/` |
| `tools/` | measurement code used by the benches' post scripts, the crossing table's and the layout PNGs' generators |
| `tests/` | pytest cases on generated waveforms (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | the copied lock, the whole-circuit and per-cell configurations, and the pending list |
| `crossings/` | the configuration of the corner crossings, outside CI |
| `doc/` | design failures (`failures.md`), the review table (`design_review.rst`), the crossing table (`crossings.md`), layout PNGs |
