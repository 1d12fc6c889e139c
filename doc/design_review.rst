Design review table
===================

Every finding of the plan's design review (R1 to R9), of the second review of the plan (S1 to
S3), of the second round on the plan (T1 to T5), of the third round on the extracted design (U1 to
U5, and the second read's findings, W1 to W6 here) and of the review of the plan's third revision
(V1 to V5), and of the later findings on the extracted loop at VIN 1.98 V (X1) and on the PSR
figures (X2), with its failing case, its severity, the fix taken (or the reason for none), the
test or run that covers it, and its state.
"CI" is ``signoff run signoff/kumrel.toml`` as ``.ci/run`` runs it on the extracted core; its
figures are those of the README's results table, which names the run. "Crossings" is
``make crossings`` (``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Saturated analog path parks VREG between 1.14 and 1.2 V with the clock gated (ss_hot,
       1.62 V, a load near 10 mA reached from below)
     - High
     - The buffer's SAT flag; the controller adds a unit when the synchronised SAT and MID have
       held 8 cycles
     - CI rows static_error, static_error_corners, ramp (project row: 0.1 to 10 mA in 3 us);
       reset bench (SAT add after K cycles); ``make sweep`` (8.5 to 10 mA in 4 us at ss_hot and
       ss_cold, VIN 1.62 V, outside CI); ``make model-static`` (the loop model over a 50 uA load
       sweep up and down at every corner and both VIN ends: no hold ends with the share saturated
       and VREG in the zone, outside CI)
     - Built. Static error met at every corner with mismatch, 17.3 mV at worst, and the ramp
       row 21.6 mV (CI run of bc14f61). The sweep across the unit steps near 10 mA stays within
       6.0 mV of 1.2 V at ss_hot (10 to 12 units) and 4.9 mV at ss_cold (12 to 14 units),
       against 36 mV (``make sweep`` on 5f52449's circuits). The model finds no saturated hold
       at any corner or VIN end, and a static error of 20.3 to 23.0 mV
       (doc/model_static_error.md, on b9b9070)
   * - R2
     - MID on the gated clock gives the first step of an excursion a stale direction
     - Medium
     - LO adds, HI sheds; MID only qualifies SAT; the OTA on the filtered T120F. Since the
       extracted run, MID is clocked only while SAT is high (its decision is used only with SAT)
     - Reset bench (first LO after a HI burst adds); CI droop and steady rows; ``clkbuf`` bench
       (MID's clock gated and passed)
     - Built; reset bench passes
   * - R3
     - Gain and bandwidth of the analog loop contradict each other at 1.62 V (ss_cold, 1.5 mA)
     - High
     - Loop sized from the static error; degenerated transconductor comparing OTA OUT with OBAL
     - CI rows phase_margin, phase_margin_full (``loop`` at five corners, four shares and each
       corner's full share, extracted cells); crossings
     - Met at the five corners. Crossings: no loop at 1.5 mA at ss_cold with low resistors, and
       at 40 uA at ff_hot with high resistors (pending ``crossing:`` rows)
   * - R4
     - Unbounded analog share; unit current spread 2.8x over corners
     - High
     - Full share capped by the transconductor's tail from VBN; unit table first; the
       loop bench fails without an active operating point
     - CI rows unit_current, full_share_margin, phase_margin_full; ``buffer`` bench
     - Met; the gate-low rail was not needed (full share over 1.1 x the trip with mismatch)
   * - R5
     - The step overshoots in unit count and rings (ss_hot, ff_cold)
     - High
     - Last-crossing recovery, settling from the flat last 200 ns; HI sheds one unit in three
       edges; recovery at both VIN ends
     - CI rows recovery_zone, recovery_settle; pytest case ``droop_redip``; ``make model-static``
       and ``make model-itae`` (zone exits after the step in the loop model, every corner)
     - Met: 58 ns and 265 ns at worst, and at most two zone exits in each of the 40 runs (CI
       run of bc14f61, with the half unit and the controller's 2.5 ns output delay; the run of
       34f9034, with 1 ns, had three exits in three runs)
   * - R6
     - The co-simulated controller is too ideal
     - Medium
     - Bridges at VIN/2 with explicit delays, clock-pin load; the controller's gated-state
       current added to the quiescent figure; the output delay is the routed controller's CLK
       fall to en, 2.10 to 2.54 ns at the slow Liberty corner and 0.74 to 0.93 ns at the fast
       one (``make ctrl-flow``), taken as 2.5 ns at every corner since a deck cannot tell the
       process corner
     - Top netlist; CI rows quiescent (ctrl_iq_ua), droop and every whole-circuit row with the
       2.5 ns delay; CI rows ctrl_setup_slack, ctrl_hold_slack
     - Built
   * - R7
     - The quiescent sum is low for the offsets asked
     - Medium
     - Offsets split by role: a fine cell for HI, a coarse one for LO and MID; MID clocked only
       with SAT
     - ``comparator`` bench with mismatch; CI row quiescent on the extracted core
     - Met on the extracted core: 181.9 uA (CI run of bc14f61), 220.8 uA before MID's clock
       was gated. The comparators still exceed their 30 uA each (pending
       ``budget:comparators``)
   * - R8
     - Comparator kickback disturbs the taps
     - Medium
     - 60 pF on T122, 40 pF on T120 and T114; OTA on T120F; tap shift printed
     - ``ladder`` bench (crossings rows tap_error_t122, tap_error_t114); ``steady`` prints
       tap_shift_mv
     - Met: tap error under 0.26 mV at every crossing
   * - R9
     - The CI time cannot close at the first estimate
     - Medium
     - Runs from an operating point; only measured nodes saved; see T3
     - ``.ci/run`` prints signoff's CPU time; README
     - See T3
   * - S1
     - ``steady`` approached every load from below, so the upper edge of the static error was
       never measured
     - Medium
     - ``steady`` reaches 2 mA from above (0.1 to 10, then 2 mA) and 10 mA from below; 0.1 mA is
       watched at the operating point, the all-units-off state that 0.1 mA from above ends in; the
       ramp bench crosses 2 mA from below
     - CI rows static_error, static_error_corners, no_chatter_shifts, no_chatter_ripple
     - Fixed
   * - S2
     - HI sheds the unit that SAT has just added, and the cycle repeats (ff_cold, 10 mA,
       mismatch)
     - High
     - SAT referred to a unit replica (T1, T2)
     - CI rows no_chatter_shifts, no_chatter_ripple at every corner with mismatch;
       sat_trip_margin
     - Fixed: no shift at any corner with mismatch
   * - S3
     - The register clock runs inside the zone when SAT is high and MID is false
     - Medium
     - Clock enable from lo, hi, SAT and MID, a nonzero hold count, a pending shed
     - Reset bench: no gated clock edge with SAT high and MID low; CI row ctrl_bench (any falling
       edge of the gated clock in a cycle the rules leave idle is a failure; the enable slip of
       S3, SAT alone in place of SAT and MID, was caught there in a trial run)
     - Fixed; ctrl_bench 0 failures over 1275 cycles, 863 of them idle (CI run of bc14f61)
   * - T1
     - No SAT trip can meet C1 while the full share at ff_cold is near one unit
     - High
     - Full share at least 1.1 x the trip in every sample; OTA offset back towards 2 mV
     - CI rows full_share_margin, sat_trip_margin (five corners, both VIN ends, 3 samples);
       ``buffer`` bench prints Iu, trip and full share
     - Met: full share at least 1.936 times 1.1 x the trip (CI run of bc14f61). OTA sigma(Vos)
       2.44 to 2.60 mV against 2 (30 samples a corner, extracted, on db001e0; pending
       ``budget:ota_offset``)
   * - T2
     - A trip set as a fraction of the full share fails at the slow corners
     - High
     - Trip referred to a unit replica, on only while the share is high
     - CI row sat_trip_margin; CI row ramp; crossings
     - Met at every corner with mismatch (1.008 at worst against the half unit, ss_cold,
       1.62 V, sample 3; CI run of bc14f61) and at every crossing (1.161 at worst, extracted);
       the ramp row is met (21.6 mV)
   * - T3
     - CI cannot finish in 120 minutes on two cores
     - High
     - TMAX 250 ps, KLU, RELTOL 2e-3 (each checked against the earlier setting; 3e-3 and 5e-3
       were rejected at ss_cold, as were xtrtol 2 and CHGTOL 3e-14, since a longer step flips
       the fine latch's decision; device bypass moved T120, gear took more points); droop runs
       0.97 us; steady 4.2 us
       (0.1 mA watched at the operating point); ramp 3.8 us; the buffer and loop benches' sweeps
       refined only around the points they read
     - ``.ci/run`` prints signoff's CPU time; README records it; ``taskset -c 0,1 bash
       .ci/run`` on a clean clone for two cores
     - Open: on two cores 184.8 core-minutes of signoff CPU and 93.6 minutes of ``.ci/run`` with the half unit
       and the trip rows (CI run of 5f52449; earlier benches 161.9 and 177.1 in the runs of c21e5ad
       and 62e0c30); on eight cores 170.2 to 224.4 core-minutes for the
       earlier benches, over 200 in three of five (runs of 19f5c1c, d2b3e75, 0a00551, 04f99b0
       and 174015f), so the limit is held only on two cores with nothing else running. The
       plan's 0.5 core-minutes per simulated microsecond is not met: 0.90 in the steady runs and 0.81 in the droop runs (CI run of 5f52449) (pending
       ``budget:ci_time``)
   * - T4
     - The phase margin will not survive extraction
     - High
     - Wire estimates on every net between blocks in the top (kept after drawing); 55 degrees
       on schematics
     - CI rows phase_margin, phase_margin_full with the extracted cells
     - Met: 54.6 degrees extracted at worst (ff_cold, 40 uA), 53.9 over every loop row (tt,
       VIN 1.98 V, 40 uA; CI run of bc14f61); 59.8 on schematics before the drawing
   * - T5
     - SAT reaches the register unsynchronised
     - High
     - Two flip-flops on the free clock's rising edge; reset bench expectation two edges later
     - Reset bench (SAT add timing, a SAT pulse shorter than a cycle ignored); mutation of the
       synchroniser caught by the reset bench; the loop model takes the same two flip-flops
       (model/kumrel.py, pytest case test_sat_adds_after_k_edges_through_two_flops); CI row
       ctrl_bench replays the model's five traces (droop, shed, SAT hold, dead zone, reset)
       through the RTL, SAT adds included
     - Fixed; ctrl_bench 0 failures (CI run of bc14f61)
   * - U1
     - Static error misses between the watched loads at ff_hot: 2 to 2.5 mA reached from below,
       carried by the analog path alone, VREG 1.1671 V at 2.49 mA (32.9 mV nominal, about 40 mV
       with 3 sigma of OTA offset)
     - High
     - The half unit (``kumrel_unit_half``): SAT with MID adds half a unit, HI sheds half a unit,
       so the analog path carries half the span; SAT's replica ratio moved so the trip sits above
       1.1 x (Iu/2 + minimum share); the steady deck finds each corner's own SAT trip from below
       and holds 95% of it (trip = 1); a 3 sigma estimate from block benches
     - CI rows static_error_trip, trip_no_chatter_shifts, trip_no_chatter_ripple,
       trip_analog_alone (five corners, VIN 1.98 V, 2 samples), ramp, sat_trip_margin;
       ``make static-estimate`` (``doc/static_error_estimate.md``, outside CI)
     - Met in the CI run of bc14f61: static_error_trip 16.9 mV at worst (ff_hot, VIN 1.98 V,
       sample 1; aim 27 and 29 mV met), no shift and 0.77 mV of ripple at the trip, no unit on;
       ramp 21.6 mV (ff_hot); the plain steady rows with no shift. 3 sigma estimate from 30 OTA
       and HI samples a corner: 33.5 mV at worst (ss_cold, HI's branch;
       ``doc/static_error_estimate.md``)
   * - U2
     - The quiescent row is met with MID idle (MID clocked adds 36.0 uA, 217.9 uA at tt)
     - Medium
     - None to the row: MID is the comparison stage that the reference clocks only with the
       register; the README and datasheet state, beside the row, that MID is idle, and the figure
       with MID clocked. Goal: 200 uA with all three clocked, the next work's
     - CI row quiescent; comparator bench (the coarse cell's supply current at 200 MHz)
     - Met with MID idle: 181.9 uA (CI run of bc14f61); about 218 uA with MID clocked (the
       coarse cell's 36.2 uA at 1.22 V, comparator bench at tt on 8c2d6bd's circuits). The
       200 uA goal with all three clocked is open
   * - U3
     - The loop's full share is read at VREG 1.17 V, below the loop's range (ff_hot: 2.13 mA
       checked, 2.49 mA held)
     - High
     - Full share read at VREG 1.14 V; loop rows at each corner's own SAT trip and at 95% of the
       full share; the analog band from the loop bench's closed-loop operating points
     - CI rows phase_margin, phase_margin_full, phase_margin_trip
     - Built: full share read at 1.14 V; margins at the trip 62.2 to 69.7 degrees and at 95% of
       the full share 79.5 to 82.4 (CI run of bc14f61). The analog band from the loop's operating
       points, 29.5 to 67.8 mV to 95% of the full share, misses 15 mV (pending
       ``budget:analog_band``); the 55-degree aim is missed only at 40 uA at ff_cold (54.6) and at
       tt with VIN 1.98 V (53.9)
   * - U4
     - Comparator-to-register timing is unbounded at small overdrive (below about 0.8 mV the
       gate latch or register can take a late flag at the slow corners)
     - Medium
     - Delay against overdrive down to 0.1 mV, a stated mean time between late decisions, LO and
       HI registered on CLK fall if it is under ten years
     - Not built: the next work's comparator timing bench
     - Open
   * - U5
     - Regulation rests on a 10 ohm reference: the ladder draws 14.7 uA, and 1 kOhm puts every tap
       1.15% low
     - Medium
     - The ladder bench gives VREF's input current and the largest source impedance that keeps
       every tap within 1 mV; the datasheet states both as requirements on the reference
     - ``make reference`` (the ladder bench at the five corners, outside CI: each run takes about
       11 minutes, too long for CI's budget); datasheet, "Reference"
     - Built: VREF sinks 12.4 to 17.5 uA and its source must be under 61 ohm (ff_cold) to keep
       every tap within 1 mV (``make reference`` on 8c2d6bd's circuits); stated in the datasheet
   * - W1
     - The ramp row's pending reason said that each attempt cost the 55-degree aim; attempt 1
       kept 55.8 degrees
     - Low
     - The reason and ``doc/failures.md`` say what was recorded
     - ``signoff/pending``; ``doc/failures.md``, "Static error on a slow ramp at ff_hot"
     - Fixed; the ramp row is met since the half unit and left the list
   * - W2
     - T3 was marked met while three of five eight-core runs exceeded 200 core-minutes
     - Low
     - T3 open above while any run of the same work exceeds the limit
     - This table; README, "Simulation time"
     - Fixed: T3 is open
   * - W3
     - The datasheet generator judged met and missed itself instead of taking signoff's verdict
     - Medium
     - ``tools/datasheet.py`` takes each row's state from signoff's ``report.json`` and refuses a
       report that lacks a check, an item or a note of a row
     - ``tests/test_datasheet.py`` (report and values cases in ``tests/cases``)
     - Fixed
   * - W4
     - The controller bench passed when the model file was missing
     - Medium
     - ``make ctrl-bench`` fails when ``model/kumrel.py`` or its parameters are missing
     - CI row ctrl_bench
     - Fixed
   * - W5
     - The reset-recovery and all-digital modes were not listed as unbuilt
     - Low
     - Both listed in ``signoff/pending`` under keys with no colon
     - ``signoff/pending``
     - Fixed; the modes stay unbuilt
   * - W6
     - Some curves and a trace fixture came from uncommitted trees
     - Low
     - The datasheet curves, the noise estimate and ``tests/cases/model_params_tt.json`` made
       again from clean commits, each naming it
     - ``doc/datasheet.md``; ``tests/cases/model_params_tt.json`` (its generated_by names the
       commit)
     - Fixed: ``model_params_tt.json`` names 26de77b; the datasheet's curves and noise estimate
       name the run they came from
   * - V1
     - Shrinking the buffer's tail with the trip breaks the locked 1.5 mA loop point (full share
       near 0.95 mA at the slow corners)
     - High
     - Only the replica ratio moves; the tail stays; full share at least 1.7 mA in every sample
       at every corner
     - CI rows full_share_margin, sat_trip_margin, phase_margin (1.5 mA)
     - Met: the buffer's full share at least 1.730 mA in every sample (ss_cold, 1.62 V), full
       share margin at least 1.936, the 1.5 mA loop point met at every corner (CI run of bc14f61)
   * - V2
     - Faster shedding near HI undershoots into LO on the specified step (ss_cold, 1.62 V)
     - High
     - One shed in three edges near HI, kept with the half unit; a faster release only from a
       second tap or after a long HI, in the model first
     - CI rows droop, recovery_zone (zone exits); ctrl_bench (the rules trace's HI sheds)
     - One in three kept; the faster release is the next work's
   * - V3
     - Reset recovery relaxation-oscillates (16 units at ff_hot, 1.98 V)
     - High
     - The jump fires once an event and is re-armed after an idle dwell; sheds never take the
       count below the load; the model first
     - Not built (``signoff/pending``, reset_recovery)
     - Open
   * - V4
     - A 20 mV ripple target for the all-digital mode is five times too small
     - Medium
     - MID moves a half unit after a dwell chosen in the model; goal 30 mV peak to peak
     - Not built (``signoff/pending``, all_digital)
     - Open
   * - V5
     - The new rows take CI past 120 minutes on two cores (30 worst-load holds of about 3.5
       core-minutes)
     - High
     - The worst load held by the existing steady deck, in short runs of its own (trip = 1,
       1.5 us), with mismatch at the worse VIN end only (1.98 V); the README's core-minute table
       per bench
     - ``.ci/run`` on two cores; README, "Simulation time"
     - Met on two cores: 184.8 core-minutes, 93.6 minutes (CI run of 5f52449); the trip holds
       took 12.5 core-minutes
   * - X1
     - Phase margin 46.8 degrees at ss, -40 C, VIN 1.98 V, 1 mA, extracted
     - Medium
     - OTA contacts in local interconnect; lag network on OUT
     - CI rows phase_margin_vin, phase_margin_cold
     - Met: 53.9 degrees at worst (CI run of bc14f61)
   * - X2
     - PSR figures read as the worst case; after a 0.2 to 5 mA step PSR is lower (ss_hot)
     - Low
     - Claims narrowed in the README and the datasheet
     - psr deck with the step first, ss_hot and ss_cold
     - Documented
