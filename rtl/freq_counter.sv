// ----------------------------------------------------------------------------
// freq_counter.sv   Feedback edge count and missing-edge watchdog
// ----------------------------------------------------------------------------

module freq_counter #(
    parameter int REF_GAP_EDGES = 5,
    parameter int FB_GAP_CYCLES = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        abort,
    input  logic        start,
    input  logic [3:0]  window_log2,
    output logic [2:0]  step,
    output logic        done,
    output logic [15:0] count,
    output logic        missing,
    output logic        slip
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
    // fb reaches about 760 MHz (band 0 at ff with vctrl at vmid, N = 24),
    // which gives at most four edges a cycle, so a 4-bit difference cannot
    // wrap while ref runs. A reference gap can wrap it, which the watchdog
    // below catches.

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

    // ------------------------------------------------- falling edge ---
    // In lock every fb edge sits near a rising edge of ref, where the
    // synchroniser above may see it a cycle early or late. The count taken
    // on the falling edge sees exactly one edge a cycle there, so any other
    // step in lock is a lost or extra edge on one side.

    logic [3:0] fall_meta;
    logic [3:0] fall_sync;
    logic [3:0] fall_binary;
    logic [3:0] fall_last;
    logic [3:0] fall_step;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta <= 4'd0;
            fall_sync <= 4'd0;
            fall_last <= 4'd0;
            fall_step <= 4'd1;
        end else begin
            fall_meta <= fb_gray;
            fall_sync <= fall_meta;
            fall_last <= fall_binary;
            fall_step <= fall_binary - fall_last;
        end
    end

    assign fall_binary = {fall_sync[3],
                          ^fall_sync[3:2],
                          ^fall_sync[3:1],
                          ^fall_sync[3:0]};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            slip <= 1'b0;
        else
            slip <= fall_step != 4'd1;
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
            if (abort) begin
                remaining <= 16'd0;
            end else if (start) begin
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

    // ------------------------------------------- reference seen from fb ---
    // A Gray count of reference cycles crosses into the fb domain. fb edges
    // that pass while it stands still are counted up to REF_GAP_EDGES, where
    // a toggle flips once for the gap. The count stops there, so no gap
    // length can alias, and the toggle waits in place until ref returns.
    // Even a 1 GHz fb passes at most four edges between two changes seen
    // from fb, sampling included, so REF_GAP_EDGES is 5. Shorter gaps are
    // seen in lock by the falling-edge count above.

    logic [2:0] ref_binary;
    logic [2:0] ref_binary_next;
    logic [2:0] ref_gray;
    logic [2:0] ref_gray_meta;
    logic [2:0] ref_gray_sync;
    logic [2:0] ref_gray_last;
    logic [3:0] gap_edges;
    logic       gap_toggle;

    assign ref_binary_next = ref_binary + 3'd1;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_binary <= 3'd0;
            ref_gray   <= 3'd0;
        end else begin
            ref_binary <= ref_binary_next;
            ref_gray   <= ref_binary_next ^ (ref_binary_next >> 1);
        end
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            ref_gray_meta <= 3'd0;
            ref_gray_sync <= 3'd0;
            ref_gray_last <= 3'd0;
            gap_edges     <= 4'd0;
            gap_toggle    <= 1'b0;
        end else if (fb_reset_sync[1]) begin
            ref_gray_meta <= ref_gray;
            ref_gray_sync <= ref_gray_meta;
            ref_gray_last <= ref_gray_sync;
            if (ref_gray_sync != ref_gray_last) begin
                gap_edges <= 4'd0;
            end else if (gap_edges != 4'(REF_GAP_EDGES)) begin
                gap_edges <= gap_edges + 4'd1;
                if (gap_edges == 4'(REF_GAP_EDGES - 1))
                    gap_toggle <= !gap_toggle;
            end
        end
    end

    // ---------------------------------------------------------- watchdog ---
    // A reference gap is seen when ref returns, as a change of the toggle.
    // fb is missing after FB_GAP_CYCLES reference cycles without an edge.
    // With fb near ref the synchroniser can show one empty cycle, never two
    // in a row, so two mean a lost edge.

    logic       gap_meta;
    logic       gap_sync;
    logic       gap_last;
    logic [3:0] quiet_cycles;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gap_meta     <= 1'b0;
            gap_sync     <= 1'b0;
            gap_last     <= 1'b0;
            quiet_cycles <= 4'd0;
            missing      <= 1'b0;
        end else begin
            gap_meta <= gap_toggle;
            gap_sync <= gap_meta;
            gap_last <= gap_sync;

            if (step != 3'd0)
                quiet_cycles <= 4'd0;
            else if (quiet_cycles != 4'(FB_GAP_CYCLES))
                quiet_cycles <= quiet_cycles + 4'd1;

            missing <= (gap_sync != gap_last) || (quiet_cycles == 4'(FB_GAP_CYCLES));
        end
    end

endmodule
