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
    input  logic [15:0] count_final,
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

    typedef enum logic [1:0] {IDLE, DIVIDE, CHECK} state_t;

    state_t      state;
    logic [21:0] numerator;
    logic [21:0] divisor;
    logic [21:0] trial;
    logic [2:0]  bit_index;
    logic [4:0]  quotient;
    logic [4:0]  result;
    logic [15:0] delta;

    assign delta = (count_high > count_low) ? count_high - count_low : 16'd0;
    assign trial = divisor << bit_index;
    assign result = (delta_count == 16'd0 || numerator >= divisor) ? 5'd31 : quotient;

    // -------------------------------------------------------- end bands ---
    // An end band on the wrong side is kept when vctrl can make up the rest
    // of the count within 0.15 V of vmid, which is 3/2 of dC scaled from the
    // trim window to the search window: fail if 2 |e| Wtrim > 3 dC Wsearch.

    logic [15:0] search_window;
    logic [15:0] final_error;
    logic [39:0] error_scaled;
    logic [39:0] reach_scaled;

    assign search_window = 16'd1 << search_log2;
    assign final_error   = (count_final > search_window) ? count_final - search_window
                                                         : search_window - count_final;
    assign error_scaled  = {24'd0, final_error} << (trim_log2 + 4'd1);
    assign reach_scaled  = ({24'd0, delta_count} * 40'd3) << search_log2;

    // ---------------------------------------------------------- divider ---
    // round(K / dC) is (2K + dC) / 2dC, by a 5-bit restoring division that
    // saturates at 31, one quotient bit a cycle.

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            numerator   <= '0;
            divisor     <= '0;
            bit_index   <= 3'd0;
            quotient    <= 5'd0;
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

            case (state)
                IDLE: if (start) begin
                    delta_count <= delta;
                    numerator   <= {5'd0, k, 1'b0} + {6'd0, delta};
                    divisor     <= {5'd0, delta, 1'b0};
                    bit_index   <= 3'd4;
                    quotient    <= 5'd0;
                    fail_zero   <= 1'b0;
                    fail_high   <= 1'b0;
                    fail_clamp  <= 1'b0;
                    fail_end    <= 1'b0;
                    if (delta == 16'd0)
                        state <= CHECK;
                    else
                        state <= DIVIDE;
                end

                DIVIDE: begin
                    if (numerator >= trial) begin
                        numerator           <= numerator - trial;
                        quotient[bit_index] <= 1'b1;
                    end
                    if (bit_index == 3'd0)
                        state <= CHECK;
                    else
                        bit_index <= bit_index - 3'd1;
                end

                CHECK: begin
                    code       <= result;
                    fail_zero  <= (delta_count == 16'd0);
                    fail_high  <= ({delta_count, 6'd0} - {6'd0, delta_count}) < {5'd0, k, 1'b0};
                    fail_clamp <= (result < 5'(TRIM_MIN)) || (result > 5'(TRIM_MAX));
                    fail_end   <= (end_fast || end_slow) && (error_scaled > reach_scaled);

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
