// Unknown outputs of cal_sar with en low and cmp unknown
`timescale 1ns/1ps
module cal_sar_reset_tb;

    localparam real PERIOD = 1000.0;

    // en low from time zero, no edge on any input
    logic untouched_clk = 1'b0;
    logic untouched_en = 1'b0;
    logic untouched_cmp = 1'bx;
    logic [7:0] untouched_code;
    logic untouched_cal, untouched_done;

    cal_sar untouched (.clk(untouched_clk), .en(untouched_en), .cmp(untouched_cmp),
                         .code(untouched_code), .cal(untouched_cal), .done(untouched_done));

    // en driven through power-up, searches and resets
    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic en = 1'bx;
    logic cmp = 1'bx;
    logic [7:0] code;
    logic cal, done;

    cal_sar dut (.clk(clk), .en(en), .cmp(cmp), .code(code), .cal(cal), .done(done));

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    int unknowns = 0;
    int checks = 0;

    function automatic int unknown_bits(input logic [9:0] outputs);
        unknown_bits = 0;
        for (int index = 0; index < 10; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown_bits++;
    endfunction

    // A defined but wrong reset value counts as one unknown, so that it fails the row too.
    task automatic check(input string where, input logic [7:0] code_value, input logic cal_value,
                         input logic done_value);
        int count;
        count = unknown_bits({done_value, cal_value, code_value});
        checks++;
        if (count != 0) begin
            unknowns += count;
            $display("UNKNOWN %t %s: code %b cal %b done %b", $realtime, where, code_value, cal_value, done_value);
        end else if (code_value !== 8'd128 || cal_value !== 1'b1 || done_value !== 1'b0) begin
            unknowns++;
            $display("WRONG %t %s: code %b cal %b done %b", $realtime, where, code_value, cal_value, done_value);
        end
    endtask

    task automatic check_both(input string where);
        check(where, code, cal, done);
        check({where, ", untouched instance"}, untouched_code, untouched_cal, untouched_done);
    endtask

    task automatic cycles_low(input string where, input int count);
        repeat (count) begin
            @(posedge clk);
            #1 check_both(where);
            @(negedge clk);
            check_both(where);
        end
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // power-up with no clock
        #1 check("power-up, untouched instance", untouched_code, untouched_cal, untouched_done);
        #9 en = 1'b0;
        #1 check_both("en low, no clock");
        #5000 check_both("en low, no clock");

        // clock running, en low
        clock_running = 1'b1;
        cycles_low("en low, clock running", 20);

        // en falls during a search, clock running
        #300 en = 1'b1;
        repeat (20) @(posedge clk);
        #300 en = 1'b0;
        #1 check_both("en fell during search");
        cycles_low("en low after search", 10);

        // en falls after a search, clock stopped
        #300 en = 1'b1;
        repeat (60) @(posedge clk);
        #300 clock_running = 1'b0;
        #2000 en = 1'b0;
        #1 check_both("en fell, clock stopped");
        #5000 check_both("en low, clock stopped");

        // clock unknown while en low
        clk = 1'bx;
        #500 check_both("en low, clock unknown");
        clk = 1'b1;
        #500 check_both("en low, clock unknown");
        clk = 1'bx;
        #500 check_both("en low, clock unknown");
        clk = 1'b0;
        #500 check_both("en low, clock unknown");

        // en unknown glitch ending low
        en = 1'bx;
        #200 en = 1'b0;
        #1 check_both("en back low from unknown");
        clock_running = 1'b1;
        cycles_low("en low from unknown, clock running", 5);

        $display("reset checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
