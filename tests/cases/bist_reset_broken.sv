module rgs_bist_reset_tb;
  logic clk
endmodule
