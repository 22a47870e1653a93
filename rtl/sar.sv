// Successive-approximation trim of the filter cutoff, run at every enable.
module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       retain,
    input  logic       range,           // high for the 80 kHz range
    input  logic       cmp,
    output logic       done,
    output logic       half,
    output logic       strobe,
    output logic       rst_int,
    output logic       chop,
    output logic [5:0] code
);

    localparam int WAIT_PERIODS = 28;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    // SLOT TIMING
    // A slot is reset, integrate, integrate chopped and one compare period.
    localparam int SLOW_RESET_PERIODS     = 2;
    localparam int SLOW_INTEGRATE_PERIODS = 8;
    localparam int FAST_RESET_PERIODS     = 4;
    localparam int FAST_INTEGRATE_PERIODS = 2;

    localparam logic [4:0] SLOW_RESET_END  = 5'(SLOW_RESET_PERIODS);
    localparam logic [4:0] SLOW_CHOP_START = 5'(SLOW_RESET_PERIODS + SLOW_INTEGRATE_PERIODS / 2);
    localparam logic [4:0] SLOW_SLOT_LAST  = 5'(SLOW_RESET_PERIODS + SLOW_INTEGRATE_PERIODS);
    localparam logic [4:0] FAST_RESET_END  = 5'(FAST_RESET_PERIODS);
    localparam logic [4:0] FAST_CHOP_START = 5'(FAST_RESET_PERIODS + FAST_INTEGRATE_PERIODS / 2);
    localparam logic [4:0] FAST_SLOT_LAST  = 5'(FAST_RESET_PERIODS + FAST_INTEGRATE_PERIODS);

    typedef enum logic [2:0] {
        ASLEEP,
        WAIT_SEARCH,
        WAIT_HELD,
        SEARCH,
        FINISHED
    } phase_t;

    // en low or rst_n low clears the sequencer, but not the held code.
    // Its release needs no recovery timing. At the first edge after it, en_meta
    // and range_meta sample their pins as synchroniser stages do, and every other
    // register loads its reset value again.
    logic awake_n;
    assign awake_n = rst_n & en;

    // EN AND RANGE SYNCHRONISERS
    // range_active is the range of the running sequence, one edge behind
    // range_synced, so the edge at which they differ restarts the sequence.
    logic en_meta, en_synced;
    logic range_meta, range_synced, range_active;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            en_meta      <= 1'b0;
            en_synced    <= 1'b0;
            range_meta   <= 1'b0;
            range_synced <= 1'b0;
            range_active <= 1'b0;
        end else begin
            en_meta      <= 1'b1;
            en_synced    <= en_meta;
            range_meta   <= range;
            range_synced <= range_meta;
            range_active <= range_synced;
        end

    // SEQUENCER STATE
    phase_t     phase, phase_next;
    logic [4:0] count, count_next;      // period within the wait or the slot
    logic [2:0] bit_index, bit_index_next;
    logic [5:0] trial, trial_next;
    logic [5:0] held_code;
    logic       held_range;
    logic       held_valid;
    logic       finished;
    logic       range_changed;
    logic [4:0] reset_end, chop_start, slot_last;

    assign range_changed = phase != ASLEEP && range_synced != range_active;
    assign reset_end     = range_active ? FAST_RESET_END : SLOW_RESET_END;
    assign chop_start    = range_active ? FAST_CHOP_START : SLOW_CHOP_START;
    assign slot_last     = range_active ? FAST_SLOT_LAST : SLOW_SLOT_LAST;

    always_comb begin
        phase_next     = phase;
        count_next     = count + 5'd1;
        bit_index_next = bit_index;
        trial_next     = trial;

        case (phase)
            ASLEEP: begin
                count_next = '0;
                if (en_synced) begin
                    if (retain && held_valid && held_range == range_synced) begin
                        phase_next = WAIT_HELD;
                        trial_next = held_code;
                    end else begin
                        phase_next = WAIT_SEARCH;
                    end
                end
            end

            WAIT_SEARCH, WAIT_HELD:
                if (count == WAIT_PERIODS - 1) begin
                    count_next = '0;
                    if (phase == WAIT_HELD)
                        phase_next = FINISHED;
                    else
                        phase_next = SEARCH;
                end

            SEARCH:
                if (count == slot_last) begin
                    count_next = '0;
                    trial_next[bit_index] = !cmp;
                    if (bit_index == 3'd0) begin
                        phase_next = FINISHED;
                    end else begin
                        bit_index_next = bit_index - 3'd1;
                        trial_next[bit_index - 3'd1] = 1'b1;
                    end
                end

            default:
                count_next = count;
        endcase

        // Restart on a range change
        // It takes priority over a search's last decision, so that search is not held.
        if (range_changed) begin
            phase_next     = WAIT_SEARCH;
            count_next     = '0;
            bit_index_next = 3'd5;
            trial_next     = FIRST_TRIAL;
        end
    end

    // SEQUENCER REGISTERS
    // rst_int is preset while asleep, so the replica stays in reset.
    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            phase     <= ASLEEP;
            count     <= '0;
            bit_index <= 3'd5;
            trial     <= FIRST_TRIAL;
            finished  <= 1'b0;
            strobe    <= 1'b0;
            rst_int   <= 1'b1;
            chop      <= 1'b0;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            bit_index <= bit_index_next;
            trial     <= trial_next;
            finished  <= phase_next == FINISHED;
            strobe    <= phase_next == SEARCH && count_next == slot_last;
            rst_int   <= !(phase_next == SEARCH && count_next >= reset_end);
            chop      <= phase_next == SEARCH && count_next >= chop_start;
        end

    // HELD CODE
    // The valid flag drops when a search starts, so an interrupted search is never retained.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held_code  <= '0;
            held_range <= 1'b0;
            held_valid <= 1'b0;
        end else if (phase == SEARCH && phase_next == FINISHED) begin
            held_code  <= trial_next;
            held_range <= range_active;
            held_valid <= 1'b1;
        end else if (phase == WAIT_SEARCH && phase_next == SEARCH) begin
            held_valid <= 1'b0;
        end

    // OUTPUTS
    assign code = trial;
    assign done = finished;
    assign half = finished;

endmodule
