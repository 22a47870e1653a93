// Self-checking bench of the SAR against a replica whose ramp follows the code.
`timescale 1ns / 1ps

module sar_bench;

    localparam int THRESHOLD_UV  = 200000;  // Vth at the comparator
    localparam int SYNC_EDGES    = 2;       // en and range synchroniser depth
    localparam int WAIT_PERIODS  = 28;
    localparam int BITS          = 6;
    localparam int IDLE_EDGES    = 20;      // checked after done
    localparam int SLOPE_FIRST   = 300;
    localparam int SLOPE_LAST    = 30000;
    localparam int MESSAGE_LIMIT = 40;
    localparam bit SLOW          = 1'b0;
    localparam bit FAST          = 1'b1;

    // The first edge that sees the synchronised en starts the wait.
    localparam int FIRST_EDGE = SYNC_EDGES + 1;
    localparam int HELD_DONE  = FIRST_EDGE + WAIT_PERIODS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       retain = 1'b0;
    logic       range = SLOW;
    logic       cmp = 1'b0;
    logic       done, half, strobe, rst_int, chop;
    logic [5:0] code;

    sar dut (.*);

    // SLOT TIMING
    // A slot is reset, integrate, integrate chopped and one compare period.
    function automatic int reset_periods(bit fast);
        return fast ? 4 : 2;
    endfunction

    function automatic int integrate_periods(bit fast);
        return fast ? 2 : 8;
    endfunction

    function automatic int slot_periods(bit fast);
        return reset_periods(fast) + integrate_periods(fast) + 1;
    endfunction

    function automatic int chop_start(bit fast);
        return reset_periods(fast) + integrate_periods(fast) / 2;
    endfunction

    function automatic int search_done(bit fast);
        return HELD_DONE + BITS * slot_periods(fast);
    endfunction

    function automatic string range_name(bit fast);
        return fast ? "fast" : "slow";
    endfunction

    // Gd is four times higher in the fast range, so a slope is given for the slow range.
    function automatic int range_slope(bit fast, int slope);
        return fast ? 4 * slope : slope;
    endfunction

    // REPLICA AND COMPARATOR
    // The ramp gains slope times the code in every period that ends with
    // rst_int low. The comparator samples it 50 ns after the strobe rises and
    // its output is unknown from the start of every reset, so a decision taken
    // at the wrong edge turns the code unknown.
    int     slope_uv = 1000;                // ramp per period and code step
    longint ramp_uv = 0;

    always @(posedge clk)
        ramp_uv <= rst_int ? 0 : ramp_uv + longint'(slope_uv) * code;

    always @(posedge strobe) begin
        #50;
        cmp = ramp_uv > THRESHOLD_UV;
    end

    always @(posedge rst_int)
        cmp = 1'bx;

    // REFERENCE SEARCH
    // Linear scan for the largest code whose ramp stays at or below Vth.
    function automatic logic [5:0] reference_code(int slope, bit fast);
        for (int candidate = 63; candidate > 0; candidate--)
            if (longint'(slope) * integrate_periods(fast) * candidate <= THRESHOLD_UV)
                return candidate[5:0];
        return 6'd0;
    endfunction

    // CHECKS
    int failures = 0;
    int checks = 0;
    int messages = 0;
    int wakes = 0;
    int restarts = 0;
    bit code_found [2][64];

    task automatic fail(string what);
        failures++;
        if (messages < MESSAGE_LIMIT)
            $display("FAIL at %0t ns: %s", $time, what);
        else if (messages == MESSAGE_LIMIT)
            $display("further failures are counted but not printed");
        messages++;
    endtask

    task automatic expect_outputs(string where, logic done_value, logic strobe_value,
                                  logic rst_int_value, logic chop_value, bit check_code,
                                  logic [5:0] code_value);
        checks++;
        if (done !== done_value)
            fail($sformatf("%s: done %b, expected %b", where, done, done_value));
        if (half !== done_value)
            fail($sformatf("%s: half %b, expected %b", where, half, done_value));
        if (strobe !== strobe_value)
            fail($sformatf("%s: strobe %b, expected %b", where, strobe, strobe_value));
        if (rst_int !== rst_int_value)
            fail($sformatf("%s: rst_int %b, expected %b", where, rst_int, rst_int_value));
        if (chop !== chop_value)
            fail($sformatf("%s: chop %b, expected %b", where, chop, chop_value));
        if (check_code && code !== code_value)
            fail($sformatf("%s: code %b, expected %b", where, code, code_value));
    endtask

    // CLOCK
    // One period: rising edge at 250 ns, outputs sampled 1 ns later, falling
    // edge at 750 ns. Tasks return in the low phase, where inputs change.
    task automatic clock_period();
        #250 clk = 1'b1;
        #1;
    endtask

    task automatic finish_period();
        #499 clk = 1'b0;
        #250;
    endtask

    task automatic asleep_periods(int periods, string where);
        repeat (periods) begin
            clock_period();
            expect_outputs(where, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
            finish_period();
        end
    endtask

    // SEQUENCE
    // Runs edges first_edge to last_edge of a sequence in the given range, counted
    // from the first edge after en (or rst_n) rose in the low phase.
    // search: a full search is expected, ending on final_code; otherwise the
    // held code final_code is expected from the first edge with no strobe.
    task automatic check_sequence(string name, bit fast, bit search, logic [5:0] final_code,
                                  int first_edge, int last_edge);
        int    slot, position, bit_index;
        logic [5:0] trial;
        string where;

        for (int edge_number = first_edge; edge_number <= last_edge; edge_number++) begin
            clock_period();
            where = $sformatf("%s, %s range, edge %0d", name, range_name(fast), edge_number);

            if (edge_number < FIRST_EDGE)
                expect_outputs(where, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
            else if (!search)
                expect_outputs(where, edge_number >= HELD_DONE, 1'b0, 1'b1, 1'b0, 1'b1, final_code);
            else if (edge_number < HELD_DONE)
                expect_outputs(where, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 6'b100000);
            else if (edge_number < search_done(fast)) begin
                slot      = (edge_number - HELD_DONE) / slot_periods(fast);
                position  = (edge_number - HELD_DONE) % slot_periods(fast);
                bit_index = BITS - 1 - slot;
                trial     = (final_code >> (bit_index + 1)) << (bit_index + 1);
                trial[bit_index] = 1'b1;
                expect_outputs(where, 1'b0, position == slot_periods(fast) - 1,
                               position < reset_periods(fast), position >= chop_start(fast),
                               1'b1, trial);
            end else
                expect_outputs(where, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, final_code);

            finish_period();
        end
    endtask

    task automatic check_wake(string name, bit search, logic [5:0] final_code, int last_edge);
        wakes++;
        check_sequence(name, range, search, final_code, 1, last_edge);
    endtask

    task automatic full_wake(string name, bit search, logic [5:0] final_code);
        check_wake(name, search, final_code, (search ? search_done(range) : HELD_DONE) + IDLE_EDGES);
        if (search)
            code_found[range][final_code] = 1'b1;
    endtask

    task automatic enable(bit retain_value);
        retain = retain_value;
        en = 1'b1;
    endtask

    task automatic sleep(int periods);
        en = 1'b0;
        #1 expect_outputs("en low, before the next edge", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        asleep_periods(periods, "asleep");
    endtask

    // Three periods asleep, then en high in the given range at that range's slope
    task automatic wake_in(bit wake_range, int slope, bit retain_value);
        sleep(3);
        range = wake_range;
        slope_uv = range_slope(wake_range, slope);
        enable(retain_value);
    endtask

    // The code held after the last wake of search_then_retain
    logic [5:0] held;
    bit         held_range;

    task automatic search_then_retain(int slope, bit first_range);
        logic [5:0] answer, other_answer;
        bit other_range;

        other_range = !first_range;
        sleep(3);
        range = first_range;
        slope_uv = range_slope(first_range, slope);
        answer = reference_code(slope_uv, first_range);
        enable(1'b0);
        full_wake($sformatf("search at slope %0d uV", slope), 1'b1, answer);

        // A search at this slope would find another code
        sleep(3);
        slope_uv = range_slope(first_range, slope / 2 + 1);
        enable(1'b1);
        full_wake($sformatf("retained wake after slope %0d uV", slope), 1'b0, answer);

        // The held code belongs to the other range
        sleep(3);
        range = other_range;
        other_answer = reference_code(slope_uv, other_range);
        enable(1'b1);
        full_wake($sformatf("retained wake in the other range after slope %0d uV", slope),
                  1'b1, other_answer);

        sleep(3);
        slope_uv = range_slope(other_range, slope);
        enable(1'b1);
        full_wake($sformatf("retained wake after slope %0d uV in the other range", slope / 2 + 1),
                  1'b0, other_answer);
        held = other_answer;
        held_range = other_range;
    endtask

    // RANGE CHANGE
    // Runs the present sequence for change_edge edges, changes range and expects
    // the old sequence for the two synchroniser edges, then a restart with a full
    // search in the new range at the given slope, checked up to its edge last_edge.
    task automatic change_range(string name, bit search, logic [5:0] old_code, int change_edge,
                                int slope, int last_edge = 0);
        logic [5:0] answer;
        bit old_range, new_range;

        old_range = range;
        new_range = !range;
        check_wake(name, search, old_code, change_edge);

        range = new_range;
        check_sequence($sformatf("%s, range changing", name), old_range, search, old_code,
                       change_edge + 1, change_edge + SYNC_EDGES);

        restarts++;
        slope_uv = range_slope(new_range, slope);
        answer = reference_code(slope_uv, new_range);
        if (last_edge == 0) begin
            last_edge = search_done(new_range) + IDLE_EDGES;
            code_found[new_range][answer] = 1'b1;
        end
        check_sequence($sformatf("%s, restarted", name), new_range, 1'b1, answer,
                       FIRST_EDGE, last_edge);
    endtask

    // SCENARIOS
    int boundary_slopes [18] = '{25000, 12500, 6250, 5000, 3125, 2500, 1250, 1000, 625, 500,
                                 25001, 12501, 3126, 501, 1, 396, 397, 40000};
    bit range_order [2] = '{SLOW, FAST};
    int held_change_edges [2] = '{FIRST_EDGE + 10, HELD_DONE + 5};  // in the wait, once done
    int slopes_run = 0;
    int slope, step, first_slope, second_slope, change_first, change_last;
    bit start_range;
    logic [5:0] first_code, second_code;

    initial begin
        // POWER-UP
        asleep_periods(4, "power-up reset");
        rst_n = 1'b1;
        asleep_periods(4, "asleep after reset");

        // RETAIN WITH NO HELD CODE
        slope_uv = 1000;
        enable(1'b1);
        full_wake("retain with no held code", 1'b1, reference_code(slope_uv, SLOW));

        // SLOPE SWEEP
        slope = SLOPE_FIRST;
        while (slope <= SLOPE_LAST) begin
            search_then_retain(slope, SLOW);
            search_then_retain(slope, FAST);
            slopes_run++;
            step = slope / 100;
            slope += step > 0 ? step : 1;
        end

        // BOUNDARIES
        // The ramp at the answer equals Vth exactly at the first ten slopes.
        foreach (boundary_slopes[index]) begin
            search_then_retain(boundary_slopes[index], FAST);
            search_then_retain(boundary_slopes[index], SLOW);
            slopes_run++;
        end

        // STOPPED-CLOCK SLEEP
        en = 1'b0;
        #1 expect_outputs("en low, clock stopped", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        #20000 expect_outputs("asleep, clock stopped", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        range = held_range;
        retain = 1'b1;
        en = 1'b1;
        #20000 expect_outputs("en high, clock stopped", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        full_wake("retained wake after a stopped clock", 1'b0, held);

        // SHORT EN PULSE
        en = 1'b0;
        #1 expect_outputs("during a 300 ns en pulse", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        #299 en = 1'b1;
        full_wake("retained wake after a 300 ns en pulse", 1'b0, held);

        range = SLOW;
        slope_uv = 2000;
        retain = 1'b0;
        en = 1'b0;
        #300 en = 1'b1;
        full_wake("search after a 300 ns en pulse", 1'b1, reference_code(slope_uv, SLOW));

        // INTERRUPTED SEARCH
        // The interrupted search aims at another code than the one held. It stops
        // in a chopped period, so en low must clear chop before the next edge.
        first_slope = 1000;
        second_slope = 700;
        search_then_retain(first_slope, FAST);
        if (held_range != SLOW || held == reference_code(second_slope, SLOW))
            fail("interrupted search: no other code is held in the slow range, the case cannot run");
        sleep(3);
        slope_uv = second_slope;
        enable(1'b0);
        check_wake("interrupted search", 1'b1, reference_code(second_slope, SLOW),
                   HELD_DONE + 3 * slot_periods(SLOW) + 7);
        sleep(3);
        enable(1'b1);
        full_wake("retained wake after an interrupted search", 1'b1,
                  reference_code(second_slope, SLOW));
        sleep(3);
        slope_uv = first_slope;
        enable(1'b1);
        full_wake("retained wake after the repeated search", 1'b0,
                  reference_code(second_slope, SLOW));

        // RANGE CHANGE AFTER A SEARCH
        // The slopes give other codes in the two ranges, and the held code then
        // belongs to the new range only.
        first_slope = 1000;
        second_slope = 1500;
        foreach (range_order[index]) begin
            start_range = range_order[index];
            first_code = reference_code(range_slope(start_range, first_slope), start_range);
            second_code = reference_code(range_slope(!start_range, second_slope), !start_range);
            if (first_code == second_code)
                fail("range change: both slopes give one code, the case cannot run");

            wake_in(start_range, first_slope, 1'b0);
            change_range("range change after a search", 1'b1, first_code,
                         search_done(start_range) + 5, second_slope);

            sleep(3);
            slope_uv = range_slope(!start_range, first_slope);
            enable(1'b1);
            full_wake("retained wake after a range change", 1'b0, second_code);

            wake_in(start_range, first_slope, 1'b1);
            full_wake("retained wake in the range before the change", 1'b1, first_code);
        end

        // RANGE CHANGE IN A HELD WAKE
        // The held code is valid in the present range, in the wait and once done.
        foreach (range_order[index]) begin
            start_range = range_order[index];
            first_code = reference_code(range_slope(start_range, first_slope), start_range);
            foreach (held_change_edges[edge_index]) begin
                wake_in(start_range, first_slope, 1'b0);
                full_wake("search before a held wake", 1'b1, first_code);

                sleep(3);
                slope_uv = range_slope(start_range, second_slope);
                enable(1'b1);
                change_range($sformatf("range change at edge %0d of a held wake",
                                       held_change_edges[edge_index]),
                             1'b0, first_code, held_change_edges[edge_index], second_slope);
            end
        end

        // RANGE CHANGE IN A SEARCH
        // The restart edge takes every position of the third slot and the decision
        // edge after it, and then a place in the wait.
        foreach (range_order[index]) begin
            start_range = range_order[index];
            first_code = reference_code(range_slope(start_range, first_slope), start_range);
            change_first = HELD_DONE + 2 * slot_periods(start_range) - SYNC_EDGES - 1;
            change_last = change_first + slot_periods(start_range);
            for (int change_edge = change_first; change_edge <= change_last; change_edge++) begin
                wake_in(start_range, first_slope, 1'b0);
                change_range($sformatf("range change at edge %0d of a search", change_edge),
                             1'b1, first_code, change_edge, second_slope);
            end

            wake_in(start_range, first_slope, 1'b0);
            change_range("range change in the wait of a search", 1'b1, first_code,
                         FIRST_EDGE + 10, second_slope);
        end

        // RESTART AT THE LAST DECISION
        // The restart takes the place of the search's last decision, so the search
        // is interrupted and not held. One edge later the search has finished and
        // its code is held in its own range. Each case sleeps in the new wait.
        foreach (range_order[index]) begin
            start_range = range_order[index];
            first_code = reference_code(range_slope(start_range, first_slope), start_range);

            wake_in(start_range, first_slope, 1'b0);
            change_range("restart at the last decision", 1'b1, first_code,
                         search_done(start_range) - SYNC_EDGES - 1, second_slope, HELD_DONE - 5);
            wake_in(start_range, first_slope, 1'b1);
            full_wake("retained wake after a restart at the last decision", 1'b1, first_code);

            sleep(3);
            enable(1'b0);
            change_range("restart one edge after done", 1'b1, first_code,
                         search_done(start_range) - SYNC_EDGES, second_slope, HELD_DONE - 5);
            wake_in(start_range, second_slope, 1'b1);
            full_wake("retained wake after a restart one edge after done", 1'b0, first_code);
        end

        // RESET
        slope_uv = first_slope;
        range = SLOW;
        rst_n = 1'b0;
        #1 expect_outputs("rst_n low with en high", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        asleep_periods(3, "rst_n low with en high");
        rst_n = 1'b1;
        full_wake("retained wake after rst_n with en high", 1'b1, reference_code(slope_uv, SLOW));

        sleep(2);
        rst_n = 1'b0;
        asleep_periods(2, "rst_n low with en low");
        rst_n = 1'b1;
        asleep_periods(2, "asleep after rst_n");
        range = FAST;
        slope_uv = range_slope(FAST, 4000);
        enable(1'b1);
        full_wake("retained wake after rst_n with en low", 1'b1, reference_code(slope_uv, FAST));

        // COVERAGE
        foreach (code_found[range_index, value])
            if (!code_found[range_index][value])
                fail($sformatf("code %0d was never the answer of a search in the %s range",
                               value, range_name(range_index)));
        if (slopes_run < 400 || wakes < 8 * slopes_run || restarts < 30)
            fail($sformatf("only %0d slopes, %0d wakes and %0d restarts ran",
                           slopes_run, wakes, restarts));

        $display("sar_bench: %0d checks, %0d slopes, %0d wakes, %0d range restarts",
                 checks, slopes_run, wakes, restarts);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
