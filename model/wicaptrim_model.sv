// Real-number model of the wicaptrim channel around the SAR logic. Each SCK fall is one sense phase:
// the sensor halves, the steered coarse units and the ladder's move on Coff put a charge on IN, OUT
// steps by that charge over the effective feedback capacitance, the gain stage inverts and amplifies
// the step and adds its own stored offset, and the comparator judges SOUT's step against its trip
// point with a seeded random noise term. The defaults are the design's values; the model bench
// replaces them through plusargs with figures that block benches measured at one corner.

module wicaptrim_model (
    input  logic       sck,
    input  logic       sign,
    input  logic [5:0] coarse,
    input  logic [9:0] fine,
    input  real        mismatch_pf,
    output logic       cmp,
    output real        net_ff
);

    localparam int CODES = 1024;
    localparam int MIDSCALE = 512;
    localparam real VDD_DESIGN = 1.2;

    // Sensor: two halves of c_half_ff plus and minus half the mismatch, excited by the steps
    // swing_p_v and swing_n_v on EXP and EXN in each sense phase
    real c_half_ff = 1000.0;
    real swing_p_v = 2.0 / 3.0 * VDD_DESIGN;
    real swing_n_v = -2.0 / 3.0 * VDD_DESIGN;

    // Coarse array: charge of each bit when set, for SIGN low and high, and of code 0 (feedthrough)
    real coarse_fc [2][6];
    real coarse_zero_fc [2];

    // Fine trim: ladder output at every code, and Coff as the charge per volt that reaches IN
    real ladder_v [CODES];
    real c_off_ff = 240.0;

    // Charge amplifier: c_fb_ff = c_f (1 + (c_f + c_in) / (a0 c_f)) with the finite gain a0; the
    // default is the ideal amplifier, and the model bench sets it from the measured charge gain
    real c_fb_ff = 160.0;

    // Gain stage: SOUT's step is -stage_gain times OUT's step plus stage_offset_mv, which holds its
    // switch's charge and what OUT moves between the comparator's hold and the stage's reference
    real stage_gain = 4.0;
    real stage_offset_mv = 0.0;

    // Comparator: trip point of SOUT's step and rms decision noise, referred to the sensor in aF
    real trip_mv = 0.0;
    real noise_af = 300.0;
    int  seed = 1;

    string ladder_file;

    initial begin
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            coarse_fc[0][bit_index] = (2.0 ** bit_index) * 50.0 * (swing_p_v - swing_n_v) / 2.0;
            coarse_fc[1][bit_index] = -coarse_fc[0][bit_index];
        end
        coarse_zero_fc[0] = 0.0;
        coarse_zero_fc[1] = 0.0;
        for (int code = 0; code < CODES; code++)
            ladder_v[code] = VDD_DESIGN * (0.3 + 0.4 * code / CODES);
        read_plusargs();
    end

    // Parameters from plusargs

    task automatic read_plusargs();
        real value;
        if ($value$plusargs("c_half_ff=%f", value)) c_half_ff = value;
        if ($value$plusargs("swing_p_v=%f", value)) swing_p_v = value;
        if ($value$plusargs("swing_n_v=%f", value)) swing_n_v = value;
        if ($value$plusargs("coarse_zero_s0_fc=%f", value)) coarse_zero_fc[0] = value;
        if ($value$plusargs("coarse_zero_s1_fc=%f", value)) coarse_zero_fc[1] = value;
        if ($value$plusargs("coarse_s0_b0_fc=%f", value)) coarse_fc[0][0] = value;
        if ($value$plusargs("coarse_s0_b1_fc=%f", value)) coarse_fc[0][1] = value;
        if ($value$plusargs("coarse_s0_b2_fc=%f", value)) coarse_fc[0][2] = value;
        if ($value$plusargs("coarse_s0_b3_fc=%f", value)) coarse_fc[0][3] = value;
        if ($value$plusargs("coarse_s0_b4_fc=%f", value)) coarse_fc[0][4] = value;
        if ($value$plusargs("coarse_s0_b5_fc=%f", value)) coarse_fc[0][5] = value;
        if ($value$plusargs("coarse_s1_b0_fc=%f", value)) coarse_fc[1][0] = value;
        if ($value$plusargs("coarse_s1_b1_fc=%f", value)) coarse_fc[1][1] = value;
        if ($value$plusargs("coarse_s1_b2_fc=%f", value)) coarse_fc[1][2] = value;
        if ($value$plusargs("coarse_s1_b3_fc=%f", value)) coarse_fc[1][3] = value;
        if ($value$plusargs("coarse_s1_b4_fc=%f", value)) coarse_fc[1][4] = value;
        if ($value$plusargs("coarse_s1_b5_fc=%f", value)) coarse_fc[1][5] = value;
        if ($value$plusargs("c_off_ff=%f", value)) c_off_ff = value;
        if ($value$plusargs("c_fb_ff=%f", value)) c_fb_ff = value;
        if ($value$plusargs("stage_gain=%f", value)) stage_gain = value;
        if ($value$plusargs("stage_offset_mv=%f", value)) stage_offset_mv = value;
        if ($value$plusargs("trip_mv=%f", value)) trip_mv = value;
        if ($value$plusargs("noise_af=%f", value)) noise_af = value;
        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("ladder=%s", ladder_file)) read_ladder(ladder_file);
    endtask

    // Ladder file: one line per code, "code volts", every code once
    task automatic read_ladder(string path);
        int file, count, code, lines;
        real volts;
        bit seen [CODES];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "wicaptrim_model: cannot open ladder file %s", path);
        lines = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f\n", code, volts);
            if (count == 2) begin
                if (code < 0 || code >= CODES || seen[code])
                    $fatal(1, "wicaptrim_model: ladder file %s has code %0d out of place", path, code);
                ladder_v[code] = volts;
                seen[code] = 1'b1;
                lines++;
            end else if (count != -1) begin
                $fatal(1, "wicaptrim_model: unreadable line in ladder file %s", path);
            end
        end
        $fclose(file);
        if (lines != CODES) $fatal(1, "wicaptrim_model: ladder file %s has %0d codes, not %0d", path, lines, CODES);
    endtask

    // Charges in fC (fF times V), figures in fF of mismatch on the positive half

    function automatic real sensor_fc(real mismatch);
        real half_diff_ff = mismatch * 1000.0 / 2.0;
        return (c_half_ff + half_diff_ff) * swing_p_v + (c_half_ff - half_diff_ff) * swing_n_v;
    endfunction

    function automatic real coarse_charge_fc(logic side, logic [5:0] code);
        real charge = coarse_zero_fc[side];
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index]) charge += coarse_fc[side][bit_index];
        return charge;
    endfunction

    function automatic real fine_charge_fc(logic [9:0] code);
        return c_off_ff * (ladder_v[code] - ladder_v[MIDSCALE]);
    endfunction

    function automatic real fine_ff(logic [9:0] code);
        return fine_charge_fc(code) / swing_p_v;
    endfunction

    function automatic real net_fc(real mismatch, logic side, logic [5:0] coarse_code, logic [9:0] fine_code);
        return sensor_fc(mismatch) + coarse_charge_fc(side, coarse_code) + fine_charge_fc(fine_code);
    endfunction

    // Standard normal draw from the model's own seed (Box-Muller)
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // One decision per sense phase. The comparator is high when SOUT's step is below its trip point,
    // and CMP, its complement, is high above it.
    real step_mv, stage_step_mv;

    initial cmp = 1'b0;

    always @(negedge sck) begin
        real charge_fc, noise_fc;
        charge_fc = net_fc(mismatch_pf, sign, coarse, fine);
        noise_fc = (noise_af > 0.0) ? noise_af / 1000.0 * swing_p_v * normal() : 0.0;
        step_mv = -(charge_fc + noise_fc) / c_fb_ff * 1000.0;
        stage_step_mv = -stage_gain * step_mv + stage_offset_mv;
        cmp <= (stage_step_mv > trip_mv);
    end

    // The readout is SOUT's step, so the residual holds the stage's offset, referred to the sensor
    // through both gains
    function automatic real readout_ff(logic side, logic [5:0] coarse_code, logic [9:0] fine_code);
        return net_fc(mismatch_pf, side, coarse_code, fine_code) / swing_p_v
            + stage_offset_mv / (stage_gain * swing_p_v / c_fb_ff * 1000.0);
    endfunction

    always @(sck or sign or coarse or fine or mismatch_pf) net_ff = readout_ff(sign, coarse, fine);

endmodule
