// Bias calibration search for the LNA. A rising en starts an MSB-first
// successive-approximation search from code 128, four clock cycles a bit, with
// the comparator decision taken through a two-flop synchroniser. Eight settle
// cycles follow, then cal falls at cycle 40 and the code is held until en falls.
// Reset is held while en or the analog macro's ready is low, asserted asynchronously and
// released on the clock, so a search never starts on an unsettled bias. While reset is held the
// outputs show their reset values (code 128, cal high) whatever the flops hold, so they are
// defined from power-up with en at either level. Once the code is held, settle closes the
// signal path's switches through short without a clock. The PGA gain step passes from gain_in to
// gain through a latch that is open only while short is high, so a new step takes effect at the
// next calibration or fast settle, with or without the clock.
`timescale 1ns/1ps
module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    input  logic       settle,
    input  logic [1:0] gain_in,
    output logic [7:0] code,
    output logic       cal,
    // short is a C++ keyword, which Verilator renames in its model
    /* verilator lint_off SYMRSVDWORD */
    output logic       short,
    /* verilator lint_on SYMRSVDWORD */
    output logic       done,
    output logic [1:0] gain
);

    localparam logic [5:0] SEARCH_CYCLES = 6'd32;
    localparam logic [5:0] LAST_CYCLE = 6'd39;

    // reset synchroniser
    logic enabled, reset_meta, run;
    assign enabled = en & ready;
    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled) begin
            reset_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            run <= reset_meta;
        end
    end

    // comparator synchroniser
    logic cmp_meta, cmp_sync;
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // search
    logic [5:0] cycle;
    logic [2:0] bit_index;
    logic       decide;
    assign bit_index = 3'd7 - cycle[4:2];
    assign decide = (cycle < SEARCH_CYCLES) && (cycle[1:0] == 2'd3);

    logic [7:0] code_q;
    logic       cal_q, done_q;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            cycle <= '0;
            code_q <= 8'd128;
            cal_q <= 1'b1;
            done_q <= 1'b0;
        end else if (cal_q) begin
            cycle <= cycle + 6'd1;
            if (decide) begin
                code_q[bit_index] <= ~cmp_sync;
                if (bit_index != 3'd0)
                    code_q[bit_index - 3'd1] <= 1'b1;
            end
            if (cycle == LAST_CYCLE) begin
                cal_q <= 1'b0;
                done_q <= 1'b1;
            end
        end
    end

    // outputs at their reset values while reset is held
    // en and ready gate them as well as run, because a simulator applies the asynchronous reset
    // only on an edge, and with either low from time zero run would stay unknown until a clock.
    logic released;
    assign released = enabled & run;
    assign code = released ? code_q : 8'd128;
    assign cal = released ? cal_q : 1'b1;
    assign done = released & done_q;

    // fast settle
    // done is the complement of cal, so settle alone stands for settle once the code is held, and
    // short cannot glitch low when cal falls with settle already high.
    /* verilator lint_off SYMRSVDWORD */
    assign short = cal | settle;
    /* verilator lint_on SYMRSVDWORD */

    // gain latch
    // While reset is held gain shows gain_in itself, and the latch opens with short only after the
    // release, which is an event the simulator sees. A latch on short alone would stay unknown after
    // a power-up with short high and no edge at its pins. The select moves only as reset is asserted
    // or released, never as short falls, so gain cannot glitch when the gates are released.
    logic [1:0] gain_held;
    always_latch
        if (released & short)
            gain_held = gain_in;

    assign gain = released ? gain_held : gain_in;

endmodule
