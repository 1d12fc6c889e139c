# Review table

Findings of the plan's design review (R1 to R9) and of the second review of the plan (S1 to S3),
with the test or run that covers each and its state. All three cases of the second review held
for the plan as it stood. Figures name the run that made them; "CI" means
`signoff run signoff/kumrel.toml` as `.ci/run` runs it.

| Finding | Failing case | Severity | Fix taken | Covered by | State |
|---|---|---|---|---|---|
| R1 | Saturated analog path parks VREG between 1.14 and 1.2 V with the clock gated | High | The buffer's SAT flag (replica leg); the controller adds a unit when SAT and MID have held 8 cycles | `steady` (rows static_error, static_error_corners); reset bench (SAT add after K cycles); `droop` | Built. Parking is seen after droops at tt and ss_cold and relieved by SAT within about 80 ns; static error met at every corner with mismatch. The slow 0.1 to 10 mA ramp and the one-unit sweep are not built (pending `ramp`) |
| R2 | MID on the gated clock gives a stale direction | Medium | LO adds, HI sheds; MID only qualifies SAT; OTA on the filtered T120F | Reset bench: first LO after a HI burst adds; `droop` | Built and met in the reset bench |
| R3 | Gain and bandwidth of the analog loop contradict each other at 1.62 V | High | Loop sized from the static error; the buffer's degenerated pair compares OTA OUT with OBAL | `loop` at five corners and four shares (phase_margin, worst 51.1 deg) and at 95% of each full share (phase_margin_full, worst 64.7 deg) | Met. The finding's trade-off holds: the analog band is 24 to 37 mV wide against the 15 mV budget (pending `budget:analog_band`) |
| R4 | Unbounded analog share; unit current spread over corners | High | Full share capped by the transconductor's tail; unit table first | `unit` (unit_current); `buffer` bench; `loop` activity check | Full share 1.33 to 3.10 times the unit, nominal. The activity check reads "the OBAL leg carries at least a tenth of ishare / 3 mA of the tail": at 40 uA a linear transconductor carries under 2% of its tail, so the 10%-of-tail wording cannot hold at any corner. With mismatch the full share at ff_cold falls near one unit, which feeds S2 |
| R5 | The step overshoots in units and rings | High | Last-crossing recovery and settling; HI sheds one unit in three edges | `droop` (recovery_zone, recovery_settle); pytest redip case | Met: worst recovery 131.9 ns, settling 194.4 ns. Full-rate shedding failed at ss_cold (172 ns). Four zone exits remain at ff_cold, 1.98 V, phase 0 (pending `budget:zone_exits`) |
| R6 | Co-simulated controller too ideal | Medium | Bridges at VIN/2 with explicit delays, 1 ns output delay, CLKBUF loaded with the controller's pin capacitance; the controller's gated-state current added to iq | Top-level netlist; `tb/blocks/cosim.spice` (1.05 ns gate delay); `quiescent` (ctrl_iq_ua 4.2 uA, an estimate from the typical Liberty) | Built |
| R7 | Quiescent sum low for the offsets asked | Medium | A fine comparator cell for HI, a coarse one for LO and MID | `comparator` block bench, 20 samples at tt; row quiescent | HI 2.34 mV, LO and MID 4.04 mV; quiescent 175.9 uA met; the comparators' 100.5 uA exceed the 90 uA sum (pending `budget:comparators`) |
| R8 | Comparator kickback disturbs the taps | Medium | 60 pF on T122 and 40 pF on T120 and T114; OTA on T120F; tap shift printed | `ladder` block bench; `steady` prints tap_shift_mv | Ripple at sampling 0.22 to 0.40 mV, tap error under 0.24 mV (tt, ff_hot) |
| R9 | CI time | Medium | Runs start from an operating point with the controller in reset; only measured nodes saved | `.ci/run` prints its time; README records core-minutes per simulated microsecond | 0.89 core-min/us at tt and ss_cold against 0.7 (pending `budget:ci_time`); CI took about 35 minutes on 8 cores |
| S1 | `steady` approached every load from below, so the upper static-error edge was never measured | Medium | `steady` goes 0.1, 2, 10, 2, 0.1 mA: 2 mA and 0.1 mA are reached from above as well as from below, with mismatch, and the worst of all windows is reported | `steady` (rows static_error, static_error_corners, no_chatter_*) | Fixed |
| S2 | HI sheds the unit that SAT has just added, and the cycle repeats | High | Not yet: SAT referred to one unit's current, or the units capped at strong corners | `steady` at every corner with mismatch (no_chatter_shifts, no_chatter_ripple) | Held: 20 shifts in 1 us at ff_cold, 10 mA, samples 2 and 3; open and listed (pending `sat_reference` and both rows) |
| S3 | The register clock runs inside the zone when SAT is high and MID is false | Medium | Clock enable lo, hi, SAT and MID, a nonzero SAT count, a pending shed | Reset bench: no gated clock edge with SAT high and MID low | Fixed |
