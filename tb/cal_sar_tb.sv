// cal_sar against an exponential DAC and a noisy current comparator
`timescale 1ns/1ps
module cal_sar_tb;

    localparam real PERIOD = 1000.0;
    localparam real CODES_PER_EFOLD = 20.0;
    localparam real CENTRE_CURRENT = 1.5e-6;
    localparam real NOISE_FRACTION = 0.01;
    localparam int RELEASE_EDGE = 2;
    localparam int CAL_FALL_EDGE = RELEASE_EDGE + 40;
    localparam int FIRST_DECISION_EDGE = RELEASE_EDGE + 4;
    localparam int HOLD_CYCLES = 64;
    localparam int STOPPED_MOVES = 8;
    localparam int RANDOM_TARGETS = 200;
    localparam int PRINTED_FAILURES = 100;

    // reset causes
    localparam int EN_LOW = 0;
    localparam int READY_LOW = 1;
    localparam int BOTH_LOW = 2;

    // fast settle plans
    localparam int SETTLE_LOW = 0;
    localparam int SETTLE_MOVING = 1;
    localparam int SETTLE_CLOCK_STOPPED = 2;
    localparam int SETTLE_HIGH = 3;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic en = 1'b0;
    logic ready = 1'b0;
    logic cmp = 1'b0;
    logic settle = 1'b0;
    logic [1:0] gain_in = 2'b11;
    logic [7:0] code;
    logic cal, short, done;
    logic [1:0] gain;

    cal_sar dut (.clk(clk), .en(en), .ready(ready), .cmp(cmp), .settle(settle), .gain_in(gain_in),
                 .code(code), .cal(cal), .short(short), .done(done), .gain(gain));

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    integer stimulus_seed = 11;
    integer noise_seed = 23;
    integer settle_seed = 31;
    integer gain_seed = 47;
    int failures = 0;

    function automatic real stimulus_draw();
        stimulus_draw = ($random(stimulus_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real noise_draw();
        noise_draw = ($random(noise_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real settle_draw();
        settle_draw = ($random(settle_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real gain_draw();
        gain_draw = ($random(gain_seed) & 32'h7fff_ffff) / 2147483648.0;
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

    // cal model
    // The search updates it at each edge before the flops move, and a reset sets it before en or
    // ready falls, so the short monitor below always compares against the present expectation.
    logic cal_model = 1'b1;

    // output monitors
    logic quiet = 1'b0;
    logic holding = 1'b0;

    always @(code or cal or short or done)
        if (quiet)
            fail($sformatf("outputs moved in reset: code %0d cal %b short %b done %b", code, cal, short, done));

    always @(code or cal or done)
        if (holding)
            fail($sformatf("outputs moved during hold: code %0d cal %b done %b", code, cal, done));

    always @(short)
        if (short !== (cal_model | settle))
            fail($sformatf("short %b with settle %b, model cal %b", short, settle, cal_model));

    task automatic check_short(input string where);
        if (short !== (cal_model | settle))
            fail($sformatf("%s: short %b with settle %b, model cal %b", where, short, settle, cal_model));
    endtask

    task automatic check_reset_values(input string where);
        if (code !== 8'd128 || cal !== 1'b1 || short !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: code %0d cal %b short %b done %b, reset values expected",
                           where, code, cal, short, done));
        check_gain(where);
    endtask

    // gain model
    // gain must show gain_in while short is high and keep the value it had when short fell. A move of
    // gain_in in the very step in which short falls may be taken or not, so either value is accepted
    // then and the model keeps the one held.
    logic model_short;
    logic [1:0] gain_model = 2'b11;
    logic [1:0] gain_in_before = 2'b11;
    realtime gain_in_moved = -1.0;
    realtime short_fell = -2.0;

    assign model_short = cal_model | settle;

    always @(gain_in or model_short)
        if (model_short)
            gain_model = gain_in;

    always @(negedge model_short)
        short_fell = $realtime;

    always @(gain)
        if (!model_short && gain_in_moved != $realtime)
            fail($sformatf("gain moved to %b with short low", gain));

    task automatic check_gain(input string where);
        if (!model_short && gain_in_moved == short_fell && (gain === gain_in_before || gain === gain_in))
            gain_model = gain;
        if (gain !== gain_model)
            fail($sformatf("%s: gain %b with gain_in %b, model %b", where, gain, gain_in, gain_model));
    endtask

    // gain_in moves
    // gain_in moves at random times on and off the clock, through resets, searches and holds, and
    // gain is checked a nanosecond after every move. The moves are counted by the state they met.
    int moves_in_search = 0;
    int moves_in_settle = 0;
    int moves_in_settle_stopped = 0;
    int moves_held = 0;
    int moves_held_stopped = 0;

    task automatic move_gain(input string where);
        int change;
        change = 1 + $unsigned($random(gain_seed)) % 3;
        gain_in_before = gain_in;
        gain_in_moved = $realtime;
        gain_in = gain_in ^ change[1:0];
        if (cal_model)
            moves_in_search++;
        else if (settle && clock_running)
            moves_in_settle++;
        else if (settle)
            moves_in_settle_stopped++;
        else if (clock_running)
            moves_held++;
        else
            moves_held_stopped++;
        #1 check_gain(where);
    endtask

    always begin
        #(150.0 + 1700.0 * gain_draw());
        move_gain("gain_in moved");
    end

    // fast settle
    // While moving, settle changes at random times on and off the clock, during reset, searches
    // and holds alike, and short is checked a nanosecond after every change.
    logic settle_moving = 1'b0;

    always begin
        #(150.0 + 1700.0 * settle_draw());
        if (settle_moving) begin
            settle = ~settle;
            #1 check_short("settle moved");
            check_gain("settle moved");
        end
    end

    task automatic plan_settle(input int plan);
        settle_moving = plan == SETTLE_MOVING || plan == SETTLE_CLOCK_STOPPED;
        if (plan == SETTLE_LOW)
            settle = 1'b0;
        if (plan == SETTLE_HIGH)
            settle = 1'b1;
        #1 check_short("settle planned");
        check_gain("settle planned");
    endtask

    // reset
    // The cause drops en, ready or both. With both, en rises again while ready is still low and
    // must start no search. A short low pulse falls and rises between two edges, so only the
    // asynchronous reset acts. The next search raises whichever is low.
    task automatic idle(input int low_cycles, input int cause);
        @(posedge clk);
        #(100.0 + 300.0 * stimulus_draw());
        scrambled = 1'b1;
        cal_model = 1'b1;
        if (cause != READY_LOW)
            en = 1'b0;
        if (cause != EN_LOW)
            ready = 1'b0;
        #1;
        check_reset_values("after reset");
        quiet = 1'b1;
        if (low_cycles == 0) begin
            #(100.0 + 200.0 * stimulus_draw());
        end else begin
            repeat (low_cycles) begin
                @(posedge clk);
                #1;
                check_reset_values("in reset");
                @(negedge clk);
                check_reset_values("in reset");
            end
            @(posedge clk);
            #(100.0 + 700.0 * stimulus_draw());
        end

        // en high with ready low
        if (cause == BOTH_LOW) begin
            en = 1'b1;
            #1;
            check_reset_values("en rose, ready low");
            if (low_cycles > 0) begin
                repeat (FIRST_DECISION_EDGE + low_cycles) begin
                    @(posedge clk);
                    #1;
                    check_reset_values("en high, ready low");
                end
                #(100.0 + 600.0 * stimulus_draw());
            end
        end
        quiet = 1'b0;
    endtask

    // one search
    // The model decides each bit from cmp as sampled two edges before the decision edge, which is
    // what the two-flop synchroniser passes on. abort_edge above zero leaves the search at that edge,
    // and the next reset falls one edge later, so abort_edge is at most CAL_FALL_EDGE - 2 to keep
    // cal high. With stop_clock the clock stops for part of the hold while settle and gain_in move.
    task automatic search(input real target, input int index, input int abort_edge, input logic stop_clock);
        logic [7:0] expected;
        logic sampled [0:63];
        int search_cycle, bit_index;

        reference = target;
        scrambled = 1'b0;
        expected = 8'd128;
        en = 1'b1;
        ready = 1'b1;

        for (int edge_count = 1; edge_count <= CAL_FALL_EDGE; edge_count++) begin
            @(posedge clk);
            cal_model = edge_count < CAL_FALL_EDGE;
            sampled[edge_count] = cmp;
            search_cycle = edge_count - RELEASE_EDGE - 1;
            if (search_cycle >= 0 && search_cycle < 32 && search_cycle % 4 == 3) begin
                bit_index = 7 - search_cycle / 4;
                expected[bit_index] = ~sampled[edge_count - 2];
                if (bit_index > 0)
                    expected[bit_index - 1] = 1'b1;
            end
            #1;

            if (code !== expected)
                fail($sformatf("search %0d reference %.4e A: code %0d at edge %0d, model %0d",
                               index, target, code, edge_count, expected));
            if (cal !== cal_model || done !== !cal_model)
                fail($sformatf("search %0d: cal %b done %b at edge %0d, model cal %b",
                               index, cal, done, edge_count, cal_model));
            check_short($sformatf("search %0d edge %0d", index, edge_count));
            check_gain($sformatf("search %0d edge %0d", index, edge_count));

            // gain_in moves right after cal falls
            if (edge_count == CAL_FALL_EDGE)
                move_gain($sformatf("search %0d, cal fell", index));

            if (edge_count == abort_edge)
                return;
        end

        if (code > best_code(target) + 1 || code + 1 < best_code(target))
            fail($sformatf("search %0d reference %.4e A: code %0d, best code %0d",
                           index, target, code, best_code(target)));

        // hold with the clock stopped
        holding = 1'b1;
        if (stop_clock) begin
            #(100.0 + 800.0 * stimulus_draw());
            clock_running = 1'b0;
            repeat (STOPPED_MOVES) begin
                #(200.0 + 2000.0 * stimulus_draw());
                settle = ~settle;
                #1 check_short($sformatf("search %0d, clock stopped", index));
                check_gain($sformatf("search %0d, clock stopped", index));
                #(100.0 + 500.0 * gain_draw());
                move_gain($sformatf("search %0d, clock stopped", index));
            end
            clock_running = 1'b1;
        end

        // hold with the reference moving
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            reference = replica_current(-10.0 + 276.0 * stimulus_draw());
        end
        holding = 1'b0;
        if (code !== expected || cal !== 1'b0 || done !== 1'b1 || short !== settle)
            fail($sformatf("search %0d: code %0d cal %b short %b done %b after hold, code %0d expected",
                           index, code, cal, short, done, expected));
        check_gain($sformatf("search %0d after hold", index));
    endtask

    // targets
    // Every code and every midpoint between codes, both ends of the range and beyond, and random
    // values. Every fifth search is first cut short by a reset, and every seventh starts after a
    // short pulse. The reset causes and the settle plans take turns.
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
        idle(4, BOTH_LOW);
        for (int index = 0; index < targets.size(); index++) begin
            plan_settle(index % 4);
            if (index % 5 == 4) begin
                search(targets[index], index, 3 + $unsigned($random(stimulus_seed)) % (CAL_FALL_EDGE - 4), 1'b0);
                idle(2, (index / 5) % 3);
            end
            search(targets[index], index, 0, index % 4 == SETTLE_CLOCK_STOPPED);
            idle(index % 7 == 6 ? 0 : 1 + $unsigned($random(stimulus_seed)) % 8, index % 3);
        end

        $display("searches checked %0d", targets.size());

        // every kind of gain move met
        $display("gain moves %0d in reset or search, %0d in fast settle, %0d in fast settle with the clock stopped",
                 moves_in_search, moves_in_settle, moves_in_settle_stopped);
        $display("gain moves %0d held, %0d held with the clock stopped", moves_held, moves_held_stopped);
        if (moves_in_search == 0 || moves_in_settle == 0 || moves_in_settle_stopped == 0
                || moves_held == 0 || moves_held_stopped == 0)
            fail("a kind of gain move was never met");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
