// Reset test of the SAR logic, looking for unknown outputs in the reset and after its release

`timescale 1ns / 1ps

module reset_tb;

    localparam int COPIES = 4;
    localparam int RESET_EDGES = 2;
    localparam int RELEASE_EDGES = 25;
    localparam int SEARCH_EDGES = 12;

    logic sck = 1'b0;
    logic rst_n = 1'b0;

    // Copy index bit 0 is CMP, bit 1 is START, so the four copies hold every pair of levels
    logic [COPIES-1:0] cmp_level = 4'b1010;
    logic [COPIES-1:0] start_level = 4'b1100;

    logic [COPIES-1:0] sign, done, sat;
    logic [5:0]        coarse [COPIES];
    logic [9:0]        fine [COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        wicaptrim_sar sar (
            .clk    (sck),
            .rst_n  (rst_n),
            .start  (start_level[copy]),
            .cmp    (cmp_level[copy]),
            .sign   (sign[copy]),
            .coarse (coarse[copy]),
            .fine   (fine[copy]),
            .done   (done[copy]),
            .sat    (sat[copy])
        );
    end

    // SCK at 1 MHz
    always #500 sck = ~sck;

    int unknown_outputs = 0;
    int points = 0;

    function automatic string bit_name(input int index);
        if (index < 10) return $sformatf("fine[%0d]", index);
        if (index < 16) return $sformatf("coarse[%0d]", index - 10);
        if (index == 16) return "sign";
        if (index == 17) return "done";
        return "sat";
    endfunction

    // Every output bit of every copy, one by one
    task automatic inspect(input string moment);
        logic [18:0] outputs;
        points++;
        for (int copy = 0; copy < COPIES; copy++) begin
            outputs = {sat[copy], done[copy], sign[copy], coarse[copy], fine[copy]};
            for (int index = 0; index < 19; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    unknown_outputs++;
                    $display("unknown output: %s is %b with CMP %b and START %b, %s", bit_name(index),
                             outputs[index], cmp_level[copy], start_level[copy], moment);
                end
        end
    endtask

    task automatic hold_reset(input string run);
        for (int edge_count = 1; edge_count <= RESET_EDGES; edge_count++) begin
            @(posedge sck);
            #1 inspect($sformatf("%s, SCK edge %0d in reset", run, edge_count));
        end
    endtask

    task automatic release_reset(input string run, input int edges);
        #249 rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge sck);
            #1 inspect($sformatf("%s, SCK edge %0d after the release", run, edge_count));
        end
    endtask

    task automatic pulse_reset(input string run);
        @(posedge sck);
        #250 rst_n = 1'b0;
        #1 inspect($sformatf("%s, just after RST_N fell", run));
        hold_reset(run);
    endtask

    initial begin
        // RST_N is low from time 0 with no edge, so the reset acts at the first SCK edge
        hold_reset("power-up");
        release_reset("power-up", RELEASE_EDGES);

        // Swap the levels inside the reset, so every copy sees the other CMP and START
        pulse_reset("pulse after a run");
        cmp_level = ~cmp_level;
        start_level = ~start_level;
        release_reset("pulse after a run", RELEASE_EDGES);

        // Reset in the middle of a search
        pulse_reset("pulse before a search");
        release_reset("pulse before a search", SEARCH_EDGES);
        pulse_reset("pulse in a search");
        cmp_level = ~cmp_level;
        release_reset("pulse in a search", RELEASE_EDGES);

        $display("%0d copies checked at %0d points", COPIES, points);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
