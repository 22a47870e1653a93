// Reset test of the SAR: no output may be unknown once rst_n has been low.
`timescale 1ns / 1ps

module sar_reset;

    localparam int RUN_EDGES = 130;         // a whole slow search and some idle periods

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       retain = 1'bx;
    logic       range = 1'bx;
    logic       cmp = 1'bx;
    logic       done, half, strobe, rst_int, chop;
    logic [5:0] code;

    sar dut (.*);

    int unknown_outputs = 0;
    int samples = 0;

    task automatic check(string where);
        logic [10:0] outputs;

        outputs = {done, half, strobe, rst_int, chop, code};
        samples++;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown_outputs++;
        if ($isunknown(outputs))
            $display("UNKNOWN at %0t ns, %s: done %b half %b strobe %b rst_int %b chop %b code %b",
                     $time, where, done, half, strobe, rst_int, chop, code);
    endtask

    task automatic run(string where, int edges);
        repeat (edges) begin
            #250 clk = 1'b1;
            #1 check(where);
            #499 clk = 1'b0;
            #250;
        end
    endtask

    // The comparator follows a fixed pattern, known at every edge.
    int edge_count = 0;

    always @(posedge clk) begin
        edge_count++;
        if (rst_n === 1'b1)
            cmp <= edge_count[3] ^ edge_count[5];
    end

    initial begin
        // RESET WITH EN, RETAIN AND RANGE STILL UNKNOWN
        #100 rst_n = 1'b0;
        #1 check("rst_n low, other inputs unknown");
        run("rst_n low, other inputs unknown", 3);

        // RESET WITH EN LOW
        en = 1'b0;
        retain = 1'b0;
        cmp = 1'b0;
        run("rst_n low, en low", 3);
        rst_n = 1'b1;
        run("asleep, range unknown", 3);
        range = 1'b0;
        run("asleep", 3);

        // SEARCH
        en = 1'b1;
        run("search after reset", RUN_EDGES);

        // RETAINED WAKE
        en = 1'b0;
        #1 check("en low");
        run("asleep after the search", 3);
        retain = 1'b1;
        en = 1'b1;
        run("retained wake", RUN_EDGES);

        // FAST RANGE
        // The held code belongs to the slow range, so the retained wake searches.
        en = 1'b0;
        #1 check("en low before the fast range");
        range = 1'b1;
        run("asleep in the fast range", 3);
        en = 1'b1;
        run("retained wake in the fast range, slow code held", RUN_EDGES);

        en = 1'b0;
        #1 check("en low in the fast range");
        run("asleep after the fast search", 3);
        en = 1'b1;
        run("retained wake in the fast range", RUN_EDGES);

        // RANGE CHANGES WHILE ENABLED
        range = 1'b0;
        run("range changed to slow while enabled", RUN_EDGES);
        range = 1'b1;
        run("range changed to fast while enabled", 60);
        range = 1'b0;
        run("range changed to slow within a search", RUN_EDGES);

        // RESET WITH EN HIGH
        rst_n = 1'b0;
        #1 check("rst_n low, en high");
        range = 1'bx;
        run("rst_n low, en high, range unknown", 3);
        range = 1'b1;
        run("rst_n low, en high", 3);
        rst_n = 1'b1;
        run("search after rst_n with en high", RUN_EDGES);

        if (samples < 7 * RUN_EDGES) begin
            $display("only %0d samples were taken", samples);
            unknown_outputs++;
        end
        $display("sar_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
