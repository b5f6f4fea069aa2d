// cal_sar against an exponential DAC and a noisy current comparator
`timescale 1ns/1ps
module cal_sar_tb;

    localparam real PERIOD = 1000.0;
    localparam real CODES_PER_EFOLD = 20.0;
    localparam real CENTRE_CURRENT = 1.5e-6;
    localparam real NOISE_FRACTION = 0.01;
    localparam int RELEASE_EDGE = 2;
    localparam int CAL_FALL_EDGE = RELEASE_EDGE + 40;
    localparam int HOLD_CYCLES = 64;
    localparam int RANDOM_TARGETS = 200;
    localparam int PRINTED_FAILURES = 100;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic cmp = 1'b0;
    logic [7:0] code;
    logic cal, done;

    cal_sar dut (.clk(clk), .en(en), .cmp(cmp), .code(code), .cal(cal), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    integer stimulus_seed = 11;
    integer noise_seed = 23;
    int failures = 0;

    function automatic real stimulus_draw();
        stimulus_draw = ($random(stimulus_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real noise_draw();
        noise_draw = ($random(noise_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real replica_current(input real code_value);
        replica_current = CENTRE_CURRENT * $exp((code_value - 128.0) / CODES_PER_EFOLD);
    endfunction

    function automatic int best_code(input real target);
        real error, best_error;
        best_code = 0;
        best_error = 1.0e9;
        for (int candidate = 0; candidate < 256; candidate++) begin
            error = replica_current(candidate) - target;
            if (error < 0.0)
                error = -error;
            if (error < best_error) begin
                best_error = error;
                best_code = candidate;
            end
        end
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL %t: %s", $realtime, message);
    endtask

    // comparator model
    // cmp settles a random time after each edge, from the code then present. Its noise of 1% of the
    // replica current, a fifth of a step, makes it dither when the reference sits on a trial code, so
    // a decision taken at the wrong edge changes the code. While scrambled it also flips at mid-cycle.
    real reference = CENTRE_CURRENT;
    logic scrambled = 1'b1;

    always @(posedge clk) begin
        #(100.0 + 700.0 * noise_draw());
        if (scrambled)
            cmp = $random(noise_seed);
        else
            cmp = replica_current(code) * (1.0 + NOISE_FRACTION * (2.0 * noise_draw() - 1.0)) > reference;
    end

    always @(negedge clk)
        if (scrambled)
            cmp = $random(noise_seed);

    // output monitors
    logic quiet = 1'b0;
    logic holding = 1'b0;

    always @(code or cal or done) begin
        if (quiet)
            fail($sformatf("outputs moved while en low: code %0d cal %b done %b", code, cal, done));
        if (holding)
            fail($sformatf("outputs moved during hold: code %0d cal %b done %b", code, cal, done));
    end

    task automatic check_reset_values(input string where);
        if (code !== 8'd128 || cal !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: code %0d cal %b done %b, reset values expected", where, code, cal, done));
    endtask

    // en low
    // A short low pulse falls and rises between two edges, so only the asynchronous reset acts.
    task automatic idle(input int low_cycles);
        @(posedge clk);
        #(100.0 + 300.0 * stimulus_draw());
        en = 1'b0;
        scrambled = 1'b1;
        #1;
        check_reset_values("after en fell");
        quiet = 1'b1;
        if (low_cycles == 0) begin
            #(100.0 + 200.0 * stimulus_draw());
        end else begin
            repeat (low_cycles) begin
                @(posedge clk);
                #1;
                check_reset_values("en low");
                @(negedge clk);
                check_reset_values("en low");
            end
            @(posedge clk);
            #(100.0 + 700.0 * stimulus_draw());
        end
        quiet = 1'b0;
    endtask

    // one search
    // The model decides each bit from cmp as sampled two edges before the decision edge, which is
    // what the two-flop synchroniser passes on. abort_edge above zero drops en during the search.
    task automatic search(input real target, input int index, input int abort_edge);
        logic [7:0] expected;
        logic sampled [0:63];
        logic order_failed, timing_failed;
        int search_cycle, bit_index, cal_fall;

        reference = target;
        scrambled = 1'b0;
        en = 1'b1;
        expected = 8'd128;
        order_failed = 1'b0;
        timing_failed = 1'b0;
        cal_fall = 0;

        for (int edge_count = 1; edge_count <= CAL_FALL_EDGE; edge_count++) begin
            @(posedge clk);
            sampled[edge_count] = cmp;
            search_cycle = edge_count - RELEASE_EDGE - 1;
            if (search_cycle >= 0 && search_cycle < 32 && search_cycle % 4 == 3) begin
                bit_index = 7 - search_cycle / 4;
                expected[bit_index] = ~sampled[edge_count - 2];
                if (bit_index > 0)
                    expected[bit_index - 1] = 1'b1;
            end
            #1;

            if (code !== expected && !order_failed) begin
                order_failed = 1'b1;
                fail($sformatf("search %0d reference %.4e A: code %0d at edge %0d, model %0d",
                               index, target, code, edge_count, expected));
            end
            if (cal_fall == 0 && cal !== 1'b1)
                cal_fall = edge_count;
            if (done !== (cal_fall != 0) && !timing_failed) begin
                timing_failed = 1'b1;
                fail($sformatf("search %0d: done %b with cal %b at edge %0d", index, done, cal, edge_count));
            end

            if (edge_count == abort_edge)
                return;
        end

        if (cal_fall != CAL_FALL_EDGE)
            fail($sformatf("search %0d: cal fell %0d edges after release, 40 expected",
                           index, cal_fall == 0 ? 0 : cal_fall - RELEASE_EDGE));
        if (code > best_code(target) + 1 || code + 1 < best_code(target))
            fail($sformatf("search %0d reference %.4e A: code %0d, best code %0d",
                           index, target, code, best_code(target)));

        // hold with the reference moving
        holding = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            reference = replica_current(-10.0 + 276.0 * stimulus_draw());
        end
        holding = 1'b0;
        if (code !== expected || cal !== 1'b0 || done !== 1'b1)
            fail($sformatf("search %0d: code %0d cal %b done %b after hold, code %0d expected",
                           index, code, cal, done, expected));
    endtask

    // targets
    // Every code and every midpoint between codes, both ends of the range and beyond, and random
    // values. Every fifth search is first cut short by en, and every seventh starts after a short pulse.
    real targets [$];

    initial begin
        targets.push_back(replica_current(0.0) * 0.5);
        targets.push_back(replica_current(0.0) * 0.99);
        targets.push_back(replica_current(255.0) * 1.01);
        targets.push_back(replica_current(255.0) * 2.0);
        for (int step = 0; step < 256; step++)
            targets.push_back(replica_current(step));
        for (int step = 0; step < 255; step++)
            targets.push_back(replica_current(step + 0.5));
        for (int draw = 0; draw < RANDOM_TARGETS; draw++)
            targets.push_back(replica_current(-4.0 + 263.0 * stimulus_draw()));

        $timeformat(-6, 1, " us", 0);
        repeat (3) @(posedge clk);
        check_reset_values("power-up");
        idle(4);
        for (int index = 0; index < targets.size(); index++) begin
            if (index % 5 == 4) begin
                search(targets[index], index, 3 + $unsigned($random(stimulus_seed)) % (CAL_FALL_EDGE - 3));
                idle(2);
            end
            search(targets[index], index, 0);
            idle(index % 7 == 6 ? 0 : 1 + $unsigned($random(stimulus_seed)) % 8);
        end

        $display("searches checked %0d", targets.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
