// Calibration search of the wicaptrim channel, clocked by SCK. Once the reset is released (two SCK
// edges after RST_N rises) the first edge reads the sign of the mismatch into SIGN, the next six judge
// the coarse bits from the MSB, keeping a bit while CMP still equals SIGN, and the last ten run a plain
// SAR on the fine code, keeping a bit when CMP is low. DONE rises on SCK edge 19 after RST_N, SAT with
// it when the fine code ends at 0 or 1023, and a rising START reruns the search from the zero trim.

module wicaptrim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       sign,
    output logic [5:0] coarse,
    output logic [9:0] fine,
    output logic       done,
    output logic       sat
);

    localparam logic [9:0] FINE_ZERO = 10'd512;

    // Step 0 reads the sign, steps 1 to 6 judge the coarse bits, 7 to 16 the fine bits, 17 holds
    localparam logic [4:0] STEP_SIGN   = 5'd0;
    localparam logic [4:0] STEP_COARSE = 5'd1;
    localparam logic [4:0] STEP_FINE   = 5'd7;
    localparam logic [4:0] STEP_HOLD   = 5'd17;

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_int_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_int_n = reset_sync[1];

    // Start synchronizer and edge detect
    // The flops are preset so that a START held high through the reset does not rerun the search.
    logic [2:0] start_sync;
    logic       start_seen;

    always_ff @(posedge clk or negedge reset_int_n) begin
        if (!reset_int_n) start_sync <= 3'b111;
        else              start_sync <= {start_sync[1:0], start};
    end

    assign start_seen = start_sync[1] & ~start_sync[2];

    // Search
    logic [4:0] step;
    logic [2:0] coarse_index;
    logic [3:0] fine_index;
    logic [9:0] fine_judged;

    assign coarse_index = 3'(4'd6 - 4'(step));
    assign fine_index   = 4'(5'd16 - step);

    always_comb begin
        fine_judged = fine;
        if (cmp) fine_judged[fine_index] = 1'b0;
        if (fine_index != 4'd0) fine_judged[fine_index - 4'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_int_n) begin
        if (!reset_int_n) begin
            step   <= STEP_SIGN;
            sign   <= 1'b0;
            coarse <= 6'd0;
            fine   <= FINE_ZERO;
            done   <= 1'b0;
            sat    <= 1'b0;
        end else if (start_seen) begin
            step   <= STEP_SIGN;
            sign   <= 1'b0;
            coarse <= 6'd0;
            fine   <= FINE_ZERO;
            done   <= 1'b0;
            sat    <= 1'b0;
        end else if (step == STEP_SIGN) begin
            sign   <= cmp;
            coarse <= 6'b100000;
            step   <= STEP_COARSE;
        end else if (step < STEP_FINE) begin
            if (cmp != sign) coarse[coarse_index] <= 1'b0;
            if (coarse_index != 3'd0) coarse[coarse_index - 3'd1] <= 1'b1;
            step <= step + 5'd1;
        end else if (step < STEP_HOLD) begin
            fine <= fine_judged;
            if (fine_index == 4'd0) begin
                done <= 1'b1;
                sat  <= (fine_judged == 10'd0) || (fine_judged == 10'd1023);
            end
            step <= step + 5'd1;
        end
    end

endmodule
