// Test sequencer

module azo_seq #(
    parameter int unsigned SETTLE = 10,
    parameter int unsigned STEP   = 8,
    parameter int unsigned DWELL  = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_req,
    input  logic       ref_mode,
    output logic       sw_test,
    output logic       det_en,
    output logic [3:0] sel,
    output logic       ready,
    output logic [1:0] idx,
    output logic       done,
    output logic       ref_on
);

    // Size the counter
    localparam int unsigned LONGEST = (SETTLE > STEP) ? ((SETTLE > DWELL) ? SETTLE : DWELL)
                                                      : ((STEP > DWELL) ? STEP : DWELL);
    localparam int unsigned WIDTH = $clog2(LONGEST + 1);

    localparam logic [WIDTH-1:0] SETTLE_LAST = WIDTH'(SETTLE - 1);
    localparam logic [WIDTH-1:0] STEP_LAST   = WIDTH'(STEP - 1);
    localparam logic [WIDTH-1:0] DWELL_LAST  = WIDTH'(DWELL - 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        STEPPING,
        DWELLING,
        FINISHED
    } phase_t;

    logic             reset_meta, reset_n;
    logic             request_meta, request;
    logic             mode_meta, mode;
    phase_t           phase, phase_next;
    logic [WIDTH-1:0] count, count_next;
    logic [1:0]       pair, pair_next;
    logic             reference, reference_next;

    // Release reset on a clock edge
    // rst_n clears both flops at once, so reset is asserted without a clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Synchronise the request and the mode
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            request_meta <= 1'b0;
            request      <= 1'b0;
            mode_meta    <= 1'b0;
            mode         <= 1'b0;
        end else begin
            request_meta <= test_req;
            request      <= request_meta;
            mode_meta    <= ref_mode;
            mode         <= mode_meta;
        end
    end

    // Compute the next state
    always_comb begin
        phase_next     = phase;
        count_next     = count;
        pair_next      = pair;
        reference_next = reference;

        // The mode is taken only as a request leaves IDLE and held until test_req falls,
        // so a change of ref_mode during a sequence waits for the next request.
        case (phase)
            IDLE: begin
                phase_next     = SETTLING;
                count_next     = SETTLE_LAST;
                pair_next      = 2'd0;
                reference_next = mode;
            end

            SETTLING: begin
                if (count == '0) begin
                    phase_next = STEPPING;
                    count_next = STEP_LAST;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            STEPPING: begin
                if (count == '0) begin
                    phase_next = DWELLING;
                    count_next = DWELL_LAST;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            DWELLING: begin
                if (count != '0) begin
                    count_next = count - 1'b1;
                end else if (pair == 2'd3) begin
                    phase_next = FINISHED;
                end else begin
                    phase_next = STEPPING;
                    count_next = STEP_LAST;
                    pair_next  = pair + 1'b1;
                end
            end

            FINISHED: ;

            default: phase_next = IDLE;
        endcase

        if (!request) begin
            phase_next     = IDLE;
            count_next     = '0;
            pair_next      = 2'd0;
            reference_next = 1'b0;
        end
    end

    // Register the state
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= IDLE;
            count     <= '0;
            pair      <= 2'd0;
            reference <= 1'b0;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            pair      <= pair_next;
            reference <= reference_next;
        end
    end

    // Register the outputs, decoded from the next state
    // Every output is reloaded from the state on every edge, so a flop that misses an
    // edge agrees with the phase again one cycle later, and the analog switches never
    // see a decode glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sw_test <= 1'b0;
            det_en  <= 1'b0;
            sel     <= 4'b0000;
            ready   <= 1'b0;
            idx     <= 2'd0;
            done    <= 1'b0;
            ref_on  <= 1'b0;
        end else begin
            sw_test <= phase_next != IDLE && !reference_next;
            det_en  <= phase_next != IDLE;
            sel     <= (phase_next != IDLE) ? 4'b0001 << pair_next : 4'b0000;
            ready   <= phase_next == DWELLING;
            idx     <= pair_next;
            done    <= phase_next == FINISHED;
            ref_on  <= phase_next != IDLE && reference_next;
        end
    end

endmodule
