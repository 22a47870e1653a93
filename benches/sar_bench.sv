// Self-checking bench of the SAR against a replica whose ramp follows the code.
`timescale 1ns / 1ps

module sar_bench;

    localparam int THRESHOLD_UV      = 200000;  // Vth at the comparator
    localparam int INTEGRATE_PERIODS = 8;
    localparam int SYNC_EDGES        = 2;       // en synchroniser depth
    localparam int WAIT_PERIODS      = 28;
    localparam int RESET_PERIODS     = 2;
    localparam int SLOT_PERIODS      = 11;      // 2 reset, 8 integrate, 1 strobe
    localparam int CHOP_START        = 6;       // first chopped period of a slot
    localparam int BITS              = 6;
    localparam int IDLE_EDGES        = 20;      // checked after done
    localparam int SLOPE_FIRST       = 300;
    localparam int SLOPE_LAST        = 30000;
    localparam int MESSAGE_LIMIT     = 40;

    // The first edge that sees the synchronised en starts the wait.
    localparam int FIRST_EDGE  = SYNC_EDGES + 1;
    localparam int HELD_DONE   = FIRST_EDGE + WAIT_PERIODS;
    localparam int SEARCH_DONE = HELD_DONE + BITS * SLOT_PERIODS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       retain = 1'b0;
    logic       cmp = 1'b0;
    logic       done, half, strobe, rst_int, chop;
    logic [5:0] code;

    sar dut (.*);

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
    function automatic logic [5:0] reference_code(int slope);
        for (int candidate = 63; candidate > 0; candidate--)
            if (longint'(slope) * INTEGRATE_PERIODS * candidate <= THRESHOLD_UV)
                return candidate[5:0];
        return 6'd0;
    endfunction

    // CHECKS
    int failures = 0;
    int checks = 0;
    int messages = 0;
    int wakes = 0;
    bit code_found [64];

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

    // WAKE
    // Runs edges 1 to last_edge after en (or rst_n) has risen in the low phase.
    // search: a full search is expected, ending on final_code; otherwise the
    // held code final_code is expected from the first edge with no strobe.
    task automatic check_wake(string name, bit search, logic [5:0] final_code, int last_edge);
        int    slot, position, bit_index;
        logic [5:0] trial;
        string where;

        wakes++;
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            clock_period();
            where = $sformatf("%s, edge %0d", name, edge_number);

            if (edge_number < FIRST_EDGE)
                expect_outputs(where, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
            else if (!search)
                expect_outputs(where, edge_number >= HELD_DONE, 1'b0, 1'b1, 1'b0, 1'b1, final_code);
            else if (edge_number < HELD_DONE)
                expect_outputs(where, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 6'b100000);
            else if (edge_number < SEARCH_DONE) begin
                slot      = (edge_number - HELD_DONE) / SLOT_PERIODS;
                position  = (edge_number - HELD_DONE) % SLOT_PERIODS;
                bit_index = BITS - 1 - slot;
                trial     = (final_code >> (bit_index + 1)) << (bit_index + 1);
                trial[bit_index] = 1'b1;
                expect_outputs(where, 1'b0, position == SLOT_PERIODS - 1, position < RESET_PERIODS,
                               position >= CHOP_START, 1'b1, trial);
            end else
                expect_outputs(where, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, final_code);

            finish_period();
        end
    endtask

    task automatic full_wake(string name, bit search, logic [5:0] final_code);
        check_wake(name, search, final_code, (search ? SEARCH_DONE : HELD_DONE) + IDLE_EDGES);
        if (search)
            code_found[final_code] = 1'b1;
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

    task automatic search_then_retain(int slope);
        logic [5:0] answer;

        answer = reference_code(slope);
        sleep(3);
        slope_uv = slope;
        enable(1'b0);
        full_wake($sformatf("search at slope %0d uV", slope), 1'b1, answer);

        // A search at this slope would find another code
        sleep(3);
        slope_uv = slope / 2 + 1;
        enable(1'b1);
        full_wake($sformatf("retained wake after slope %0d uV", slope), 1'b0, answer);
    endtask

    // SCENARIOS
    int boundary_slopes [18] = '{25000, 12500, 6250, 5000, 3125, 2500, 1250, 1000, 625, 500,
                                 25001, 12501, 3126, 501, 1, 396, 397, 40000};
    int slopes_run = 0;
    int slope, step, first_slope, second_slope;
    logic [5:0] held;

    initial begin
        // POWER-UP
        asleep_periods(4, "power-up reset");
        rst_n = 1'b1;
        asleep_periods(4, "asleep after reset");

        // RETAIN WITH NO HELD CODE
        slope_uv = 1000;
        enable(1'b1);
        full_wake("retain with no held code", 1'b1, reference_code(slope_uv));

        // SLOPE SWEEP
        slope = SLOPE_FIRST;
        while (slope <= SLOPE_LAST) begin
            search_then_retain(slope);
            slopes_run++;
            step = slope / 100;
            slope += step > 0 ? step : 1;
        end

        // BOUNDARIES
        // The ramp at the answer equals Vth exactly at the first ten slopes.
        foreach (boundary_slopes[index]) begin
            search_then_retain(boundary_slopes[index]);
            slopes_run++;
        end
        held = reference_code(boundary_slopes[17]);

        // STOPPED-CLOCK SLEEP
        en = 1'b0;
        #1 expect_outputs("en low, clock stopped", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        #20000 expect_outputs("asleep, clock stopped", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        retain = 1'b1;
        en = 1'b1;
        #20000 expect_outputs("en high, clock stopped", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        full_wake("retained wake after a stopped clock", 1'b0, held);

        // SHORT EN PULSE
        en = 1'b0;
        #1 expect_outputs("during a 300 ns en pulse", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        #299 en = 1'b1;
        full_wake("retained wake after a 300 ns en pulse", 1'b0, held);

        slope_uv = 2000;
        retain = 1'b0;
        en = 1'b0;
        #300 en = 1'b1;
        full_wake("search after a 300 ns en pulse", 1'b1, reference_code(slope_uv));

        // INTERRUPTED SEARCH
        // The interrupted search aims at another code than the one held. It stops
        // in a chopped period, so en low must clear chop before the next edge.
        first_slope = 1000;
        second_slope = 700;
        if (reference_code(first_slope) == reference_code(second_slope))
            fail("interrupted search: both slopes give one code, the case cannot run");
        search_then_retain(first_slope);
        sleep(3);
        slope_uv = second_slope;
        enable(1'b0);
        check_wake("interrupted search", 1'b1, reference_code(second_slope),
                   HELD_DONE + 3 * SLOT_PERIODS + 7);
        sleep(3);
        enable(1'b1);
        full_wake("retained wake after an interrupted search", 1'b1, reference_code(second_slope));
        sleep(3);
        slope_uv = first_slope;
        enable(1'b1);
        full_wake("retained wake after the repeated search", 1'b0, reference_code(second_slope));

        // RESET
        rst_n = 1'b0;
        #1 expect_outputs("rst_n low with en high", 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd0);
        asleep_periods(3, "rst_n low with en high");
        rst_n = 1'b1;
        full_wake("retained wake after rst_n with en high", 1'b1, reference_code(slope_uv));

        sleep(2);
        rst_n = 1'b0;
        asleep_periods(2, "rst_n low with en low");
        rst_n = 1'b1;
        asleep_periods(2, "asleep after rst_n");
        slope_uv = 4000;
        enable(1'b1);
        full_wake("retained wake after rst_n with en low", 1'b1, reference_code(slope_uv));

        // COVERAGE
        foreach (code_found[value])
            if (!code_found[value])
                fail($sformatf("code %0d was never the answer of a search", value));
        if (slopes_run < 400 || wakes < 2 * slopes_run)
            fail($sformatf("only %0d slopes and %0d wakes ran", slopes_run, wakes));

        $display("sar_bench: %0d checks, %0d slopes, %0d wakes", checks, slopes_run, wakes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
