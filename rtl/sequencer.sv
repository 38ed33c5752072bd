// ----------------------------------------------------------------------------
// sequencer.sv   Calibration sequence: settle, search, trim, close
// ----------------------------------------------------------------------------

module sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] settle,
    input  logic        search_done,
    input  logic        count_done,
    input  logic [15:0] count,
    input  logic        trim_done,
    input  logic        trim_fail,
    output logic        search_start,
    output logic        count_start,
    output logic        trim_start,
    output logic        trim_window,
    output logic [15:0] count_low,
    output logic        cal_en,
    output logic [1:0]  cal_sel,
    output logic        pfd_en,
    output logic        busy,
    output logic        cal_done
);

    localparam logic [1:0] SEL_MID  = 2'b00;
    localparam logic [1:0] SEL_LOW  = 2'b01;
    localparam logic [1:0] SEL_HIGH = 2'b10;

    typedef enum logic [3:0] {
        IDLE, SETTLE_MID, SEARCH, SETTLE_LOW, COUNT_LOW, SETTLE_HIGH,
        COUNT_HIGH, TRIM, SETTLE_CLOSE, RUN, FAILED
    } state_t;

    state_t      state;
    logic [15:0] wait_cycles;

    assign busy = (state != IDLE) && (state != RUN) && (state != FAILED);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            wait_cycles  <= 16'd0;
            search_start <= 1'b0;
            count_start  <= 1'b0;
            trim_start   <= 1'b0;
            trim_window  <= 1'b0;
            count_low    <= 16'd0;
            cal_en       <= 1'b1;
            cal_sel      <= SEL_MID;
            pfd_en       <= 1'b0;
            cal_done     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            count_start  <= 1'b0;
            trim_start   <= 1'b0;

            // Restart from any state, the loop opened first
            if (start) begin
                state       <= SETTLE_MID;
                wait_cycles <= settle;
                trim_window <= 1'b0;
                cal_en      <= 1'b1;
                cal_sel     <= SEL_MID;
                pfd_en      <= 1'b0;
                cal_done    <= 1'b0;
            end else begin
                case (state)
                    SETTLE_MID: begin
                        if (wait_cycles == 16'd0) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end else begin
                            wait_cycles <= wait_cycles - 16'd1;
                        end
                    end

                    SEARCH: if (search_done) begin
                        cal_sel     <= SEL_LOW;
                        wait_cycles <= settle;
                        trim_window <= 1'b1;
                        state       <= SETTLE_LOW;
                    end

                    SETTLE_LOW: begin
                        if (wait_cycles == 16'd0) begin
                            count_start <= 1'b1;
                            state       <= COUNT_LOW;
                        end else begin
                            wait_cycles <= wait_cycles - 16'd1;
                        end
                    end

                    COUNT_LOW: if (count_done) begin
                        count_low   <= count;
                        cal_sel     <= SEL_HIGH;
                        wait_cycles <= settle;
                        state       <= SETTLE_HIGH;
                    end

                    SETTLE_HIGH: begin
                        if (wait_cycles == 16'd0) begin
                            count_start <= 1'b1;
                            state       <= COUNT_HIGH;
                        end else begin
                            wait_cycles <= wait_cycles - 16'd1;
                        end
                    end

                    // The counter holds C_hi until the next window, and
                    // pump_trim reads it there.
                    COUNT_HIGH: if (count_done) begin
                        trim_start <= 1'b1;
                        state      <= TRIM;
                    end

                    TRIM: if (trim_done) begin
                        cal_sel     <= SEL_MID;
                        wait_cycles <= settle;
                        cal_done    <= trim_fail;
                        if (trim_fail)
                            state <= FAILED;
                        else
                            state <= SETTLE_CLOSE;
                    end

                    SETTLE_CLOSE: begin
                        if (wait_cycles == 16'd0) begin
                            cal_en   <= 1'b0;
                            pfd_en   <= 1'b1;
                            cal_done <= 1'b1;
                            state    <= RUN;
                        end else begin
                            wait_cycles <= wait_cycles - 16'd1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
