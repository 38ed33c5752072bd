// ----------------------------------------------------------------------------
// pump_trim.sv   Pump trim code and calibration checks from dC
// ----------------------------------------------------------------------------

module pump_trim #(
    parameter int TRIM_MIN  = 6,
    parameter int TRIM_MAX  = 20,
    parameter int END_REACH = 13
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high,
    input  logic [15:0] k,
    input  logic [15:0] window,
    input  logic        end_fast,
    input  logic        end_slow,
    output logic        done,
    output logic [15:0] delta_count,
    output logic [7:0]  code,
    output logic [4:0]  trim,
    output logic        fail_zero,
    output logic        fail_high,
    output logic        fail_clamp,
    output logic        fail_end
);

    // ---------------------------------------------------------- divider ---
    // round(K / dC) is floor((2K + dC) / 2dC), by restoring division one
    // quotient bit a cycle.

    localparam int BITS = 18;

    typedef enum logic [1:0] {IDLE, DIVIDE, CHECK} state_t;

    state_t          state;
    logic [BITS-1:0] numerator;
    logic [BITS-1:0] denominator;
    logic [BITS-1:0] remainder;
    logic [BITS-1:0] quotient;
    logic [BITS-1:0] shifted;
    logic [4:0]      bit_count;

    assign shifted = {remainder[BITS-2:0], numerator[BITS-1]};

    // -------------------------------------------------------- end bands ---
    // An end band on the wrong side fails only when the count at the window
    // edge (vlo or vhi) is further from target than END_REACH/16 of dC, which
    // is the swing left down to 0.2 V or up to 0.5 V at the worst corner.

    logic [15:0] delta;
    logic [19:0] reach;
    logic [19:0] excess_fast;
    logic [19:0] excess_slow;

    assign delta       = (count_high > count_low) ? count_high - count_low : 16'd0;
    assign reach       = 20'(END_REACH) * {4'd0, delta_count};
    assign excess_fast = (count_low > window)  ? {count_low - window, 4'd0}  : 20'd0;
    assign excess_slow = (window > count_high) ? {window - count_high, 4'd0} : 20'd0;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            numerator   <= '0;
            denominator <= '0;
            remainder   <= '0;
            quotient    <= '0;
            bit_count   <= 5'd0;
            done        <= 1'b0;
            delta_count <= 16'd0;
            code        <= 8'd0;
            trim        <= 5'd0;
            fail_zero   <= 1'b0;
            fail_high   <= 1'b0;
            fail_clamp  <= 1'b0;
            fail_end    <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    delta_count <= delta;
                    numerator   <= {1'b0, k, 1'b0} + {2'b0, delta};
                    denominator <= {1'b0, delta, 1'b0};
                    remainder   <= '0;
                    quotient    <= '0;
                    bit_count   <= 5'(BITS);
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
                    numerator <= numerator << 1;
                    if (shifted >= denominator) begin
                        remainder <= shifted - denominator;
                        quotient  <= {quotient[BITS-2:0], 1'b1};
                    end else begin
                        remainder <= shifted;
                        quotient  <= {quotient[BITS-2:0], 1'b0};
                    end
                    bit_count <= bit_count - 5'd1;
                    if (bit_count == 5'd1)
                        state <= CHECK;
                end

                CHECK: begin
                    code <= (quotient > BITS'(255)) ? 8'd255 : quotient[7:0];

                    if (delta_count == 16'd0) begin
                        fail_zero <= 1'b1;
                        trim      <= 5'(TRIM_MAX);
                    end else if (quotient > BITS'(31)) begin
                        fail_high <= 1'b1;
                        trim      <= 5'(TRIM_MAX);
                    end else if (quotient > BITS'(TRIM_MAX)) begin
                        fail_clamp <= 1'b1;
                        trim       <= 5'(TRIM_MAX);
                    end else if (quotient < BITS'(TRIM_MIN)) begin
                        fail_clamp <= 1'b1;
                        trim       <= 5'(TRIM_MIN);
                    end else begin
                        trim <= quotient[4:0];
                    end

                    fail_end <= (end_fast && excess_fast > reach) ||
                                (end_slow && excess_slow > reach);
                    done     <= 1'b1;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
