// ----------------------------------------------------------------------------
// pump_trim.sv   Pump trim code and calibration checks from dC
// ----------------------------------------------------------------------------

module pump_trim #(
    parameter int TRIM_MIN = 8,
    parameter int TRIM_MAX = 16
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high,
    input  logic [15:0] final_error,
    input  logic [15:0] k,
    input  logic [3:0]  search_log2,
    input  logic [3:0]  trim_log2,
    input  logic        end_fast,
    input  logic        end_slow,
    output logic        done,
    output logic [15:0] delta_count,
    output logic [4:0]  code,
    output logic [4:0]  trim,
    output logic        fail_zero,
    output logic        fail_high,
    output logic        fail_clamp,
    output logic        fail_end
);

    typedef enum logic [2:0] {IDLE, DIVIDE, CHECK, END_STEP, END_DONE} state_t;

    state_t      state;
    logic [15:0] delta;
    logic [16:0] partial;
    logic [15:0] dividend;
    logic [4:0]  weight;
    logic        end_big;
    logic        end_two;
    logic        end_three;
    logic        end_over;

    // ------------------------------------------------- shared subtractor ---
    // While idle the subtractor forms dC from the counts every cycle. The
    // counter holds C_hi from the cycle before start, so dC is ready when
    // start comes. Every later cycle is one step of a restoring division
    // by dC: the next dividend bit joins the partial remainder, and dC is
    // taken off when it fits.

    logic        first_step;
    logic [17:0] minuend;
    logic [15:0] subtrahend;
    logic [18:0] difference;
    logic        fits;
    logic [16:0] partial_next;

    assign first_step   = (state == IDLE && start) || state == END_DONE;
    assign minuend      = first_step             ? {6'd0, k[15:4]} :
                          (state == IDLE)        ? {2'd0, count_high} : {partial, dividend[15]};
    assign subtrahend   = (state == IDLE && !start) ? count_low : delta;
    assign difference   = {1'b0, minuend} - {3'd0, subtrahend};
    assign fits         = !difference[18];
    assign partial_next = fits ? difference[16:0] : minuend[16:0];

    // -------------------------------------------------------- trim code ---
    // round(K / dC) is floor((q + 1) / 2) with q = floor(2K / dC), and the
    // code saturates at 31 when q is 63 or more. Six quotient bits are
    // formed. With q of 64 or more the first step already finds the partial
    // remainder at least dC, so every bit is 1 and the remainder stays
    // above 0, which the saturation and the high check both take as q > 63.

    logic [5:0] quotient;
    logic       delta_zero;
    logic       remainder_zero;
    logic       saturate;
    logic [4:0] result;

    assign quotient       = dividend[5:0];
    assign delta_zero     = (delta_count == 16'd0);
    assign remainder_zero = (partial == 17'd0);
    assign saturate       = delta_zero || (quotient == 6'd63);
    assign result         = saturate ? 5'd31 : quotient[5:1] + {4'd0, quotient[0]};

    // -------------------------------------------------------- end bands ---
    // An end band on the wrong side is kept when vctrl can make up the rest
    // of the count within 0.15 V of vmid, which is 3/2 of dC scaled from the
    // trim window to the search window: fail if e 2^(Wtrim + 1) > 3 dC
    // 2^Wsearch, with Wtrim + 1 taken in 4 bits. The same division runs on
    // e before the trim division, and weight is the power of two of each
    // quotient bit in e 2^(Wtrim + 1 - Wsearch) / dC. The check fails when a
    // bit of weight 4 or more is set, or the integer part is 3 and something
    // is left over. With dC = 0 it fails for any e above 0.

    logic [3:0] trim_shift;
    logic [4:0] first_weight;

    assign trim_shift   = trim_log2 + 4'd1;
    assign first_weight = {1'b0, trim_shift} + 5'd15 - {1'b0, search_log2};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            delta       <= 16'd0;
            partial     <= 17'd0;
            dividend    <= 16'd0;
            weight      <= 5'd0;
            end_big     <= 1'b0;
            end_two     <= 1'b0;
            end_three   <= 1'b0;
            end_over    <= 1'b0;
            done        <= 1'b0;
            delta_count <= 16'd0;
            code        <= 5'd0;
            trim        <= 5'd0;
            fail_zero   <= 1'b0;
            fail_high   <= 1'b0;
            fail_clamp  <= 1'b0;
            fail_end    <= 1'b0;
        end else if (abort) begin
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;

            // first division step, from IDLE or after the end-band check
            if (first_step) begin
                partial  <= partial_next;
                dividend <= {k[3:0], 1'b0, 10'd0, fits};
                weight   <= 5'd4;
                state    <= DIVIDE;
            end

            case (state)
                // dC, 0 when C_hi is not above C_lo
                IDLE: if (!start) begin
                    delta <= fits ? difference[15:0] : 16'd0;
                end else begin
                    delta_count <= delta;
                    fail_zero   <= 1'b0;
                    fail_high   <= 1'b0;
                    fail_clamp  <= 1'b0;
                    fail_end    <= 1'b0;
                    end_over    <= 1'b0;
                    if (delta == 16'd0) begin
                        state <= CHECK;
                    end else if (end_fast || end_slow) begin
                        partial   <= 17'd0;
                        dividend  <= final_error;
                        weight    <= first_weight;
                        end_big   <= 1'b0;
                        end_two   <= 1'b0;
                        end_three <= 1'b0;
                        state     <= END_STEP;
                    end
                end

                END_STEP: begin
                    partial  <= partial_next;
                    dividend <= {dividend[14:0], 1'b0};
                    if (fits && weight[4:1] != 4'd0)
                        end_big <= 1'b1;
                    if (weight == 5'd1)
                        end_two <= fits;
                    if (weight == 5'd0) begin
                        end_three <= end_two && fits;
                        state     <= END_DONE;
                    end else begin
                        weight <= weight - 5'd1;
                    end
                end

                END_DONE: end_over <= end_big || (end_three && !(remainder_zero && dividend == 16'd0));

                DIVIDE: begin
                    partial  <= partial_next;
                    dividend <= {dividend[14:0], fits};
                    if (weight == 5'd0)
                        state <= CHECK;
                    else
                        weight <= weight - 5'd1;
                end

                // 63 dC < 2K when q is above 63, or 63 with a remainder
                CHECK: begin
                    code       <= result;
                    fail_zero  <= delta_zero;
                    fail_high  <= delta_zero ? (k != 16'd0) : (quotient == 6'd63) && !remainder_zero;
                    fail_clamp <= (result < 5'(TRIM_MIN)) || (result > 5'(TRIM_MAX));
                    fail_end   <= delta_zero ? (end_fast || end_slow) && (final_error != 16'd0)
                                             : end_over;

                    if (result < 5'(TRIM_MIN))
                        trim <= 5'(TRIM_MIN);
                    else if (result > 5'(TRIM_MAX))
                        trim <= 5'(TRIM_MAX);
                    else
                        trim <= result;

                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
