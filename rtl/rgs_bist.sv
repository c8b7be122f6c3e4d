module rgs_bist (
  input  logic        clk,
  input  logic        tm,
  input  logic [15:0] q,
  output logic [3:0]  ta,
  output logic        td,
  output logic        twe,
  output logic        bist_done,
  output logic        bist_pass
);

  // elements M0 to M5 are 1 to 6, then 7 once the run has ended; the idle default is all zeros, so a register
  // file that powers up cleared, as Verilator's does, is already in reset
  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] FIRST = 3'd1;
  localparam logic [2:0] LAST  = 3'd6;

  logic clk_n;
  logic tml, tmh, gclk;

  assign clk_n = ~clk;

  // test-mode latches
  always_latch
    if (!clk)
      tml = tm;

  always_latch
    if (clk)
      tmh = tml;

  // clock gate on the inverted clock
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk_n),
    .GATE(tmh),
    .GCLK(gclk)
  );
`else
  logic enable;

  always_latch
    if (!clk_n)
      enable = tmh;

  assign gclk = clk_n & enable;
`endif

  // q gated ahead of the reductions
  logic [15:0] q_gated;
  logic all_high, all_low;

`ifdef SYNTHESIS
  // cells rather than an expression, because synthesis would otherwise move tml past the reductions and leave
  // them toggling with Q in normal operation
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : q_gate
    sky130_fd_sc_hd__and2_1 gate (
      .A(q[bit_index]),
      .B(tml),
      .X(q_gated[bit_index])
    );
  end
`else
  assign q_gated = q & {16{tml}};
`endif

  assign all_high = &q_gated;
  assign all_low  = ~|q_gated;

  // march state
  logic [2:0] element;
  logic [3:0] address;
  logic       second;

  logic running, descending, read_op, expected, one_op;
  logic word_done, element_done;
  logic [2:0] next_element;

  assign running      = element >= FIRST && element <= LAST;
  assign descending   = element == 3'd4 || element == 3'd5;
  assign one_op       = element == FIRST || element == LAST;
  assign read_op      = running && (element == LAST || (element != FIRST && !second));
  assign expected     = element == 3'd3 || element == 3'd5;
  assign word_done    = one_op || second;
  assign element_done = address == (descending ? 4'd0 : 4'd15);
  assign next_element = element + 3'd1;

  assign ta  = address;
  assign twe = running && !read_op;
  assign td  = element == 3'd2 || element == 3'd4;

  // compare pipeline
  logic held_high, held_low, pending, pending_expected, pending_last;
  logic fail, miscompare;

  assign miscompare = pending && (pending_expected ? !held_high : !held_low);

  always_ff @(posedge gclk or negedge tmh)
    if (!tmh) begin
      element <= IDLE;
      address <= '0;
      second  <= 1'b0;
    end else if (element == IDLE) begin
      element <= FIRST;
    end else if (running) begin
      second <= !word_done;
      if (word_done && element_done)
        element <= next_element;
      // M3 starts on the word where M2 ended, and M5 where M4 ended
      if (word_done && !(element_done && (element == 3'd3 || element == 3'd5)))
        address <= descending ? address - 4'd1 : address + 4'd1;
    end

  always_ff @(posedge gclk or negedge tmh)
    if (!tmh) begin
      held_high        <= 1'b0;
      held_low         <= 1'b0;
      pending          <= 1'b0;
      pending_expected <= 1'b0;
      pending_last     <= 1'b0;
    end else begin
      held_high        <= all_high;
      held_low         <= all_low;
      pending          <= read_op;
      pending_expected <= expected;
      pending_last     <= element == LAST && address == 4'd15;
    end

  always_ff @(posedge gclk or negedge tmh)
    if (!tmh) begin
      fail      <= 1'b0;
      bist_done <= 1'b0;
      bist_pass <= 1'b0;
    end else if (!bist_done) begin
      fail <= fail || miscompare;
      // the last read's own compare must count, so pass takes the fail register's next value
      if (pending && pending_last) begin
        bist_done <= 1'b1;
        bist_pass <= !(fail || miscompare);
      end
    end

endmodule
