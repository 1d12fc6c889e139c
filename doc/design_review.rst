Design review table
===================

Every finding of the plan's design review (R1 to R9), of the second review of the plan (S1 to
S3, held in an issue) and of the second round on the plan (T1 to T5), with its failing case, its
severity, the fix taken (or the reason for none), the test or run that covers it, and its state.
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
     - Built. Static error met at every corner with mismatch. The ramp row misses at ff_hot
       (listed in ``signoff/pending`` with its three recorded attempts). The sweep across the
       unit steps near 10 mA stays within 15.0 mV of 1.2 V at ss_hot (10 to 11 units) and 9.7 mV
       at ss_cold (11 to 14 units), against 36 mV (``make sweep`` on 19f5c1c's circuits; the
       same with the earlier 1 ns output delay). The model finds no saturated hold at any
       corner or VIN end, and a static error of 18.7 to 34.2 mV (doc/model_static_error.md)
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
     - Met: 58 ns and 157 ns at worst, and at most two zone exits in each of the 40 runs (CI
       run of 19f5c1c, with the controller's 2.5 ns output delay; the run of 34f9034, with 1 ns,
       had three exits in three runs)
   * - R6
     - The co-simulated controller is too ideal
     - Medium
     - Bridges at VIN/2 with explicit delays, clock-pin load; the controller's gated-state
       current added to the quiescent figure; the output delay is the routed controller's CLK
       fall to en, 2.05 to 2.46 ns at the slow Liberty corner and 0.73 to 0.90 ns at the fast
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
     - Met on the extracted core: 181.9 uA (CI run of 34f9034), 220.8 uA before MID's clock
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
     - Fixed; ctrl_bench 0 failures over 1238 cycles, 922 of them idle (CI run of 19f5c1c)
   * - T1
     - No SAT trip can meet C1 while the full share at ff_cold is near one unit
     - High
     - Full share at least 1.1 x the trip in every sample; OTA offset back towards 2 mV
     - CI rows full_share_margin, sat_trip_margin (five corners, both VIN ends, 3 samples);
       ``buffer`` bench prints Iu, trip and full share
     - Met: full share at least 1.197 times 1.1 x the trip (CI run of 34f9034). OTA sigma(Vos)
       2.24 mV against 2 (pending ``budget:ota_offset``)
   * - T2
     - A trip set as a fraction of the full share fails at the slow corners
     - High
     - Trip referred to a unit replica, on only while the share is high
     - CI row sat_trip_margin; CI row ramp; crossings
     - Met at every corner with mismatch (1.097 at worst, CI run of 34f9034) and at every
       crossing; the ramp row misses at ff_hot (37.6 mV, pending)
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
     - Met: on two cores, 161.9 and 177.1 core-minutes of signoff CPU and 82 and 90 minutes
       of ``.ci/run`` (CI runs of c21e5ad and 62e0c30); on eight cores 170.2 to 224.4
       core-minutes for the same benches, over 200 in three of five (runs of 19f5c1c, d2b3e75,
       0a00551, 04f99b0 and 174015f). The plan's 0.5 core-minutes per
       simulated microsecond is not: 0.83 to 0.93 (pending ``budget:ci_time``)
   * - T4
     - The phase margin will not survive extraction
     - High
     - Wire estimates on every net between blocks in the top (kept after drawing); 55 degrees
       on schematics
     - CI rows phase_margin, phase_margin_full with the extracted cells
     - Met: 52.0 degrees extracted at worst (ff_cold, 40 uA, CI run of 34f9034); 59.8 on
       schematics before the drawing
   * - T5
     - SAT reaches the register unsynchronised
     - High
     - Two flip-flops on the free clock's rising edge; reset bench expectation two edges later
     - Reset bench (SAT add timing, a SAT pulse shorter than a cycle ignored); mutation of the
       synchroniser caught by the reset bench; the loop model takes the same two flip-flops
       (model/kumrel.py, pytest case test_sat_adds_after_k_edges_through_two_flops); CI row
       ctrl_bench replays the model's five traces (droop, shed, SAT hold, dead zone, reset)
       through the RTL, SAT adds included
     - Fixed; ctrl_bench 0 failures (CI run of 19f5c1c)
