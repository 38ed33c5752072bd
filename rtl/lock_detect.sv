// ----------------------------------------------------------------------------
// lock_detect.sv   Lock and loss of lock from the count difference
// ----------------------------------------------------------------------------

module lock_detect #(
    parameter int LOCK_CYCLES = 256
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] step,
    input  logic       missing,
    input  logic       slip,
    output logic       lock,
    output logic       lost
);

    // ------------------------------------------------ running difference ---
    // The difference of fb and ref counts is never cleared while enabled,
    // so a slow slip adds up until it leaves the window. A missing edge
    // from the watchdog counts as a step out of the window, because a long
    // gap can wrap the count back into it. Once locked, a single lost or
    // extra edge in the falling-edge count is a loss of lock as well.

    logic [15:0] difference;
    logic [15:0] difference_next;
    logic [15:0] anchor;
    logic [15:0] offset;
    logic [8:0]  stable_cycles;
    logic        steady;

    assign difference_next = difference + {13'd0, step} - 16'd1;
    assign offset          = difference_next - anchor;
    assign steady          = (offset == 16'd0) || (offset == 16'd1) || (offset == 16'hffff);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            difference    <= 16'd0;
            anchor        <= 16'd0;
            stable_cycles <= 9'd0;
            lock          <= 1'b0;
            lost          <= 1'b0;
        end else if (!enable) begin
            difference    <= 16'd0;
            anchor        <= 16'd0;
            stable_cycles <= 9'd0;
            lock          <= 1'b0;
            lost          <= 1'b0;
        end else begin
            difference <= difference_next;
            lost       <= 1'b0;

            if (!steady || missing || (lock && slip)) begin
                anchor        <= difference_next;
                stable_cycles <= 9'd0;
                if (lock) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end
            end else if (!lock) begin
                if (stable_cycles == 9'(LOCK_CYCLES - 1))
                    lock <= 1'b1;
                else
                    stable_cycles <= stable_cycles + 9'd1;
            end
        end
    end

endmodule
