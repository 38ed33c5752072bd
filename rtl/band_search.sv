// ----------------------------------------------------------------------------
// band_search.sv   Successive-approximation band search with neighbour compare
// ----------------------------------------------------------------------------

module band_search #(
    parameter int GUARD_CYCLES = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,
    input  logic [15:0] window,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic [5:0]  band,
    output logic        done,
    output logic        end_fast,
    output logic        end_slow,
    output logic        fail_final,
    output logic [15:0] error_final
);

    typedef enum logic [2:0] {IDLE, GUARD, MEASURE, LOWER, UPPER, DECIDE} state_t;

    state_t      state;
    state_t      after_guard;
    logic [5:0]  result;
    logic [2:0]  bit_index;
    logic [3:0]  guard;
    logic [5:0]  lower_band;
    logic [15:0] count_lower;
    logic [15:0] count_upper;
    logic [2:0]  phase;
    logic [15:0] error_other;
    logic        above_lower;
    logic        above_upper;
    logic        pick_upper;
    logic        step_short;

    // ------------------------------------------------- shared subtractor ---
    // One subtractor serves the trials and the eight phases of DECIDE:
    //   0, 1  error_final = |C_lower - W|, above_lower = C_lower > W
    //   2, 3  error_other = |C_upper - W|, above_upper = C_upper > W
    //   4, 5  pick_upper = e_upper < e_lower, the smaller error moves to
    //         error_final and their difference to error_other
    //   6, 7  step_short = that difference < 2 error_final
    // On one side of the window the band step |C_lower - C_upper| is the
    // difference of the errors. Across the window it is their sum, which
    // twice the smaller error never exceeds, so the final check passes.

    logic [15:0] operand_base;
    logic [15:0] operand_count;
    logic        swap;
    logic [15:0] minuend;
    logic [15:0] subtrahend;
    logic [16:0] difference;
    logic        borrow;

    assign operand_base  = (state == DECIDE && phase[2]) ? error_other : window;
    assign operand_count = (state != DECIDE) ? count :
                           phase[2]          ? error_final :
                           phase[1]          ? count_upper : count_lower;
    assign swap          = (state != DECIDE) || (phase[0] && phase != 3'd7);
    assign minuend       = swap ? operand_count : operand_base;
    assign subtrahend    = swap ? operand_base : operand_count;
    assign difference    = {1'b0, minuend} - {1'b0, subtrahend};
    assign borrow        = difference[16];

    // ------------------------------------------------------- decision ---
    // Band 0 is the fastest. A count of at least the window means the ring
    // is not slow, so the bit is kept and more capacitance is switched in.

    logic [5:0]  kept;
    logic [5:0]  chosen;
    logic        chosen_above;
    logic        wrong_fast;
    logic        wrong_slow;

    assign kept         = borrow ? result : band;
    assign chosen       = pick_upper ? lower_band + 6'd1 : lower_band;
    assign chosen_above = pick_upper ? above_upper : above_lower;
    assign wrong_fast   = (chosen == 6'd63) && chosen_above;
    assign wrong_slow   = (chosen == 6'd0) && !chosen_above && (error_final != 16'd0);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            after_guard <= IDLE;
            result      <= 6'd0;
            bit_index   <= 3'd0;
            guard       <= 4'd0;
            lower_band  <= 6'd0;
            count_lower <= 16'd0;
            count_upper <= 16'd0;
            phase       <= 3'd0;
            error_other <= 16'd0;
            above_lower <= 1'b0;
            above_upper <= 1'b0;
            pick_upper  <= 1'b0;
            step_short  <= 1'b0;
            count_start <= 1'b0;
            band        <= 6'd63;
            done        <= 1'b0;
            end_fast    <= 1'b0;
            end_slow    <= 1'b0;
            fail_final  <= 1'b0;
            error_final <= 16'd0;
        end else if (abort) begin
            // A new calibration drops the search in flight. The ring waits
            // at the slowest band until the first trial, so fb stays low.
            state       <= IDLE;
            count_start <= 1'b0;
            band        <= 6'd63;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    result      <= 6'd0;
                    bit_index   <= 3'd5;
                    band        <= 6'd32;
                    guard       <= 4'(GUARD_CYCLES);
                    after_guard <= MEASURE;
                    end_fast    <= 1'b0;
                    end_slow    <= 1'b0;
                    fail_final  <= 1'b0;
                    state       <= GUARD;
                end

                // The synchroniser and step register hold about four cycles
                // of edges from the previous band, so no window starts until
                // they have passed.
                GUARD: begin
                    if (guard == 4'd0) begin
                        count_start <= 1'b1;
                        state       <= after_guard;
                    end else begin
                        guard <= guard - 4'd1;
                    end
                end

                MEASURE: if (count_done) begin
                    result <= kept;
                    guard  <= 4'(GUARD_CYCLES);
                    if (bit_index == 3'd0) begin
                        lower_band  <= (kept == 6'd63) ? 6'd62 : kept;
                        band        <= (kept == 6'd63) ? 6'd62 : kept;
                        after_guard <= LOWER;
                    end else begin
                        band        <= kept | (6'd1 << (bit_index - 3'd1));
                        bit_index   <= bit_index - 3'd1;
                        after_guard <= MEASURE;
                    end
                    state <= GUARD;
                end

                LOWER: if (count_done) begin
                    count_lower <= count;
                    band        <= lower_band + 6'd1;
                    guard       <= 4'(GUARD_CYCLES);
                    after_guard <= UPPER;
                    state       <= GUARD;
                end

                UPPER: if (count_done) begin
                    count_upper <= count;
                    phase       <= 3'd0;
                    state       <= DECIDE;
                end

                // Interior bands must land within half a band step of the
                // window. End bands on the wrong side are judged after trim,
                // against the gain that dC measures.
                DECIDE: begin
                    phase <= phase + 3'd1;

                    case (phase)
                        3'd0: begin
                            above_lower <= borrow;
                            error_final <= difference[15:0];
                        end
                        3'd1: if (above_lower) error_final <= difference[15:0];
                        3'd2: begin
                            above_upper <= borrow;
                            error_other <= difference[15:0];
                        end
                        3'd3: if (above_upper) error_other <= difference[15:0];
                        3'd4: begin
                            pick_upper <= borrow;
                            if (!borrow)
                                error_other <= difference[15:0];
                        end
                        3'd5: if (pick_upper) begin
                            error_other <= difference[15:0];
                            error_final <= error_other;
                        end
                        3'd6: begin
                            step_short <= borrow;
                            if (!borrow)
                                error_other <= difference[15:0];
                        end
                        default: begin
                            band        <= chosen;
                            end_fast    <= wrong_fast;
                            end_slow    <= wrong_slow;
                            fail_final  <= !wrong_fast && !wrong_slow &&
                                           (above_lower == above_upper) && (step_short || borrow);
                            done        <= 1'b1;
                            state       <= IDLE;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
