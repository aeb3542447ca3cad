// Runs of the channel model around the SAR logic for the model bench and the recorded sweeps

`timescale 1ns / 1ps

module model_run;

    logic       sck = 1'b0;
    logic       rst_n = 1'b1;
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

    // Reset for two cycles, released between edges; SCK edges from the release to DONE
    task automatic search(output int cycles);
        rst_n = 1'b0;
        repeat (2) @(posedge sck);
        #250 rst_n = 1'b1;
        cycles = 0;
        while (cycles < 40) begin
            @(posedge sck);
            #1 cycles++;
            if (done) break;
        end
    endtask

    function automatic real fine_ff(int code);
        return channel.fine_ff(10'(code));
    endfunction

    // Standard normal draw for the comparator offsets, apart from the model's noise seed
    int offset_seed = 11;

    function automatic real offset_draw();
        real u1, u2;
        u1 = ($unsigned($random(offset_seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(offset_seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Modes

    task automatic run_cal();
        int cycles;
        void'($value$plusargs("mismatch_pf=%f", mismatch_pf));
        search(cycles);
        $display("done = %0d", done);
        $display("sat = %0d", sat);
        $display("cycles = %0d", cycles);
        $display("code_sign = %0d", sign);
        $display("code_coarse = %0d", coarse);
        $display("code_fine = %0d", fine);
        $display("residual_ff = %.6f", net_ff);
    endtask

    task automatic run_span();
        $display("span_ff = %.6f", fine_ff(1023) - fine_ff(512));
        $display("span_ff = %.6f", fine_ff(512) - fine_ff(0));
    endtask

    // DNL and INL against the end-point line, one row per code into the file named by +table
    task automatic run_dnl();
        string path;
        int file;
        real lsb, dnl, inl, dnl_worst, inl_worst;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "model_run: dnl needs +table=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_run: cannot write %s", path);
        lsb = (fine_ff(1023) - fine_ff(0)) / 1023.0;
        dnl_worst = 0.0;
        inl_worst = 0.0;
        $fdisplay(file, "code fine_ff dnl_lsb inl_lsb");
        for (int code = 0; code < 1024; code++) begin
            dnl = (code == 0) ? 0.0 : (fine_ff(code) - fine_ff(code - 1)) / lsb - 1.0;
            inl = (fine_ff(code) - fine_ff(0)) / lsb - code;
            if ((dnl < 0.0 ? -dnl : dnl) > (dnl_worst < 0.0 ? -dnl_worst : dnl_worst)) dnl_worst = dnl;
            if ((inl < 0.0 ? -inl : inl) > (inl_worst < 0.0 ? -inl_worst : inl_worst)) inl_worst = inl;
            $fdisplay(file, "%0d %.6f %.6f %.6f", code, fine_ff(code), dnl, inl);
        end
        $fclose(file);
        $display("lsb_ff = %.6f", lsb);
        $display("dnl_worst_lsb = %.6f", dnl_worst);
        $display("inl_worst_lsb = %.6f", inl_worst);
    endtask

    // Mismatch sweep: +count values from +from_pf to +to_pf, each with its own comparator trip point
    // drawn about +offset_mean_mv with +offset_sigma_mv, then values outside the trim's range, which
    // must raise SAT. One row per value goes into the file named by +table.
    task automatic run_sweep();
        int count = 200;
        real from_pf = -1.5, to_pf = 1.5, mean_mv, sigma_mv;
        real outside [4] = '{-5.0, -4.0, 4.0, 5.0};
        string path;
        int file, cycles;
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("from_pf=%f", from_pf));
        void'($value$plusargs("to_pf=%f", to_pf));
        void'($value$plusargs("offset_seed=%d", offset_seed));
        if (!$value$plusargs("offset_mean_mv=%f", mean_mv) || !$value$plusargs("offset_sigma_mv=%f", sigma_mv))
            $fatal(1, "model_run: sweep needs +offset_mean_mv and +offset_sigma_mv");
        if (!$value$plusargs("table=%s", path)) $fatal(1, "model_run: sweep needs +table=FILE");
        if (count < 2) $fatal(1, "model_run: sweep needs +count of 2 or more");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_run: cannot write %s", path);

        // Short rows keep the committed tables small
        $fdisplay(file, "# mismatch_pf trip_mv residual_ff cycles sat");
        for (int index = 0; index < count + 4; index++) begin
            if (index == count) $fdisplay(file, "# outside the range");
            mismatch_pf = (index < count) ? from_pf + (to_pf - from_pf) * index / (count - 1)
                                          : outside[index - count];
            channel.trip_mv = mean_mv + sigma_mv * offset_draw();
            search(cycles);
            $fdisplay(file, "%.4f %.2f %.3f %0d %0d", mismatch_pf, channel.trip_mv, net_ff, cycles, sat);
        end
        $fclose(file);
        $display("values = %0d", count);
    endtask

    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_run: no +mode");
        #1 rst_n = 1'b0;
        if (mode == "cal") run_cal();
        else if (mode == "span") run_span();
        else if (mode == "dnl") run_dnl();
        else if (mode == "sweep") run_sweep();
        else $fatal(1, "model_run: unknown mode %s", mode);
        $finish;
    end

endmodule
