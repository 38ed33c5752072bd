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

    typedef enum logic [2:0] {IDLE, GUARD, MEASURE, LOWER, UPPER, DECIDE, FINISH} state_t;

    state_t             state;
    state_t             after_guard;
    logic [5:0]         result;
    logic [2:0]         bit_index;
    logic [3:0]         guard;
    logic [5:0]         lower_band;
    logic [15:0]        count_lower;
    logic [15:0]        count_upper;
    logic [2:0]         phase;
    logic signed [17:0] error_other;
    logic               lower_high;
    logic               upper_high;
    logic               upper_near;
    logic               pick_upper;
    logic               step_short;

    // ------------------------------------------------- shared subtractor ---
    // One subtractor makes the comparison of every trial and the neighbour
    // compare. The upper band is picked when its count lies strictly
    // between C_lower and its mirror 2W - C_lower, which are compared with
    // C_upper in the cycle of its count and in DECIDE, so band and done
    // come out in the same cycle as from a single-cycle compare. The
    // mirror and e_lower are formed in the guard cycles before the upper
    // window, and the half-band rule in FINISH after done. W is the search
    // window, which holds through FINISH, and count holds C_upper until the
    // next window starts, at least three cycles after done.

    logic signed [17:0] operand_a;
    logic signed [17:0] operand_b;
    logic signed [17:0] difference;
    logic               borrow;

    always_comb begin
        operand_a = {2'b0, count};
        operand_b = {2'b0, window};
        case (state)
            GUARD: begin
                if (guard == 4'd7) begin
                    operand_a = {2'b0, window};
                    operand_b = {2'b0, count_lower};
                end else if (guard == 4'd6) begin
                    operand_a = {1'b0, window, 1'b0};
                    operand_b = {2'b0, count_lower};
                end else begin
                    operand_a = {2'b0, count_lower};
                end
            end
            UPPER: begin
                operand_a = lower_high ? {2'b0, count} : {2'b0, count_lower};
                operand_b = lower_high ? {2'b0, count_lower} : {2'b0, count};
            end
            DECIDE: begin
                operand_a = lower_high ? error_other : {2'b0, count};
                operand_b = lower_high ? {2'b0, count} : error_other;
            end
            FINISH: begin
                case (phase)
                    3'd0:    ;
                    3'd1: begin
                        operand_a = {2'b0, window};
                        operand_b = {2'b0, count};
                    end
                    3'd2: begin
                        operand_a = pick_upper ? {2'b0, error_final} : error_other;
                        operand_b = pick_upper ? error_other : {2'b0, error_final};
                    end
                    default: begin
                        operand_a = error_other;
                        operand_b = {2'b0, error_final};
                    end
                endcase
            end
            default: ;
        endcase
    end

    assign difference = operand_a - operand_b;
    assign borrow     = difference[17];

    // ------------------------------------------------------- decision ---
    // Band 0 is the fastest. A count of at least the window means the ring
    // is not slow, so the bit is kept and more capacitance is switched in.

    logic [5:0]  kept;
    logic        pick;
    logic [5:0]  chosen;
    logic        chosen_high;
    logic        wrong_fast;
    logic        wrong_slow;

    assign kept        = borrow ? result : band;
    assign pick        = upper_near && borrow;
    assign chosen      = pick_upper ? lower_band + 6'd1 : lower_band;
    assign chosen_high = pick_upper ? upper_high : lower_high;
    assign wrong_fast  = (chosen == 6'd63) && chosen_high && (error_final != 16'd0);
    assign wrong_slow  = (chosen == 6'd0) && !chosen_high;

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
            error_other <= 18'sd0;
            lower_high  <= 1'b0;
            upper_high  <= 1'b0;
            upper_near  <= 1'b0;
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
                // they have passed. Before the upper window the guard cycles
                // form e_lower (8, 7) and the mirror 2W - C_lower (6).
                GUARD: begin
                    if (after_guard == UPPER) begin
                        if (guard == 4'd8) begin
                            lower_high  <= !borrow;
                            error_final <= difference[15:0];
                        end
                        if (guard == 4'd7 && !lower_high)
                            error_final <= difference[15:0];
                        if (guard == 4'd6)
                            error_other <= difference;
                    end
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

                // C_upper strictly on the window side of C_lower
                UPPER: if (count_done) begin
                    count_upper <= count;
                    upper_near  <= borrow;
                    state       <= DECIDE;
                end

                // ... and strictly inside the mirror
                DECIDE: begin
                    pick_upper <= pick;
                    band       <= pick ? lower_band + 6'd1 : lower_band;
                    done       <= 1'b1;
                    phase      <= 3'd0;
                    state      <= FINISH;
                end

                // Interior bands must land within half a band step of the
                // window. End bands on the wrong side are judged after trim,
                // against the gain that dC measures. On one side of the
                // window the band step |C_lower - C_upper| is the difference
                // of the errors. Across it the step is their sum, which twice
                // the smaller error never exceeds, so that case passes.
                FINISH: begin
                    phase <= phase + 3'd1;

                    case (phase)
                        3'd0: begin
                            upper_high  <= !borrow;
                            error_other <= difference;
                        end
                        3'd1: if (!upper_high) error_other <= difference;
                        3'd2: begin
                            error_other <= difference;
                            if (pick_upper)
                                error_final <= error_other[15:0];
                        end
                        3'd3: begin
                            step_short <= borrow;
                            if (!borrow)
                                error_other <= difference;
                        end
                        default: begin
                            end_fast   <= wrong_fast;
                            end_slow   <= wrong_slow;
                            fail_final <= !wrong_fast && !wrong_slow && (lower_high == upper_high) &&
                                          (step_short || borrow);
                            state      <= IDLE;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
