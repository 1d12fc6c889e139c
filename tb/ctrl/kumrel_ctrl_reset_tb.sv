// Reset and gating test of the unit controller in Icarus, from unknown inputs and registers.
// The register counts half units: en's ones plus half / 2, from 0 to 16.5.

`timescale 1ns / 1ps

module kumrel_ctrl_reset_tb;

  localparam int K = 8;
  localparam int SHED = 3;
  localparam int SYNC = 2;  // flip-flops between SAT and the register
  localparam real PERIOD = 5.0;
  localparam int STDERR = 32'h8000_0002;

  logic        clk;
  logic        rst_n;
  logic        lo;
  logic        mid;
  logic        hi;
  logic        sat;
  logic [15:0] en;
  logic        half;

  kumrel_ctrl #(.K(K)) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .lo    (lo),
    .mid   (mid),
    .hi    (hi),
    .sat   (sat),
    .en    (en),
    .half  (half)
  );

  int unknown_outputs = 0;
  int failures = 0;
  int gated_falls = 0;
  int expected_halves = 0;  // the register's count in half units, 0 to 33
  int expected_count = 0;
  int expected_wait = 0;
  logic [SYNC-1:0] expected_sync = '0;  // SAT as the synchroniser holds it
  bit clock_running = 0;

  always @(negedge dut.gated_clk) gated_falls++;

  // CLOCK
  initial begin
    wait (clock_running);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // CHECKS
  function automatic int unknown_bits(input logic [16:0] value);
    int total = 0;
    for (int bit_index = 0; bit_index < 17; bit_index++)
      if ($isunknown(value[bit_index])) total++;
    return total;
  endfunction

  // en and half, the half unit as bit 16
  task automatic sample_outputs(input string where);
    int unknown = unknown_bits({half, en});
    if (unknown != 0) begin
      unknown_outputs += unknown;
      $fdisplay(STDERR, "%s: half = %b, en = %b has %0d unknown bits at %0t", where, half, en,
                unknown, $time);
    end
  endtask

  function automatic logic [15:0] expected_en();
    return 16'((32'd1 << (expected_halves / 2)) - 1);
  endfunction

  function automatic logic expected_half();
    return 1'(expected_halves % 2);
  endfunction

  task automatic expect_state(input string where);
    sample_outputs(where);
    if (en !== expected_en() || half !== expected_half()) begin
      failures++;
      $fdisplay(STDERR, "%s: en = %b, half = %b, expected %0d.%0d units at %0t", where, en, half,
                expected_halves / 2, 5 * (expected_halves % 2), $time);
    end
  endtask

  // The expected register in units, for the checks below
  function automatic real units();
    return expected_halves / 2.0;
  endfunction

  // One clock cycle: comparator outputs change just after CLK rise, as the latches do. The
  // synchroniser takes SAT as it stood before the edge.
  task automatic cycle(input logic lo_next, input logic mid_next, input logic hi_next,
                       input logic sat_next, input string where);
    logic sat_seen;
    @(posedge clk);
    expected_sync = {expected_sync[SYNC-2:0], sat};
    sat_seen = expected_sync[SYNC-1];
    #0.4;
    lo  = lo_next;
    mid = mid_next;
    hi  = hi_next;
    sat = sat_next;
    @(negedge clk);
    if (lo) begin
      // A whole unit up and the half unit kept; at sixteen whole units the half unit
      if (expected_halves < 32) expected_halves += 2;
      else expected_halves = 33;
      expected_count = 0;
      expected_wait = 0;
    end else if (hi) begin
      // Half a unit down on the first edge of each SHED
      if (expected_wait == 0 && expected_halves > 0) expected_halves--;
      expected_count = 0;
      expected_wait = (expected_wait + 1) % SHED;
    end else if (sat_seen && mid) begin
      // Half a unit up after K edges
      expected_count++;
      expected_wait = 0;
      if (expected_count == K) begin
        if (expected_halves < 33) expected_halves++;
        expected_count = 0;
      end
    end else begin
      expected_count = 0;
      expected_wait = 0;
    end
    #0.4;
    expect_state(where);
  endtask

  // A SAT pulse that rises after a CLK rise and falls before the next one: never sampled
  task automatic short_sat_pulse(input string where);
    @(posedge clk);
    expected_sync = {expected_sync[SYNC-2:0], sat};
    #0.4;
    {lo, mid, hi} = 3'b010;
    sat = 1'b1;
    #(PERIOD - 1.0);
    sat = 1'b0;
    #0.2;
    expect_state(where);
  endtask

  task automatic repeat_cycle(input int cycles, input logic lo_next, input logic mid_next,
                              input logic hi_next, input logic sat_next, input string where);
    repeat (cycles) cycle(lo_next, mid_next, hi_next, sat_next, where);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $fdisplay(STDERR, "%s failed at %0t", what, $time);
    end
  endtask

  // SEQUENCE
  int falls_before;
  int seed = 7;

  initial begin
    // Power-up: every input and register unknown
    #3;
    rst_n = 1'b0;
    #1;
    sample_outputs("reset, clock and inputs unknown");

    clock_running = 1;
    repeat (3) begin
      @(negedge clk);
      sample_outputs("reset, clock running, inputs unknown");
    end

    // Comparators give random states before the first release
    repeat (4) begin
      @(posedge clk);
      #0.4;
      {lo, mid, hi, sat} = 4'($random(seed));
      @(negedge clk);
      #0.4;
      sample_outputs("reset, random inputs");
    end
    check(en === 16'h0000 && half === 1'b0, "all units and the half unit off in reset");

    @(posedge clk);
    #1.0;
    {lo, mid, hi, sat} = 4'b0000;
    rst_n = 1'b1;
    expected_halves = 0;
    expected_count = 0;
    expected_sync = '0;
    @(negedge clk);
    #0.4;
    expect_state("release");

    // Idle in the dead zone: no register clock
    falls_before = gated_falls;
    repeat_cycle(10, 0, 0, 0, 0, "zone idle");
    check(gated_falls == falls_before, "no gated clock fall in the zone");

    // SAT high with MID false: clock stays gated
    falls_before = gated_falls;
    repeat_cycle(20, 0, 0, 0, 1, "sat without mid");
    check(gated_falls == falls_before, "no gated clock fall with sat and not mid");

    // LO burst adds whole units, HI burst sheds half units
    repeat_cycle(5, 1, 1, 0, 0, "lo burst");
    check(units() == 5.0 && half === 1'b0, "lo burst adds five units");
    repeat_cycle(7, 0, 0, 1, 0, "hi burst");
    check(units() == 3.5 && en === 16'h0007 && half === 1'b1,
          "hi burst sheds three half units in seven cycles");

    // A HI burst that ends between sheds leaves a count; the zone must clear it
    cycle(0, 0, 0, 0, "zone between hi bursts");
    repeat_cycle(2, 0, 0, 1, 0, "short hi burst");
    check(units() == 3.0 && half === 1'b0, "short hi burst clears the half unit");
    repeat_cycle(3, 0, 0, 0, 0, "zone after short hi");
    check(dut.shed_wait === '0, "shed count cleared in the zone");
    cycle(0, 0, 1, 0, "hi after zone");
    check(units() == 2.5 && en === 16'h0003 && half === 1'b1,
          "first hi after the zone trades a whole unit for the half unit");
    repeat_cycle(2, 1, 1, 0, 0, "lo with the half unit on");
    check(units() == 4.5 && en === 16'h000f && half === 1'b1, "lo adds whole units and keeps the half unit");

    // R2: the first step after a HI burst and a zone stretch must add
    repeat_cycle(4, 0, 0, 0, 0, "zone after hi");
    cycle(1, 1, 0, 0, "first lo after hi");
    check(units() == 5.5, "first lo after hi adds");

    // LO wins over HI
    cycle(1, 1, 1, 0, "lo and hi");
    check(units() == 6.5, "lo takes priority over hi");

    // SAT pulses shorter than a cycle, between rising edges: no count, no gated clock, no add
    cycle(0, 1, 0, 0, "before short sat pulses");
    falls_before = gated_falls;
    repeat (K + SYNC + 2) short_sat_pulse("short sat pulse");
    check(gated_falls == falls_before, "no gated clock fall from short sat pulses");
    check(dut.count === '0, "short sat pulses leave no count");
    check(units() == 6.5, "short sat pulses add nothing");

    // SAT adds half a unit after K cycles of synchronised sat and mid, SYNC edges after SAT rose:
    // first the half unit traded for the next whole unit, then the half unit
    cycle(0, 1, 0, 1, "sat rises");
    repeat_cycle(SYNC + K - 2, 0, 1, 0, 1, "sat hold");
    check(units() == 6.5, "no sat add before SYNC + K cycles");
    cycle(0, 1, 0, 1, "sat hold");
    check(units() == 7.0 && en === 16'h007f && half === 1'b0,
          "sat add at SYNC + K cycles trades the half unit for a whole unit");
    repeat_cycle(K, 0, 1, 0, 1, "sat hold again");
    check(units() == 7.5 && en === 16'h007f && half === 1'b1,
          "second sat add after K more cycles sets the half unit");

    // A broken SAT hold clears the count, then the clock gates off
    repeat_cycle(K - 2, 0, 1, 0, 1, "sat hold broken");
    cycle(0, 0, 0, 1, "sat drops mid");
    check(dut.count === '0, "count cleared when mid drops");
    falls_before = gated_falls;
    repeat_cycle(10, 0, 0, 0, 1, "sat without mid after count");
    check(gated_falls == falls_before, "clock gated after count cleared");
    repeat_cycle(K - 1, 0, 1, 0, 1, "sat hold after break");
    check(units() == 7.5, "broken hold adds nothing early");
    cycle(0, 1, 0, 1, "sat hold after break");
    check(units() == 8.0, "full hold after break adds");

    // SAT falling: the synchroniser still holds it for SYNC edges
    cycle(0, 1, 0, 0, "sat falls");
    check(dut.sat_synced === 1'b1, "synchronised sat lags the fall");
    repeat_cycle(SYNC, 0, 1, 0, 0, "sat low");
    check(dut.sat_synced === 1'b0 && dut.count === '0, "sat gone after SYNC edges");

    // The top end: LO at sixteen whole units sets the half unit, and 16.5 holds
    repeat_cycle(8, 1, 1, 0, 0, "lo to sixteen");
    check(en === 16'hffff && half === 1'b0, "sixteen whole units");
    cycle(1, 1, 0, 0, "lo at sixteen");
    check(en === 16'hffff && half === 1'b1, "lo at sixteen sets the half unit");
    repeat_cycle(3, 1, 1, 0, 0, "lo at sixteen and a half");
    check(en === 16'hffff && half === 1'b1, "sixteen and a half units at most under lo");

    // SAT at sixteen sets the half unit, and at 16.5 holds
    cycle(0, 0, 1, 0, "hi at sixteen and a half");
    check(en === 16'hffff && half === 1'b0, "hi at sixteen and a half clears the half unit");
    repeat_cycle(2, 0, 0, 0, 0, "zone at sixteen");
    cycle(0, 1, 0, 1, "sat rises at sixteen");
    repeat_cycle(SYNC + K - 1, 0, 1, 0, 1, "sat hold at sixteen");
    check(en === 16'hffff && half === 1'b1, "sat add at sixteen sets the half unit");
    repeat_cycle(2 * K, 0, 1, 0, 1, "sat hold at sixteen and a half");
    check(en === 16'hffff && half === 1'b1, "sixteen and a half units at most under sat");
    repeat_cycle(SYNC + 1, 0, 0, 0, 0, "sat low at the top");

    // The bottom end: 33 half-unit sheds, then HI holds at nothing
    repeat_cycle(33 * SHED, 0, 0, 1, 0, "hi to empty");
    check(en === 16'h0000 && half === 1'b0, "33 sheds from the top empty the register");
    repeat_cycle(2 * SHED, 0, 0, 1, 0, "hi at empty");
    check(en === 16'h0000 && half === 1'b0, "no units at least");

    // Random comparator and SAT states
    repeat (400) begin
      logic [3:0] draw;
      draw = 4'($random(seed));
      cycle(draw[3], draw[2], draw[1], draw[0], "random inputs");
    end

    // Reset in the middle of a run, with every unit and the half unit on
    repeat_cycle(17, 1, 1, 0, 0, "lo before second reset");
    check(en === 16'hffff && half === 1'b1, "all units on before the second reset");
    #0.7;
    rst_n = 1'b0;
    #0.5;
    check(en === 16'h0000 && half === 1'b0 && dut.count === '0 && dut.sat_sync === '0,
          "asynchronous reset clears units, the half unit, count and synchroniser");
    sample_outputs("second reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "controller checks failed");
    $finish(0);
  end

  // Watchdog
  initial begin
    #100us;
    $fatal(1, "reset test timed out");
  end

endmodule
