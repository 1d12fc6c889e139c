// Controller bench: replays per-cycle comparator and SAT traces and checks en[15:0] and the half
// unit every cycle.

`timescale 1ns / 1ps

module kumrel_ctrl_bench_tb;

  localparam real PERIOD = 5.0;
  localparam real DECIDE = 1.0;   // comparator clock-to-output, worst case
  localparam int RESET_CYCLES = 2;  // before each trace
  localparam int STDERR = 32'h8000_0002;
  localparam string HEADER = "cycle,rst_n,lo,mid,hi,sat,en,half";
  localparam int FIELDS = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        lo = 1'b0;
  logic        mid = 1'b0;
  logic        hi = 1'b0;
  logic        sat = 1'b0;
  logic [15:0] en;
  logic        half;

  kumrel_ctrl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .lo    (lo),
    .mid   (mid),
    .hi    (hi),
    .sat   (sat),
    .en    (en),
    .half  (half)
  );

  // CLOCK
  initial begin
    forever begin
      #(PERIOD / 2);
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
    end
  end

  int gated_falls;

  always @(negedge dut.gated_clk) gated_falls <= gated_falls + 1;

  // TRACE
  bit           trace_rst_n[$];
  bit           trace_lo[$];
  bit           trace_mid[$];
  bit           trace_hi[$];
  bit           trace_sat[$];
  logic [15:0]  trace_en[$];
  logic         trace_half[$];

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic int hex_value(input byte character);
    int code = int'(character);
    if (is_digit(character)) return code - "0";
    if (character >= "a" && character <= "f") return code - "a" + 10;
    if (character >= "A" && character <= "F") return code - "A" + 10;
    return -1;
  endfunction

  function automatic string strip(input string text);
    int last = text.len() - 1;
    while (last >= 0 && (text[last] == "\n" || text[last] == "\r" || text[last] == " "))
      last--;
    return (last < 0) ? "" : text.substr(0, last);
  endfunction

  task automatic refuse(input string path, input int line_number, input string why);
    $fdisplay(STDERR, "%s:%0d: %s", path, line_number, why);
    $fatal(1, "controller bench: unreadable trace %s", path);
  endtask

  // Reads one trace; any line that is not a comment, the header or a well-formed row stops the run
  task automatic load_trace(input string path);
    int    file;
    int    line_number = 0;
    bit    header_seen = 0;
    string line;
    string fields[FIELDS];

    trace_rst_n.delete();
    trace_lo.delete();
    trace_mid.delete();
    trace_hi.delete();
    trace_sat.delete();
    trace_en.delete();
    trace_half.delete();

    file = $fopen(path, "r");
    if (file == 0) begin
      $fdisplay(STDERR, "%s: cannot open", path);
      $fatal(1, "controller bench: missing trace %s", path);
    end

    while ($fgets(line, file) != 0) begin
      int field = 0;
      int start = 0;
      int value;
      line_number++;
      line = strip(line);
      if (line.len() == 0 || line[0] == "#") continue;
      if (!header_seen) begin
        if (line != HEADER) refuse(path, line_number, {"header is not ", HEADER});
        header_seen = 1;
        continue;
      end

      for (int index = 0; index <= line.len(); index++) begin
        if (index == line.len() || line[index] == ",") begin
          if (field >= FIELDS) refuse(path, line_number, "more than eight fields");
          fields[field] = line.substr(start, index - 1);
          field++;
          start = index + 1;
        end
      end
      if (field != FIELDS) refuse(path, line_number, "fewer than eight fields");

      for (int column = 0; column < 6; column++) begin
        if (fields[column].len() == 0) refuse(path, line_number, "empty field");
        for (int index = 0; index < fields[column].len(); index++)
          if (!is_digit(fields[column][index])) refuse(path, line_number, "field is not a number");
      end
      if (fields[0].atoi() != trace_en.size())
        refuse(path, line_number, $sformatf("cycle %0s out of order", fields[0]));
      for (int column = 1; column < 6; column++)
        if (fields[column] != "0" && fields[column] != "1")
          refuse(path, line_number, "rst_n, lo, mid, hi and sat must be 0 or 1");
      if (fields[6].len() != 4) refuse(path, line_number, "en must be four hex digits");
      value = 0;
      for (int index = 0; index < 4; index++) begin
        int digit = hex_value(fields[6][index]);
        if (digit < 0) refuse(path, line_number, "en must be four hex digits");
        value = value * 16 + digit;
      end
      if (fields[7] != "0" && fields[7] != "1") refuse(path, line_number, "half must be 0 or 1");

      trace_rst_n.push_back(fields[1] == "1");
      trace_lo.push_back(fields[2] == "1");
      trace_mid.push_back(fields[3] == "1");
      trace_hi.push_back(fields[4] == "1");
      trace_sat.push_back(fields[5] == "1");
      trace_en.push_back(16'(value));
      trace_half.push_back(fields[7] == "1");
    end
    $fclose(file);

    if (!header_seen) refuse(path, line_number, "no header");
    if (trace_en.size() == 0) refuse(path, line_number, "no cycles");
  endtask

  // EXPECTED CLOCK ENABLE
  // The register's clock must stay off in a cycle of the dead zone: no LO or HI, no synchronised
  // SAT with MID, and no hold count or pending shed left by the cycle before. Cycles before a
  // trace are in reset, so SAT reaches the register two rising edges after reset is released.
  function automatic bit reset_released(input int cycle);
    return cycle >= 0 && trace_rst_n[cycle];
  endfunction

  function automatic bit sat_with_mid(input int cycle);
    return cycle >= 1 && trace_sat[cycle - 1] && reset_released(cycle - 2)
           && reset_released(cycle - 1) && trace_mid[cycle];
  endfunction

  function automatic bit leaves_count(input int cycle);
    return reset_released(cycle) && !trace_lo[cycle] && (trace_hi[cycle] || sat_with_mid(cycle));
  endfunction

  function automatic bit clock_off(input int cycle);
    return reset_released(cycle) && !trace_lo[cycle] && !trace_hi[cycle] && !sat_with_mid(cycle)
           && !(cycle >= 1 && leaves_count(cycle - 1));
  endfunction

  // REPLAY
  int failures = 0;
  int cycles = 0;
  int zone_cycles = 0;
  int traces = 0;
  int unsigned phase_state = 32'h2545_f491;

  // SAT moves at a different point of each cycle, high or low clock phase, so that only its level
  // at the rising edge can matter
  function automatic real sat_phase();
    phase_state ^= phase_state << 13;
    phase_state ^= phase_state >> 17;
    phase_state ^= phase_state << 5;
    return 0.2 + (phase_state % 4600) / 1000.0;
  endfunction

  task automatic drive_sat_later(input bit level);
    real delay = sat_phase();
    fork
      begin
        #(delay);
        sat = level;
      end
    join_none
  endtask

  task automatic fail(input string path, input int cycle, input string what,
                      input logic [15:0] expected_en, input logic expected_half);
    failures++;
    $fdisplay(STDERR, "%s cycle %0d: %s: en = %h, half = %b, expected %h, %b", path, cycle, what,
              en, half, expected_en, expected_half);
  endtask

  task automatic replay(input string path);
    int falls_at_rise;

    load_trace(path);
    traces++;

    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(posedge clk);
      #(DECIDE);
      {rst_n, lo, mid, hi} = 4'b0000;
      if (cycle == RESET_CYCLES - 1) drive_sat_later(trace_sat[0]);
    end

    for (int cycle = 0; cycle < trace_en.size(); cycle++) begin
      logic [15:0] held = (cycle == 0) ? 16'h0000 : trace_en[cycle - 1];
      logic        held_half = (cycle == 0) ? 1'b0 : trace_half[cycle - 1];

      @(posedge clk);
      falls_at_rise = gated_falls;
      if (cycle + 1 < trace_en.size()) drive_sat_later(trace_sat[cycle + 1]);

      // The register holds through the rising edge
      #(DECIDE - 0.1);
      if (en !== held || half !== held_half)
        fail(path, cycle, "register moved before the falling edge", held, held_half);

      #0.1;
      rst_n = trace_rst_n[cycle];
      lo    = trace_lo[cycle];
      mid   = trace_mid[cycle];
      hi    = trace_hi[cycle];

      @(negedge clk);
      #(DECIDE);
      if (en !== trace_en[cycle] || half !== trace_half[cycle])
        fail(path, cycle, "register after the falling edge", trace_en[cycle], trace_half[cycle]);

      // S3: no register clock in the dead zone
      #(PERIOD / 2 - DECIDE - 0.1);
      if (clock_off(cycle)) begin
        zone_cycles++;
        if (gated_falls != falls_at_rise) begin
          failures++;
          $fdisplay(STDERR, "%s cycle %0d: gated clock fell in the dead zone", path, cycle);
        end
      end
      cycles++;
    end
  endtask

  // SEQUENCE
  initial begin
    string list_path;
    string path;
    int    list;

    if (!$value$plusargs("traces=%s", list_path))
      $fatal(1, "controller bench: no +traces=LIST");
    list = $fopen(list_path, "r");
    if (list == 0) $fatal(1, "controller bench: cannot open %s", list_path);

    while ($fgets(path, list) != 0) begin
      path = strip(path);
      if (path.len() == 0) continue;
      replay(path);
      $display("%s: %0d cycles", path, trace_en.size());
    end
    $fclose(list);
    if (traces == 0) $fatal(1, "controller bench: %s lists no trace", list_path);

    $display("traces = %0d", traces);
    $display("cycles = %0d", cycles);
    $display("zone_cycles = %0d", zone_cycles);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
