// d_cosim wrapper: one input vector and one output vector, because vlnggen reorders ports
`timescale 1ns/1ps
module cal_sar_cosim (
    input  wire [6:0] inputs,
    output wire [12:0] outputs
);

    // inputs: clk, en, cmp, ready, settle, gain_in[0], gain_in[1] (bit 0 is clk)
    // outputs: code[7:0], cal, done, short, gain[0], gain[1] (bit 0 is code[0])
    cal_sar core (
        .clk(inputs[0]),
        .en(inputs[1]),
        .cmp(inputs[2]),
        .ready(inputs[3]),
        .settle(inputs[4]),
        .gain_in(inputs[6:5]),
        .code(outputs[7:0]),
        .cal(outputs[8]),
        .done(outputs[9]),
        .short(outputs[10]),
        .gain(outputs[12:11])
    );

endmodule
