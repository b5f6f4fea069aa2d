// d_cosim wrapper: one input vector and one output vector, because vlnggen reorders ports
`timescale 1ns/1ps
module cal_sar_cosim (
    input  wire [2:0] inputs,
    output wire [9:0] outputs
);

    // inputs: clk, en, cmp (bit 0 is clk)
    // outputs: code[7:0], cal, done (bit 0 is code[0])
    cal_sar core (
        .clk(inputs[0]),
        .en(inputs[1]),
        .cmp(inputs[2]),
        .code(outputs[7:0]),
        .cal(outputs[8]),
        .done(outputs[9])
    );

endmodule
