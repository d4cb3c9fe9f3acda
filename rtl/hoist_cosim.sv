// d_cosim wrapper of the conversion logic: one input vector and one output vector.
`timescale 1ns / 1ps
module hoist_cosim (
    input  logic [3:0]  in,        // {cmp, req, rst_n, clk}
    output logic [25:0] out        // {error, overflow, busy, valid, count[19:0], en, pre_n}
);

    logic [19:0] count;
    logic        pre_n;
    logic        en;
    logic        valid;
    logic        busy;
    logic        overflow;
    logic        error;

    hoist_logic logic_core (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .req      (in[2]),
        .cmp      (in[3]),
        .pre_n    (pre_n),
        .en       (en),
        .count    (count),
        .valid    (valid),
        .busy     (busy),
        .overflow (overflow),
        .error    (error)
    );

    // The count reaches the bench once valid is set, because every bridged bit
    // toggle while counting would be an analog breakpoint.
    assign out = {error, overflow, busy, valid, valid ? count : 20'd0, en, pre_n};

endmodule
