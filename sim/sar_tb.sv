// Self-checking testbench of the SAR logic around the channel model

`timescale 1ns / 1ps

module sar_tb;

    logic       sck = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp, sign, done, sat;
    logic [5:0] coarse;
    logic [9:0] fine;
    real        mismatch_pf = 0.0;
    real        net_ff;

    wicaptrim_sar sar (
        .clk    (sck),
        .rst_n  (rst_n),
        .start  (start),
        .cmp    (cmp),
        .sign   (sign),
        .coarse (coarse),
        .fine   (fine),
        .done   (done),
        .sat    (sat)
    );

    wicaptrim_model channel (
        .sck         (sck),
        .sign        (sign),
        .coarse      (coarse),
        .fine        (fine),
        .mismatch_pf (mismatch_pf),
        .cmp         (cmp),
        .net_ff      (net_ff)
    );

    // SCK at 1 MHz
    always #500 sck = ~sck;

    localparam int RELEASE_EDGES = 19;
    localparam int START_EDGES = 20;
    localparam int EDGE_LIMIT = 40;
    localparam int HOLD_CYCLES = 8;
    localparam int WATCHDOG_CYCLES = 100000;
    localparam real RESIDUAL_LIMIT_FF = 1.0;
    localparam real RANGE_PF = 3.2;
    localparam real OUTSIDE_PF = 3.5;
    localparam logic [9:0] FINE_ZERO = 10'd512;

    // START placement: mid cycle, 1 ps before an edge, or at an edge (the flop keeps the old level)
    typedef enum {CLEAR, EARLY, AT_EDGE} placement_t;

    int  checks = 0;
    int  failures = 0;
    bit  exact = 1'b1;
    real design_noise_af;
    int  random_seed = 7;
    int  noise_seed = 3;

    // Check bookkeeping

    string group_name;
    int    group_checks;
    int    group_failures;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAILED %s", what);
        end
    endtask

    task automatic begin_group(input string name);
        group_name = name;
        group_checks = checks;
        group_failures = failures;
    endtask

    task automatic end_group();
        $display("%s: %0d checks, %0d failed", group_name, checks - group_checks, failures - group_failures);
    endtask

    function automatic bit zero_trim();
        return sign === 1'b0 && coarse === 6'd0 && fine === FINE_ZERO && done === 1'b0 && sat === 1'b0;
    endfunction

    // Icarus reports a concatenation of nets as unknown under $isunknown, so the bits are reduced instead
    function automatic bit outputs_known();
        return (^{sign, coarse, fine, done, sat}) !== 1'bx;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real random_mismatch();
        return 1.5 * real'($random(random_seed)) / 2147483648.0;
    endfunction

    function automatic string codes_text(input logic sign_code, input logic [5:0] coarse_code,
                                         input logic [9:0] fine_code);
        return $sformatf("SIGN %0d coarse %0d fine %0d", sign_code, coarse_code, fine_code);
    endfunction

    // Golden search
    // Each decision is taken on the model's own net charge with its comparator's trip point, so the
    // keep conditions below are the only part that stands for the logic.

    function automatic logic decision(input real mismatch, input logic side, input logic [5:0] coarse_code,
                                      input logic [9:0] fine_code);
        real step_mv, stage_step_mv;
        step_mv = -channel.net_fc(mismatch, side, coarse_code, fine_code) / channel.c_fb_ff * 1000.0;
        stage_step_mv = -channel.stage_gain * step_mv + channel.stage_offset_mv;
        return stage_step_mv > channel.trip_mv;
    endfunction

    task automatic golden(input real mismatch, output logic sign_code, output logic [5:0] coarse_code,
                          output logic [9:0] fine_code);
        logic [5:0] coarse_trial;
        logic [9:0] fine_trial;
        sign_code = decision(mismatch, 1'b0, 6'd0, FINE_ZERO);
        coarse_code = 6'd0;
        for (int index = 5; index >= 0; index--) begin
            coarse_trial = coarse_code | (6'd1 << index);
            if (decision(mismatch, sign_code, coarse_trial, FINE_ZERO) == sign_code) coarse_code = coarse_trial;
        end
        fine_code = 10'd0;
        for (int index = 9; index >= 0; index--) begin
            fine_trial = fine_code | (10'd1 << index);
            if (!decision(mismatch, sign_code, coarse_code, fine_trial)) fine_code = fine_trial;
        end
    endtask

    // Reset and search

    task automatic reset_pulse(input string label);
        @(posedge sck);
        #250 rst_n = 1'b0;
        #1 if (exact) check(zero_trim() && outputs_known(),
                            $sformatf("%s: outputs at %s DONE %b SAT %b just after RST_N fell, not zero trim",
                                      label, codes_text(sign, coarse, fine), done, sat));
        repeat (2) @(posedge sck);
        #249 rst_n = 1'b1;
    endtask

    // Follows one search from the release or from START up to DONE and through the hold. DONE may
    // still be high from the last search for a few edges after START, so its rise is taken after a low.
    task automatic follow(input string label, input bit from_start, input int edges_before, input bit setup_window);
        int   edge_count = edges_before;
        int   done_edge = 0;
        bit   done_low = !from_start;
        bit   known = 1'b1;
        bit   zero_held = 1'b1;
        bit   held = 1'b1;
        bit   timing_ok;
        string expected;
        logic sign_end, sat_end;
        logic [5:0] coarse_end;
        logic [9:0] fine_end;
        string origin;

        origin = from_start ? "START" : "the release";
        while (edge_count < EDGE_LIMIT && done_edge == 0) begin
            @(posedge sck);
            #1 edge_count++;
            if (!outputs_known()) known = 1'b0;
            if (!from_start && edge_count <= 2 && !zero_trim()) zero_held = 1'b0;
            if (done === 1'b0) done_low = 1'b1;
            else if (done_low && done === 1'b1) done_edge = edge_count;
            if (from_start && edge_count == 3) start = 1'b0;
        end

        if (from_start && setup_window) begin
            timing_ok = done_edge == START_EDGES || done_edge == START_EDGES + 1;
            expected = $sformatf("%0d or %0d", START_EDGES, START_EDGES + 1);
        end else if (from_start) begin
            timing_ok = done_edge == START_EDGES;
            expected = $sformatf("%0d", START_EDGES);
        end else begin
            timing_ok = done_edge == RELEASE_EDGES;
            expected = $sformatf("%0d", RELEASE_EDGES);
        end
        if (done_edge == 0)
            check(1'b0, $sformatf("%s: DONE did not rise within %0d SCK edges of %s", label, EDGE_LIMIT, origin));
        else
            check(timing_ok, $sformatf("%s: DONE rose at SCK edge %0d after %s, not %s", label, done_edge, origin,
                                       expected));

        sign_end = sign;
        coarse_end = coarse;
        fine_end = fine;
        sat_end = sat;
        repeat (HOLD_CYCLES) begin
            @(posedge sck);
            #1 if (!outputs_known()) known = 1'b0;
            if (done !== 1'b1 || sign !== sign_end || coarse !== coarse_end || fine !== fine_end || sat !== sat_end)
                held = 1'b0;
        end

        if (exact) begin
            if (!from_start)
                check(zero_held, $sformatf("%s: outputs left zero trim within two SCK edges of the release", label));
            check(held, $sformatf("%s: DONE or the codes moved within %0d SCK cycles after DONE", label, HOLD_CYCLES));
            check(known, $sformatf("%s: an output was unknown during the search or the hold", label));
        end
    endtask

    // Results against the golden search and the residual limit
    task automatic judge(input string label);
        logic sign_gold;
        logic [5:0] coarse_gold;
        logic [9:0] fine_gold;
        bit in_range = magnitude(mismatch_pf) <= RANGE_PF;

        if (!in_range && magnitude(mismatch_pf) <= OUTSIDE_PF)
            $fatal(1, "sar_tb: mismatch %.4f pF lies between the trim's range and the out-of-range values", mismatch_pf);

        if (exact) begin
            check(sign === (mismatch_pf > 0.0),
                  $sformatf("%s: SIGN %b does not follow the mismatch's sign", label, sign));
            golden(mismatch_pf, sign_gold, coarse_gold, fine_gold);
            check({sign, coarse, fine} === {sign_gold, coarse_gold, fine_gold},
                  $sformatf("%s: codes %s, golden search %s", label, codes_text(sign, coarse, fine),
                            codes_text(sign_gold, coarse_gold, fine_gold)));
            check(sat === (fine === 10'd0 || fine === 10'd1023),
                  $sformatf("%s: SAT %b with fine code %0d", label, sat, fine));
        end

        if (in_range) begin
            check(magnitude(net_ff) <= RESIDUAL_LIMIT_FF,
                  $sformatf("%s: residual %.3f fF outside the limit of %.1f fF", label, net_ff, RESIDUAL_LIMIT_FF));
            check(sat === 1'b0, $sformatf("%s: SAT high for a mismatch inside the trim's range", label));
        end else begin
            check(sat === 1'b1, $sformatf("%s: SAT low for a mismatch outside the trim's range", label));
        end
    endtask

    // Runs

    task automatic release_run(input string group, input real mismatch);
        string label = $sformatf("%s %+.4f pF", group, mismatch);
        mismatch_pf = mismatch;
        reset_pulse(label);
        follow(label, 1'b0, 0, 1'b0);
        judge(label);
    endtask

    // START after a finished search, with a new mismatch that must not move the trim by itself
    task automatic start_run(input string group, input real mismatch, input placement_t placement);
        string label = $sformatf("%s %+.4f pF, START %s", group, mismatch, placement.name());
        logic sign_before = sign;
        logic [5:0] coarse_before = coarse;
        logic [9:0] fine_before = fine;
        bit still = 1'b1;

        mismatch_pf = mismatch;
        repeat (3) begin
            @(posedge sck);
            #1 if (done !== 1'b1 || sign !== sign_before || coarse !== coarse_before || fine !== fine_before)
                still = 1'b0;
        end
        if (exact) check(still, $sformatf("%s: the trim moved on a new mismatch before START", label));

        case (placement)
            CLEAR: begin
                @(posedge sck);
                #250 start = 1'b1;
                follow(label, 1'b1, 0, 1'b0);
            end
            EARLY: begin
                @(posedge sck);
                #999.999 start = 1'b1;
                follow(label, 1'b1, 0, 1'b1);
            end
            AT_EDGE: begin
                @(posedge sck);
                start <= 1'b1;
                follow(label, 1'b1, 1, 1'b1);
            end
        endcase
        judge(label);
    endtask

    task automatic start_during_search(input string group, input real first, input real second, input int edges);
        string label = $sformatf("%s %+.4f pF, START at edge %0d of %+.4f pF", group, second, edges, first);
        mismatch_pf = first;
        reset_pulse(label);
        repeat (edges) @(posedge sck);
        #250 mismatch_pf = second;
        start = 1'b1;
        follow(label, 1'b1, 0, 1'b0);
        judge(label);
    endtask

    task automatic reset_during_search(input string group, input real first, input real second, input int edges);
        string label = $sformatf("%s %+.4f pF, RST_N at edge %0d of %+.4f pF", group, second, edges, first);
        mismatch_pf = first;
        reset_pulse(label);
        repeat (edges) @(posedge sck);
        #250 rst_n = 1'b0;
        #1 check(zero_trim() && outputs_known(),
                 $sformatf("%s: outputs at %s DONE %b SAT %b just after RST_N fell, not zero trim",
                           label, codes_text(sign, coarse, fine), done, sat));
        mismatch_pf = second;
        repeat (2) @(posedge sck);
        #249 rst_n = 1'b1;
        follow(label, 1'b0, 0, 1'b0);
        judge(label);
    endtask

    // START high through a reset is no rising edge, so the search must not rerun
    task automatic start_through_reset(input string group, input real mismatch);
        string label = $sformatf("%s %+.4f pF, START high through the reset", group, mismatch);
        logic sign_end;
        logic [5:0] coarse_end;
        logic [9:0] fine_end;
        bit still = 1'b1;

        @(posedge sck);
        #250 start = 1'b1;
        release_run(group, mismatch);
        sign_end = sign;
        coarse_end = coarse;
        fine_end = fine;
        repeat (2 * START_EDGES) begin
            @(posedge sck);
            #1 if (done !== 1'b1 || sign !== sign_end || coarse !== coarse_end || fine !== fine_end) still = 1'b0;
        end
        check(still, $sformatf("%s: the search reran", label));
        start = 1'b0;
    endtask

    // Stimulus

    real directed [] = '{0.0, 1.5, -1.5, 0.001, -0.001, 0.0001, -0.0001, 0.05, -0.05, 0.049, -0.049,
                         0.051, -0.051, 0.1, -0.1, 0.15, -0.15, 0.036, -0.036, 0.072, -0.072, 0.35, -0.35,
                         0.6, -0.6, 0.8, -0.8, 1.45, -1.45, 1.55, -1.55, 1.6, -1.6, 3.15, -3.15, 3.2, -3.2};
    real outside [] = '{3.6, -3.6, 4.0, -4.0, 5.0, -5.0};

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge sck);
        $fatal(1, "sar_tb: the bench ran past %0d SCK cycles", WATCHDOG_CYCLES);
    end

    initial begin
        // The model reads its plusargs at time 0
        #1 design_noise_af = channel.noise_af;
        channel.noise_af = 0.0;

        // Power-up with RST_N low from time 0
        begin_group("power-up");
        mismatch_pf = 0.6;
        repeat (2) @(posedge sck);
        #1 check(zero_trim() && outputs_known(),
                 $sformatf("power-up: outputs at %s DONE %b SAT %b in reset, not zero trim",
                           codes_text(sign, coarse, fine), done, sat));
        #249 rst_n = 1'b1;
        follow("power-up +0.6000 pF", 1'b0, 0, 1'b0);
        judge("power-up +0.6000 pF");
        end_group();

        begin_group("directed");
        foreach (directed[index]) release_run("directed", directed[index]);
        end_group();

        begin_group("random");
        repeat (24) release_run("random", random_mismatch());
        end_group();

        begin_group("start");
        release_run("start", 0.6);
        start_run("start", -0.9, CLEAR);
        start_run("start", 1.2, CLEAR);
        start_run("start", 0.0, CLEAR);
        start_run("start", -0.05, EARLY);
        start_run("start", 0.3, AT_EDGE);
        start_run("start", -1.5, CLEAR);
        start_during_search("start", 0.7, -0.4, 5);
        start_during_search("start", -1.1, 1.3, 14);
        start_through_reset("start", -0.25);
        start_run("start", 0.45, CLEAR);
        end_group();

        begin_group("outside");
        foreach (outside[index]) release_run("outside", outside[index]);
        start_run("outside", 4.0, CLEAR);
        start_run("outside", -4.0, CLEAR);
        start_run("outside", 1.0, CLEAR);
        end_group();

        begin_group("reset");
        reset_during_search("reset", 0.9, -0.6, 2);
        reset_during_search("reset", -1.2, 0.2, 6);
        reset_during_search("reset", 1.4, 1.4, 14);
        reset_during_search("reset", -0.3, 1.1, 18);
        release_run("reset", 0.5);
        start_run("reset", -0.7, CLEAR);
        reset_during_search("reset", 0.8, -1.0, 0);
        end_group();

        // Default decision noise: only DONE, the residual and SAT are judged
        begin_group("noise");
        exact = 1'b0;
        channel.noise_af = design_noise_af;
        channel.seed = noise_seed;
        repeat (24) release_run("noise", random_mismatch());
        repeat (4) start_run("noise", random_mismatch(), CLEAR);
        end_group();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
