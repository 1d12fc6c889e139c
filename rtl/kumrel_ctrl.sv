// Unit controller of the KUMREL digital loop: a gated-clock register of whole and half units.

module kumrel_ctrl #(
  parameter int K    = 8,  // SAT hold count
  parameter int SHED = 3   // edges per shed while HI holds
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        lo,    // VREG < 1.14 V
  input  logic        mid,   // VREG < 1.20 V
  input  logic        hi,    // VREG > 1.22 V
  input  logic        sat,   // analog share above half a unit's current, asynchronous
  output logic [15:0] en,    // whole units, thermometer code, en[0] turns on first
  output logic        half   // the half unit
);

  localparam int COUNT_WIDTH = (K > 1) ? $clog2(K) : 1;
  localparam int SHED_WIDTH  = (SHED > 1) ? $clog2(SHED) : 1;

  // SAT SYNCHRONISER
  // SAT is the one input not made by a clocked comparator: two flip-flops on the free clock's
  // rising edge, so neither the gate latch nor the register samples it while it moves.
  logic [1:0] sat_sync;
  logic       sat_synced;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sat_sync <= '0;
    else
      sat_sync <= {sat_sync[0], sat};
  end

  assign sat_synced = sat_sync[1];

  // SAT HOLD
  logic [COUNT_WIDTH-1:0] count;
  logic [SHED_WIDTH-1:0]  shed_wait;  // edges since the last shed, while HI holds
  logic                   sat_mid;
  logic                   sat_step;

  assign sat_mid  = sat_synced & mid;
  assign sat_step = sat_mid & (count == COUNT_WIDTH'(K - 1));

  // CLOCK GATE
  // The enable latch is transparent while clk is high, so the OR gate holds gated_clk
  // high through the low phase when the latched enable is low.
  logic enable;
  logic enable_latched;
  logic gated_clk;

  assign enable = lo | hi | sat_mid | (count != '0) | (shed_wait != '0);

  always_latch begin
    if (!rst_n)
      enable_latched = 1'b0;
    else if (clk)
      enable_latched = enable;
  end

  assign gated_clk = clk | ~enable_latched;

  // HALF-UNIT STEPS
  // The register counts half units, en + half / 2. A half step up sets the half unit, or
  // trades it for the next whole unit; a half step down clears it, or trades the last whole
  // unit for it. Both stop at the ends of the count (0 and 16.5 units).
  logic        full;
  logic        empty;
  logic [15:0] en_up;
  logic [15:0] en_down;

  assign full    = en[15] & half;
  assign empty   = ~en[0] & ~half;
  assign en_up   = {en[14:0], 1'b1};
  assign en_down = {1'b0, en[15:1]};

  // REGISTER
  // LO adds a whole unit and keeps the half unit; at sixteen it sets the half unit. SAT with
  // MID adds a half unit after K cycles, and any step restarts that count, so the analog loop
  // settles for K cycles after each move. HI sheds a half unit on every third edge: VREG falls
  // back through 1.22 V a few cycles after the units already match the load, and shedding
  // faster undershoots into a second LO burst.
  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= '0;
      half      <= 1'b0;
      count     <= '0;
      shed_wait <= '0;
    end else if (lo) begin
      if (en[15])
        half    <= 1'b1;
      else
        en      <= en_up;
      count     <= '0;
      shed_wait <= '0;
    end else if (hi) begin
      if (shed_wait == '0 && !empty) begin
        if (half) begin
          half  <= 1'b0;
        end else begin
          en    <= en_down;
          half  <= 1'b1;
        end
      end
      count     <= '0;
      shed_wait <= (shed_wait == SHED_WIDTH'(SHED - 1)) ? '0 : shed_wait + 1'b1;
    end else if (sat_step) begin
      if (!full) begin
        if (half) begin
          en    <= en_up;
          half  <= 1'b0;
        end else begin
          half  <= 1'b1;
        end
      end
      count     <= '0;
      shed_wait <= '0;
    end else if (sat_mid) begin
      count     <= count + 1'b1;
      shed_wait <= '0;
    end else begin
      count     <= '0;
      shed_wait <= '0;
    end
  end

endmodule
