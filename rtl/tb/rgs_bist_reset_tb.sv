`timescale 1ns / 1ps

module rgs_bist_reset_lane #(
  parameter string NAME          = "",
  parameter bit    TM_AT_POWERUP = 1'b0
) (
  input  logic   clk,
  input  integer log_file,
  output logic   finished
);

  logic        tm = TM_AT_POWERUP;
  logic [15:0] q;
  logic [3:0]  ta;
  logic        td, twe, bist_done, bist_pass;
  integer      checks = 0;

  rgs_bist dut (.*);

  // word-wide memory behind the macro's mode latch; q stays unknown until a written word is read
  logic macro_tm;
  logic word [16];

  always_latch
    if (!clk)
      macro_tm = tm;

  always @(posedge clk)
    if (macro_tm === 1'b1) begin
      if (twe)
        word[ta] <= td;
      else
        q <= #2 {16{word[ta]}};
    end

  task automatic sample(input string phase);
    $fdisplay(log_file, "check %s %s %0.3f tm=%b ta=%b td=%b twe=%b done=%b pass=%b", NAME, phase, $realtime, tm,
              ta, td, twe, bist_done, bist_pass);
    checks++;
  endtask

  task automatic sample_every_ns(input string phase, input integer count);
    repeat (count) begin
      sample(phase);
      #1;
    end
  endtask

  initial begin
    finished = 1'b0;
    #0.1;
    $fdisplay(log_file, "start %s tm=%b", NAME, TM_AT_POWERUP);

    // power-up rule
    if (TM_AT_POWERUP) begin
      repeat (3) @(posedge clk);
      #2.7 tm = 1'b0;
    end
    repeat (2) @(posedge clk);
    #0.25;
    sample_every_ns("reset", 30);

    // entry, TM 1.0 ns ahead of a rise, then the whole run
    @(posedge clk);
    #9 tm = 1'b1;
    #0.25;
    sample_every_ns("entry", 1700);

    // exit, flags drop at the rise that takes TM low
    @(posedge clk);
    #9 tm = 1'b0;
    @(posedge clk);
    #0.25;
    sample_every_ns("exit", 30);

    $fdisplay(log_file, "end %s checks=%0d", NAME, checks);
    finished = 1'b1;
  end

endmodule

module rgs_bist_reset_tb;

  logic   clk = 1'b0;
  integer log_file;
  logic   high_finished, low_finished;

  always #5 clk = ~clk;

  rgs_bist_reset_lane #(.NAME("tm_high"), .TM_AT_POWERUP(1'b1)) high_lane (
    .clk     (clk),
    .log_file(log_file),
    .finished(high_finished)
  );

  rgs_bist_reset_lane #(.NAME("tm_low"), .TM_AT_POWERUP(1'b0)) low_lane (
    .clk     (clk),
    .log_file(log_file),
    .finished(low_finished)
  );

  initial begin
    log_file = $fopen("bist_reset.log", "w");
    if (log_file == 0)
      $fatal(1, "cannot open bist_reset.log");
    wait (high_finished === 1'b1 && low_finished === 1'b1);
    $fdisplay(log_file, "finished");
    $fclose(log_file);
    $finish;
  end

endmodule
