// Successive-approximation trim of the filter cutoff, run at every enable.
module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       retain,
    input  logic       cmp,
    output logic       done,
    output logic       half,
    output logic       strobe,
    output logic       rst_int,
    output logic       chop,
    output logic [5:0] code
);

    localparam int WAIT_PERIODS      = 28;
    localparam int RESET_PERIODS     = 2;
    localparam int INTEGRATE_PERIODS = 8;
    localparam int SLOT_PERIODS      = RESET_PERIODS + INTEGRATE_PERIODS + 1;
    localparam int CHOP_START        = RESET_PERIODS + INTEGRATE_PERIODS / 2;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    typedef enum logic [2:0] {
        ASLEEP,
        WAIT_SEARCH,
        WAIT_HELD,
        SEARCH,
        FINISHED
    } phase_t;

    // en low or rst_n low clears the sequencer, but not the held code.
    // Its release needs no recovery timing beyond en_meta, because the other
    // registers keep their reset values until en_synced is high.
    logic awake_n;
    assign awake_n = rst_n & en;

    // EN SYNCHRONISER
    logic en_meta, en_synced;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            en_meta   <= 1'b0;
            en_synced <= 1'b0;
        end else begin
            en_meta   <= 1'b1;
            en_synced <= en_meta;
        end

    // SEQUENCER STATE
    phase_t     phase, phase_next;
    logic [4:0] count, count_next;      // period within the wait or the bit
    logic [2:0] bit_index, bit_index_next;
    logic [5:0] trial, trial_next;
    logic [5:0] held_code;
    logic       held_valid;
    logic       finished;

    always_comb begin
        phase_next     = phase;
        count_next     = count + 5'd1;
        bit_index_next = bit_index;
        trial_next     = trial;

        case (phase)
            ASLEEP: begin
                count_next = '0;
                if (en_synced) begin
                    if (retain && held_valid) begin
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
                if (count == SLOT_PERIODS - 1) begin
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
            strobe    <= phase_next == SEARCH && count_next == SLOT_PERIODS - 1;
            rst_int   <= !(phase_next == SEARCH && count_next >= RESET_PERIODS);
            chop      <= phase_next == SEARCH && count_next >= CHOP_START;
        end

    // HELD CODE
    // The valid flag drops when a search starts, so an interrupted search is never retained.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held_code  <= '0;
            held_valid <= 1'b0;
        end else if (phase == SEARCH && phase_next == FINISHED) begin
            held_code  <= trial_next;
            held_valid <= 1'b1;
        end else if (phase == WAIT_SEARCH && phase_next == SEARCH) begin
            held_valid <= 1'b0;
        end

    // OUTPUTS
    assign code = trial;
    assign done = finished;
    assign half = finished;

endmodule
