# Review table

Findings of the plan's design review (R1 to R9) and of the second review (S1 to S3), with the
test or run that covers each and its state. Figures name the run that made them; "CI" means
`signoff run signoff/kumrel.toml` as `.ci/run` runs it.

| Finding | Failing case | Severity | Fix taken | Covered by | State |
|---|---|---|---|---|---|
| R1 | Saturated analog path parks VREG between 1.14 and 1.2 V with the clock gated | High | The buffer's SAT flag (replica leg); the controller adds a unit when SAT and MID have held 8 cycles | `steady` (rows static_error, static_error_corners); reset bench (SAT add after K cycles) | Built. Parking seen and relieved by SAT in `droop` at tt and ss_cold. The slow 0.1 to 10 mA ramp and the sweep across one unit step are not built yet (pending) |
| R2 | MID on the gated clock gives a stale direction | Medium | LO adds, HI sheds; MID only qualifies SAT; OTA on the filtered T120F | Reset bench: first LO after a HI burst adds; `droop` | Built and met in the reset bench |
| R3 | Gain and bandwidth of the analog loop contradict each other at 1.62 V | High | Loop sized from the static error; buffer transconductor compares OTA OUT with OBAL | `loop` at every corner and share (row phase_margin) | See the README table |
| R4 | Unbounded analog share; unit current spread over corners | High | Full share capped by the transconductor's tail from VBN; unit table first | `unit` (row unit_current); `buffer` block bench; `loop` activity check | Unit table in the README; gate-low rail not needed (see README) |
| R5 | The step overshoots in units and rings | High | Last-crossing recovery and settling; HI sheds on every other edge | `droop` (rows recovery_zone, recovery_settle); pytest redip case | Built; full-rate shedding failed recovery at ss_cold (172 ns), half-rate shedding gives 63 ns |
| R6 | Co-simulated controller too ideal | Medium | Bridges at VIN/2 with explicit delays, 1 ns output delay, CLKBUF loaded with the controller's pin capacitance | Top-level netlist; `tb/blocks/cosim.spice` (1.05 ns gate delay) | Built; the controller's Liberty gated-state current is not yet added to iq (pending) |
| R7 | Quiescent sum low for the offsets asked | Medium | Offsets split by role (HI 3, LO 5, MID 8 mV) | `comparator` block bench with samples; row quiescent | See the README table |
| R8 | Comparator kickback disturbs the taps | Medium | Kit capacitance on the taps; OTA on T120F; tap shift printed | `ladder` block bench; `steady` prints tap_shift_mv | See the README table |
| R9 | CI time | Medium | Runs start from an operating point with the controller in reset; only measured nodes saved | `.ci/run` prints its time; README records core-minutes per simulated microsecond | Measured at tt and ss_cold (README) |
| S1 | `steady` approached every load from below, so the upper static-error edge was never measured | Medium | `steady` goes 0.1, 2, 10, 2, 0.1 mA: 2 mA and 0.1 mA are reached from above as well as from below, with mismatch, and the worst of all windows is reported | `steady` (rows static_error, static_error_corners, no_chatter_*) | Fixed |
| S2 | HI sheds the unit that SAT has just added, and the cycle repeats | High | The analog band is centred so that VREG at the minimum share stays below HI's lowest trip point | `steady` at every corner with mismatch (row no_chatter_shifts) | Open: the buffer replica flag for HI and the model's check are not built (pending) |
| S3 | The register clock runs inside the zone when SAT is high and MID is false | Medium | Clock enable lo, hi, SAT and MID, a nonzero SAT count, a pending shed | Reset bench: no gated clock edge with SAT high and MID low | Fixed |
