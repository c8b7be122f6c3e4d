// d_cosim reaches the controller through one vector each way, because vlnggen reorders separate ports
module rgs_bist_cosim (
    input  logic [17:0] in,
    output logic [7:0]  out
);

    logic [3:0] ta;
    logic       td, twe, bist_done, bist_pass;

    rgs_bist controller (
        .clk      (in[17]),
        .tm       (in[16]),
        .q        (in[15:0]),
        .ta       (ta),
        .td       (td),
        .twe      (twe),
        .bist_done(bist_done),
        .bist_pass(bist_pass)
    );

    assign out = {ta, td, twe, bist_done, bist_pass};

endmodule
