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
    output logic [15:0] count_final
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
    logic [15:0] error_lower;
    logic [15:0] error_upper;
    logic [15:0] band_step;
    logic        pick_upper;

    // ------------------------------------------------------ neighbours ---
    // Band 0 is the fastest. A count of at least the window means the ring
    // is not slow, so the bit is kept and more capacitance is switched in.

    assign error_lower = (count_lower > window) ? count_lower - window : window - count_lower;
    assign error_upper = (count_upper > window) ? count_upper - window : window - count_upper;
    assign band_step   = (count_lower > count_upper) ? count_lower - count_upper
                                                     : count_upper - count_lower;
    assign pick_upper  = error_upper < error_lower;

    logic [5:0]  kept;
    logic [5:0]  chosen;
    logic [15:0] chosen_count;
    logic [15:0] chosen_error;
    logic        wrong_fast;
    logic        wrong_slow;

    assign kept         = (count >= window) ? band : result;
    assign chosen       = pick_upper ? lower_band + 6'd1 : lower_band;
    assign chosen_count = pick_upper ? count_upper : count_lower;
    assign chosen_error = pick_upper ? error_upper : error_lower;
    assign wrong_fast   = (chosen == 6'd63) && (chosen_count > window);
    assign wrong_slow   = (chosen == 6'd0) && (chosen_count < window);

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
            count_start <= 1'b0;
            band        <= 6'd63;
            done        <= 1'b0;
            end_fast    <= 1'b0;
            end_slow    <= 1'b0;
            fail_final  <= 1'b0;
            count_final <= 16'd0;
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
                    state       <= DECIDE;
                end

                // Interior bands must land within half a band step of the
                // window. End bands on the wrong side are judged after trim,
                // against the gain that dC measures.
                DECIDE: begin
                    band        <= chosen;
                    count_final <= chosen_count;
                    end_fast    <= wrong_fast;
                    end_slow    <= wrong_slow;
                    fail_final  <= !wrong_fast && !wrong_slow &&
                                   ({chosen_error, 1'b0} > {1'b0, band_step});
                    done        <= 1'b1;
                    state       <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
