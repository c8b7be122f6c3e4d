module rgs_bist (bist_done, bist_pass, clk, td, tm, twe, VSS, VDD, q, ta);
 output bist_done;
 output bist_pass;
 input clk;
 output td;
 input tm;
 output twe;
 inout VSS;
 inout VDD;
 input [15:0] q;
 output [3:0] ta;

 wire \count[2] ;
 wire sink;
 wire done_int;

 // a comment with (.A(bad)) in it
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_1 FILLER_0_1 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__decap_3 FILLER_0_2 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 \clock/inv  (.A(clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(\count[2] ));
 sky130_fd_sc_hd__buf_2 load (.A(\count[2] ));
 sky130_fd_sc_hd__inv_1 flag (.A(tm),
    .Y(done_int));
 sky130_fd_sc_hd__inv_1 pass (.A(done_int),
    .Y(bist_pass));
 sky130_fd_sc_hd__inv_1 data (.A(done_int),
    .Y(td));
 sky130_fd_sc_hd__inv_1 write (.A(done_int),
    .Y(twe));
 sky130_fd_sc_hd__inv_1 sense0 (.A(q[0]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense1 (.A(q[1]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense2 (.A(q[2]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense3 (.A(q[3]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense4 (.A(q[4]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense5 (.A(q[5]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense6 (.A(q[6]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense7 (.A(q[7]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense8 (.A(q[8]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense9 (.A(q[9]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense10 (.A(q[10]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense11 (.A(q[11]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense12 (.A(q[12]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense13 (.A(q[13]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense14 (.A(q[14]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 sense15 (.A(q[15]),
    .Y(sink));
 sky130_fd_sc_hd__inv_1 address0 (.A(sink),
    .Y(ta[0]));
 sky130_fd_sc_hd__inv_1 address1 (.A(sink),
    .Y(ta[1]));
 sky130_fd_sc_hd__inv_1 address2 (.A(sink),
    .Y(ta[2]));
 sky130_fd_sc_hd__inv_1 address3 (.A(sink),
    .Y(ta[3]));
 assign bist_done = done_int;
endmodule
