// ----------------------------------------------------------------------------
// tb_arith.sv   Vector runner for pump_trim and band_search arithmetic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_arith;

    logic ref_clk = 1'b0;
    logic rst_n   = 1'b0;

    always #2000 ref_clk = !ref_clk;

    // ---------------------------------------------------------- pump_trim ---

    logic        trim_start = 1'b0;
    logic [15:0] count_low, count_high, final_error, k;
    logic [3:0]  search_log2, trim_log2;
    logic        end_fast_in, end_slow_in;
    logic        trim_done;
    logic [15:0] delta_count;
    logic [4:0]  code, trim;
    logic        fail_zero, fail_high, fail_clamp, fail_end;

    pump_trim u_pump_trim (
        .ref_clk     (ref_clk),     .rst_n       (rst_n),       .abort      (1'b0),
        .start       (trim_start),  .count_low   (count_low),   .count_high (count_high),
        .final_error (final_error), .k           (k),           .search_log2 (search_log2),
        .trim_log2   (trim_log2),   .end_fast    (end_fast_in), .end_slow   (end_slow_in),
        .done        (trim_done),   .delta_count (delta_count), .code       (code),
        .trim        (trim),        .fail_zero   (fail_zero),   .fail_high  (fail_high),
        .fail_clamp  (fail_clamp),  .fail_end    (fail_end)
    );

    // -------------------------------------------------------- band_search ---

    logic        search_start = 1'b0;
    logic [15:0] window;
    logic        count_done = 1'b0;
    logic [15:0] count;
    logic        count_start;
    logic [5:0]  band;
    logic        search_done;
    logic        end_fast, end_slow, fail_final;
    logic [15:0] error_final;

    band_search u_band_search (
        .ref_clk    (ref_clk),      .rst_n       (rst_n),       .abort       (1'b0),
        .start      (search_start), .window      (window),      .count_done  (count_done),
        .count      (count),        .count_start (count_start), .band        (band),
        .done       (search_done),  .end_fast    (end_fast),    .end_slow    (end_slow),
        .fail_final (fail_final),   .error_final (error_final)
    );

    // ------------------------------------------------------------ vectors ---
    // Each line is "P c_lo c_hi e K Wsearch Wtrim fast slow" or "B W" and
    // eight counts. One result line is printed for each.

    int          file = 0;
    int          fields;
    string       kind;
    logic [15:0] counts [8];

    initial begin
        if ($value$plusargs("vectors=%s", kind))
            file = $fopen(kind, "r");
        if (file == 0) begin
            $display("arith: FAIL no vector file");
            $finish;
        end
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;

        while ($fscanf(file, "%s", kind) == 1) begin
            if (kind == "P") begin
                fields = $fscanf(file, "%d %d %d %d %d %d %d %d", count_low, count_high, final_error, k,
                                 search_log2, trim_log2, end_fast_in, end_slow_in);
                @(negedge ref_clk) trim_start = 1'b1;
                @(negedge ref_clk) trim_start = 1'b0;
                while (!trim_done) @(negedge ref_clk);
                $display("P %0d %0d %0d %0d %0d %0d %0d", delta_count, code, trim, fail_zero, fail_high,
                         fail_clamp, fail_end);
            end else begin
                fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d", window, counts[0], counts[1],
                                 counts[2], counts[3], counts[4], counts[5], counts[6], counts[7]);
                @(negedge ref_clk) search_start = 1'b1;
                @(negedge ref_clk) search_start = 1'b0;
                for (int slot = 0; slot < 8; slot++) begin
                    while (!count_start) @(negedge ref_clk);
                    repeat (3) @(negedge ref_clk);
                    count      = counts[slot];
                    count_done = 1'b1;
                    @(negedge ref_clk) count_done = 1'b0;
                end
                // end flags and the half-band check follow done by 5 cycles
                while (!search_done) @(negedge ref_clk);
                repeat (6) @(negedge ref_clk);
                $display("B %0d %0d %0d %0d %0d", band, end_fast, end_slow, fail_final, error_final);
            end
        end
        $display("arith: end");
        $finish;
    end

endmodule
