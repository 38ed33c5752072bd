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
    //
    // Only the offset of the difference from its value at the start of the
    // stretch is kept. Any offset outside -1 to 1 restarts the stretch at
    // 0, so two signed bits hold it, and one step moves it by -1 to 6.

    logic signed [1:0] offset;
    logic signed [3:0] offset_next;
    logic [8:0]        stable_cycles;
    logic              steady;

    assign offset_next = 4'(offset) + $signed({1'b0, step}) - 4'sd1;
    assign steady      = (offset_next >= -4'sd1) && (offset_next <= 4'sd1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            offset        <= 2'sd0;
            stable_cycles <= 9'd0;
            lock          <= 1'b0;
            lost          <= 1'b0;
        end else if (!enable) begin
            offset        <= 2'sd0;
            stable_cycles <= 9'd0;
            lock          <= 1'b0;
            lost          <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!steady || missing || (lock && slip)) begin
                offset        <= 2'sd0;
                stable_cycles <= 9'd0;
                if (lock) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end
            end else begin
                offset <= offset_next[1:0];
                if (!lock) begin
                    if (stable_cycles == 9'(LOCK_CYCLES - 1))
                        lock <= 1'b1;
                    else
                        stable_cycles <= stable_cycles + 9'd1;
                end
            end
        end
    end

endmodule
