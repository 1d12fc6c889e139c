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

  assign sat_mid = sat_synced & mid;

  // TIMING
  // LO, MID and HI arrive up to 1 ns after CLK rises, and the enable latch and the register
  // must settle before CLK falls. So the register's next state under each flag is formed from
  // the state alone, in nets that synthesis keeps, and the flags only select among them, LO
  // first, then HI, then MID (the flow's slow corner missed by 0.1 to 1.3 ns while the flags
  // entered the step logic first; doc/failures.md, "Controller bench and flow").
  (* keep *) logic                   busy;      // the hold count or the shed count runs
  (* keep *) logic                   shed_due;  // HI would shed on this edge
  (* keep *) logic                   sat_due;   // SAT has held K - 1 cycles
  (* keep *) logic [15:0]            en_lo, en_hi, en_mid;
  (* keep *) logic                   half_lo, half_hi, half_mid;
  (* keep *) logic [SHED_WIDTH-1:0]  shed_hi;
  (* keep *) logic [COUNT_WIDTH-1:0] count_mid;

  // CLOCK GATE
  // The enable latch is transparent while clk is high, so the OR gate holds gated_clk
  // high through the low phase when the latched enable is low.
  logic enable;
  logic enable_latched;
  logic gated_clk;

  assign busy   = (count != '0) | (shed_wait != '0);
  assign enable = lo | hi | sat_mid | busy;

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
  //
  // LO adds a whole unit and keeps the half unit; at sixteen it sets the half unit (en is a
  // thermometer code, so a shift at sixteen leaves it full).
  assign en_lo   = {en[14:0], 1'b1};
  assign half_lo = half | en[15];

  // HI sheds a half unit on every third edge: VREG falls back through 1.22 V a few cycles
  // after the units already match the load, and shedding faster undershoots into a second
  // LO burst.
  assign shed_due = (shed_wait == '0) & (en[0] | half);
  assign en_hi    = (shed_due & ~half) ? {1'b0, en[15:1]} : en;
  assign half_hi  = half ^ shed_due;
  assign shed_hi  = (shed_wait == SHED_WIDTH'(SHED - 1)) ? '0 : shed_wait + 1'b1;

  // SAT with MID adds a half unit after K cycles, and any step restarts that count, so the
  // analog loop settles for K cycles after each move.
  assign sat_due   = sat_synced & (count == COUNT_WIDTH'(K - 1));
  assign en_mid    = (sat_due & half & ~en[15]) ? {en[14:0], 1'b1} : en;
  assign half_mid  = sat_due ? (~half | en[15]) : half;
  assign count_mid = (sat_synced & ~sat_due) ? count + 1'b1 : '0;

  // REGISTER
  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= '0;
      half      <= 1'b0;
      count     <= '0;
      shed_wait <= '0;
    end else if (lo) begin
      en        <= en_lo;
      half      <= half_lo;
      count     <= '0;
      shed_wait <= '0;
    end else if (hi) begin
      en        <= en_hi;
      half      <= half_hi;
      count     <= '0;
      shed_wait <= shed_hi;
    end else if (mid) begin
      en        <= en_mid;
      half      <= half_mid;
      count     <= count_mid;
      shed_wait <= '0;
    end else begin
      count     <= '0;
      shed_wait <= '0;
    end
  end

endmodule
