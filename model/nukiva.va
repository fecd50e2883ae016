// Nukiva behavioural model

`include "constants.vams"
`include "disciplines.vams"

module nukiva(vdd, vss, inp, inn, vref, out, pd, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss;
    input inp, inn, vref, pd;
    input trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    output out;
    electrical vdd, vss, inp, inn, vref, out, pd;
    electrical trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical stage1, stage2;

    // Signal path
    parameter real gain1 = 50.0 from (0:inf);
    parameter real gain2 = 2.0 from (0:inf);
    parameter real pole1_hz = 30e3 from (0:inf);
    parameter real pole2_hz = 80e3 from (0:inf);
    parameter real cmrr_db = 100.0;
    parameter real vcm_nominal = 0.3;
    parameter real rout = 10e3 from (0:inf);
    parameter real rout_off = 1e9 from (0:inf);
    parameter real swing_margin = 0.05 from [0:inf);

    // Supply
    parameter real supply_on = 10e-6 from [0:inf);
    parameter real supply_off = 1e-9 from [0:inf);

    // Offset against the trim code
    parameter real vos0 = 0.0;
    parameter real gm_id = 25.0 from (0:inf);
    parameter real tail = 1e-6 from (0:inf);
    parameter real span_up = 1.0 from (0:inf);
    parameter real span_down = 1.0 from (0:inf);
    parameter real scale_up = 1.0 from (0:inf);
    parameter real scale_down = 1.0 from (0:inf);
    parameter real up0 = 0.87e-9 from [0:inf);
    parameter real up1 = 1.74e-9 from [0:inf);
    parameter real up2 = 3.48e-9 from [0:inf);
    parameter real up3 = 6.96e-9 from [0:inf);
    parameter real up4 = 13.9e-9 from [0:inf);
    parameter real up5 = 27.8e-9 from [0:inf);
    parameter real up6 = 55.7e-9 from [0:inf);
    parameter real down0 = 0.87e-9 from [0:inf);
    parameter real down1 = 1.74e-9 from [0:inf);
    parameter real down2 = 3.48e-9 from [0:inf);
    parameter real down3 = 6.96e-9 from [0:inf);
    parameter real down4 = 13.9e-9 from [0:inf);
    parameter real down5 = 27.8e-9 from [0:inf);
    parameter real down6 = 55.7e-9 from [0:inf);

    real threshold, off, code, magnitude, negative, dac, span, vos, vdiff, vcm, target, low, high;
    integer b7, b6, b5, b4, b3, b2, b1, b0, m6, m5, m4, m3, m2, m1, m0;

    analog begin
        // Read the logic pins at half the supply
        threshold = V(vdd, vss) / 2;
        off = V(pd, vss) > threshold;
        b7 = V(trim7, vss) > threshold;
        b6 = V(trim6, vss) > threshold;
        b5 = V(trim5, vss) > threshold;
        b4 = V(trim4, vss) > threshold;
        b3 = V(trim3, vss) > threshold;
        b2 = V(trim2, vss) > threshold;
        b1 = V(trim1, vss) > threshold;
        b0 = V(trim0, vss) > threshold;

        // Decode two's complement to sign and magnitude, -128 saturated
        code = -128 * b7 + 64 * b6 + 32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;
        magnitude = abs(code);
        if (magnitude > 127)
            magnitude = 127;
        negative = b7;
        if (off) begin
            magnitude = 0;
            negative = 0;
        end
        m6 = floor(magnitude / 64) > 0.5;
        m5 = floor(magnitude / 32) - 2 * floor(magnitude / 64) > 0.5;
        m4 = floor(magnitude / 16) - 2 * floor(magnitude / 32) > 0.5;
        m3 = floor(magnitude / 8) - 2 * floor(magnitude / 16) > 0.5;
        m2 = floor(magnitude / 4) - 2 * floor(magnitude / 8) > 0.5;
        m1 = floor(magnitude / 2) - 2 * floor(magnitude / 4) > 0.5;
        m0 = magnitude - 2 * floor(magnitude / 2) > 0.5;

        // Sum the bit currents of the active side
        if (negative) begin
            dac = m6 * down6 + m5 * down5 + m4 * down4 + m3 * down3 + m2 * down2 + m1 * down1 + m0 * down0;
            span = span_down;
        end else begin
            dac = m6 * up6 + m5 * up5 + m4 * up4 + m3 * up3 + m2 * up2 + m1 * up1 + m0 * up0;
            span = span_up;
        end

        // Offset from the pair's large-signal law
        // The span stretches the atanh toward the flatter law of moderate inversion
        // and leaves its small-signal slope alone.
        vos = (2 / gm_id) * span * atanh(dac / (span * tail));
        if (negative)
            vos = vos0 - scale_down * vos;
        else
            vos = vos0 + scale_up * vos;

        // Input stage: gain1 with its pole, common mode through CMRR
        vdiff = V(inp, inn) + vos;
        vcm = (V(inp, vss) + V(inn, vss)) / 2 - vcm_nominal;
        I(stage1) <+ V(stage1) - gain1 * (vdiff + vcm * pow(10, -cmrr_db / 20));
        I(stage1) <+ ddt(V(stage1)) / (2 * `M_PI * pole1_hz);

        // Difference stage: gain2 with its pole
        I(stage2) <+ V(stage2) - gain2 * V(stage1);
        I(stage2) <+ ddt(V(stage2)) / (2 * `M_PI * pole2_hz);

        // Output about vref, held inside the rails
        low = V(vss) + swing_margin;
        high = V(vdd) - swing_margin;
        target = min(max(V(vref) + V(stage2), low), high);
        if (off)
            I(out, vss) <+ V(out, vss) / rout_off;
        else
            I(out, vss) <+ (V(out) - target) / rout;

        // Supply current
        if (off)
            I(vdd, vss) <+ supply_off;
        else
            I(vdd, vss) <+ supply_on;
    end
endmodule
