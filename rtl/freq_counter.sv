// ----------------------------------------------------------------------------
// freq_counter.sv   Feedback edge count in the reference domain
// ----------------------------------------------------------------------------

module freq_counter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        start,
    input  logic [3:0]  window_log2,
    output logic [2:0]  step,
    output logic        done,
    output logic [15:0] count
);

    // ------------------------------------------------------- fb domain ---
    // Reset is released through two fb flops, so the counter leaves reset
    // on a clean fb edge. A stopped fb simply holds the count.

    logic [1:0] fb_reset_sync;
    logic [3:0] fb_binary;
    logic [3:0] fb_gray;
    logic [3:0] fb_binary_next;

    assign fb_binary_next = fb_binary + 4'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            fb_reset_sync <= 2'b00;
        else
            fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= 4'd0;
            fb_gray   <= 4'd0;
        end else if (fb_reset_sync[1]) begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // ----------------------------------------------------- synchroniser ---

    logic [3:0] gray_meta;
    logic [3:0] gray_sync;
    logic [3:0] binary_sync;
    logic [3:0] binary_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 4'd0;
            gray_sync <= 4'd0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    assign binary_sync = {gray_sync[3],
                          ^gray_sync[3:2],
                          ^gray_sync[3:1],
                          ^gray_sync[3:0]};

    // ------------------------------------------------- edges per cycle ---
    // At most 600 MHz against 250 MHz gives 3 edges a cycle, so a 4-bit
    // difference cannot wrap.

    logic [3:0] difference;

    assign difference = binary_sync - binary_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary_last <= 4'd0;
            step        <= 3'd0;
        end else begin
            binary_last <= binary_sync;
            step        <= difference[2:0];
        end
    end

    // ----------------------------------------------------------- window ---

    logic [15:0] remaining;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= 16'd0;
            count     <= 16'd0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remaining <= 16'd1 << window_log2;
                count     <= 16'd0;
            end else if (remaining != 16'd0) begin
                remaining <= remaining - 16'd1;
                count     <= count + {13'd0, step};
                if (remaining == 16'd1)
                    done <= 1'b1;
            end
        end
    end

endmodule
