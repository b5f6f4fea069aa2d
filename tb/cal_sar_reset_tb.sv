// Unknown outputs of cal_sar from power-up, with en or ready low and cmp unknown
`timescale 1ns/1ps
module cal_sar_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int SEARCH_EDGES = 42;

    // en low from time zero, no edge on any input
    logic untouched_clk = 1'b0;
    logic untouched_en = 1'b0;
    logic untouched_ready = 1'bx;
    logic untouched_cmp = 1'bx;
    logic untouched_settle = 1'bx;
    logic [1:0] untouched_gain_in = 2'b01;
    logic [7:0] untouched_code;
    logic untouched_cal, untouched_short, untouched_done;
    logic [1:0] untouched_gain;

    cal_sar untouched (.clk(untouched_clk), .en(untouched_en), .ready(untouched_ready),
                       .cmp(untouched_cmp), .settle(untouched_settle), .gain_in(untouched_gain_in),
                       .code(untouched_code), .cal(untouched_cal), .short(untouched_short),
                       .done(untouched_done), .gain(untouched_gain));

    // en driven through power-up, searches and resets
    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic en = 1'bx;
    logic ready = 1'bx;
    logic cmp = 1'bx;
    logic settle = 1'bx;
    logic [1:0] gain_in = 2'b10;
    logic [7:0] code;
    logic cal, short, done;
    logic [1:0] gain;

    cal_sar dut (.clk(clk), .en(en), .ready(ready), .cmp(cmp), .settle(settle), .gain_in(gain_in),
                 .code(code), .cal(cal), .short(short), .done(done), .gain(gain));

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // en high and ready low from time zero, clock running
    logic waiting_clk = 1'b0;
    logic waiting_en = 1'b1;
    logic waiting_ready = 1'b0;
    logic waiting_cmp = 1'bx;
    logic waiting_settle = 1'b0;
    logic [1:0] waiting_gain_in = 2'b00;
    logic [7:0] waiting_code;
    logic waiting_cal, waiting_short, waiting_done;
    logic [1:0] waiting_gain;

    cal_sar waiting (.clk(waiting_clk), .en(waiting_en), .ready(waiting_ready), .cmp(waiting_cmp),
                     .settle(waiting_settle), .gain_in(waiting_gain_in), .code(waiting_code),
                     .cal(waiting_cal), .short(waiting_short), .done(waiting_done), .gain(waiting_gain));

    always #(PERIOD / 2) waiting_clk = ~waiting_clk;

    int unknowns = 0;
    int checks = 0;

    function automatic int unknown_bits(input logic [12:0] outputs);
        unknown_bits = 0;
        for (int index = 0; index < 13; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown_bits++;
    endfunction

    // A defined but wrong value counts as one unknown, so that it fails the row too.
    task automatic check_value(input string where, input logic [12:0] outputs, input logic [12:0] expected);
        int count;
        count = unknown_bits(outputs);
        checks++;
        if (count != 0) begin
            unknowns += count;
            $display("UNKNOWN %t %s: gain %b short %b done %b cal %b code %b", $realtime, where,
                     outputs[12:11], outputs[10], outputs[9], outputs[8], outputs[7:0]);
        end else if (outputs !== expected) begin
            unknowns++;
            $display("WRONG %t %s: gain %b short %b done %b cal %b code %b", $realtime, where,
                     outputs[12:11], outputs[10], outputs[9], outputs[8], outputs[7:0]);
        end
    endtask

    // reset values, with gain following gain_in
    task automatic check(input string where, input logic [12:0] outputs, input logic [1:0] gain_expected);
        check_value(where, outputs, {gain_expected, 1'b1, 1'b0, 1'b1, 8'd128});
    endtask

    task automatic check_both(input string where);
        check(where, {gain, short, done, cal, code}, gain_in);
        check({where, ", untouched instance"},
              {untouched_gain, untouched_short, untouched_done, untouched_cal, untouched_code}, untouched_gain_in);
    endtask

    task automatic cycles_low(input string where, input int count);
        repeat (count) begin
            @(posedge clk);
            #1 check_both(where);
            @(negedge clk);
            check_both(where);
        end
    endtask

    // ready rising after time zero
    // The search runs on a defined cmp once ready is high, and every output is checked on both
    // edges for unknowns, then for the held code of a comparator that stays low. gain_in keeps its
    // power-up value until after the search, so gain must be held from a latch that saw no edge at
    // its data.
    logic waiting_finished = 1'b0;

    logic [12:0] waiting_outputs;
    assign waiting_outputs = {waiting_gain, waiting_short, waiting_done, waiting_cal, waiting_code};

    task automatic check_waiting(input string where);
        int count;
        count = unknown_bits(waiting_outputs);
        checks++;
        if (count != 0) begin
            unknowns += count;
            $display("UNKNOWN %t %s, waiting instance: gain %b short %b done %b cal %b code %b", $realtime,
                     where, waiting_gain, waiting_short, waiting_done, waiting_cal, waiting_code);
        end
    endtask

    initial begin
        #1 check("power-up, waiting instance", waiting_outputs, waiting_gain_in);
        repeat (10) begin
            @(posedge waiting_clk);
            #1 check("ready low, waiting instance", waiting_outputs, waiting_gain_in);
            @(negedge waiting_clk);
            check("ready low, waiting instance", waiting_outputs, waiting_gain_in);
        end

        #300 waiting_ready = 1'b1;
        waiting_cmp = 1'b0;
        #1 check_waiting("ready rose");
        repeat (SEARCH_EDGES + 2) begin
            @(posedge waiting_clk);
            #1 check_waiting("search after ready rose");
            @(negedge waiting_clk);
            check_waiting("search after ready rose");
        end
        check_value("search after ready rose, waiting instance", waiting_outputs,
                    {2'b00, 1'b0, 1'b1, 1'b0, 8'd255});

        // gain_in moved after the search, taken by settle
        waiting_gain_in = 2'b01;
        #1 check_value("gain_in moved after the search, waiting instance", waiting_outputs,
                       {2'b00, 1'b0, 1'b1, 1'b0, 8'd255});
        waiting_settle = 1'b1;
        #1 check_value("settle after the search, waiting instance", waiting_outputs,
                       {2'b01, 1'b1, 1'b1, 1'b0, 8'd255});
        waiting_finished = 1'b1;
    end

    initial begin
        $timeformat(-6, 3, " us", 0);

        // power-up with no clock
        #1 check("power-up, untouched instance",
                 {untouched_gain, untouched_short, untouched_done, untouched_cal, untouched_code}, untouched_gain_in);
        #9 en = 1'b0;
        ready = 1'b1;
        settle = 1'b0;
        #1 check_both("en low, no clock");
        #5000 check_both("en low, no clock");
        gain_in = 2'b00;
        #1 check_both("gain_in moved, en low, no clock");

        // clock running, en low
        clock_running = 1'b1;
        cycles_low("en low, clock running", 20);

        // settle moving, en low
        settle = 1'b1;
        #1 check_both("settle high, en low");
        cycles_low("settle high, en low", 2);
        #300 settle = 1'b0;
        #1 check_both("settle low, en low");

        // en falls during a search, clock running
        #300 en = 1'b1;
        repeat (20) @(posedge clk);
        #300 en = 1'b0;
        #1 check_both("en fell during search");
        cycles_low("en low after search", 10);

        // ready falls during a search, clock running
        #300 en = 1'b1;
        repeat (20) @(posedge clk);
        #300 ready = 1'b0;
        #1 check_both("ready fell during search");
        cycles_low("ready low after search", 10);
        #300 en = 1'b0;
        ready = 1'b1;
        #1 check_both("en low, ready back high");

        // gain_in moves after a search, clock stopped, and reaches gain when ready falls
        #300 en = 1'b1;
        repeat (60) @(posedge clk);
        #300 clock_running = 1'b0;
        #1000 gain_in = 2'b11;
        #1000 ready = 1'b0;
        #1 check_both("ready fell, clock stopped");
        #2000 en = 1'b0;
        ready = 1'b1;
        #1 check_both("en low, clock stopped");

        // en falls after a search, clock stopped
        clock_running = 1'b1;
        #300 en = 1'b1;
        repeat (60) @(posedge clk);
        #300 clock_running = 1'b0;
        #2000 en = 1'b0;
        #1 check_both("en fell, clock stopped");
        #5000 check_both("en low, clock stopped");

        // clock unknown while en low
        clk = 1'bx;
        #500 check_both("en low, clock unknown");
        gain_in = 2'b01;
        #1 check_both("gain_in moved, en low, clock unknown");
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

        wait (waiting_finished);
        $display("reset checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
