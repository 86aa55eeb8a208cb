// Test sequencer

module azo_seq #(
    parameter int unsigned SETTLE = 10,
    parameter int unsigned STEP   = 8,
    parameter int unsigned DWELL  = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_req,
    output logic       sw_test,
    output logic       det_en,
    output logic [3:0] sel,
    output logic       ready,
    output logic [1:0] idx,
    output logic       done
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

    phase_t           phase, phase_next;
    logic [WIDTH-1:0] count, count_next;
    logic             sw_test_next, det_en_next, ready_next, done_next;
    logic [3:0]       sel_next;
    logic [1:0]       idx_next;

    // Compute the next state
    always_comb begin
        phase_next   = phase;
        count_next   = count;
        sw_test_next = sw_test;
        det_en_next  = det_en;
        sel_next     = sel;
        ready_next   = ready;
        idx_next     = idx;
        done_next    = done;

        case (phase)
            IDLE: begin
                phase_next   = SETTLING;
                count_next   = SETTLE_LAST;
                sw_test_next = 1'b1;
                det_en_next  = 1'b1;
                sel_next     = 4'b0001;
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
                    ready_next = 1'b1;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            DWELLING: begin
                if (count != '0) begin
                    count_next = count - 1'b1;
                end else if (idx == 2'd3) begin
                    phase_next = FINISHED;
                    ready_next = 1'b0;
                    done_next  = 1'b1;
                end else begin
                    phase_next = STEPPING;
                    count_next = STEP_LAST;
                    ready_next = 1'b0;
                    idx_next   = idx + 1'b1;
                    sel_next   = sel << 1;
                end
            end

            default: ;
        endcase

        // A low test_req aborts on the next clk edge, so the tester must drive
        // test_req synchronously to clk.
        if (!test_req) begin
            phase_next   = IDLE;
            count_next   = '0;
            sw_test_next = 1'b0;
            det_en_next  = 1'b0;
            sel_next     = 4'b0000;
            ready_next   = 1'b0;
            idx_next     = 2'd0;
            done_next    = 1'b0;
        end
    end

    // Register state and outputs
    // Every output is a flop, so the analog switches never see a decode glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            count   <= '0;
            sw_test <= 1'b0;
            det_en  <= 1'b0;
            sel     <= 4'b0000;
            ready   <= 1'b0;
            idx     <= 2'd0;
            done    <= 1'b0;
        end else begin
            phase   <= phase_next;
            count   <= count_next;
            sw_test <= sw_test_next;
            det_en  <= det_en_next;
            sel     <= sel_next;
            ready   <= ready_next;
            idx     <= idx_next;
            done    <= done_next;
        end
    end

endmodule
