`include "disciplines.vams"
`include "constants.vams"

// enable, bias start-up and the envelope detector that sets Vos
module addit_detector_va(vdd, vss, d1p, d1n, iref, en, enb, vb1, vb2, ibin, ibc, ibo);
    inout vdd, vss, d1p, d1n, iref, en, enb, vb1, vb2, ibin, ibc, ibo;
    electrical vdd, vss, d1p, d1n, iref, en, enb, vb1, vb2, ibin, ibc, ibo;
    electrical bias, envelope;

    parameter real v_enable_width = 0.05 from (0:inf);
    parameter real r_drive = 100 from (0:inf);
    parameter real r_reference = 6e3 from (0:inf);
    parameter real v_drop = 0.3;

    // fitted
    parameter real tau_bias = 1e-9 from (0:inf);
    parameter real seed = 1e-3 from (0:1];
    parameter real tau_envelope = 1.5e-9 from (0:inf);
    parameter real a_zero = 0.75 from (0:inf);
    parameter real vos_zero = 0.215;
    parameter real vos_slope = 0.34;
    parameter real vos_curve = 0;
    parameter real i_rest = 1e-3;

    real enable, drive, rectified, amplitude, vos;

    analog begin
        enable = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / v_enable_width));
        I(enb, vss) <+ (V(enb, vss) - V(vdd, vss) * (1 - enable)) / r_drive;
        I(iref, vss) <+ V(iref, vss) / r_reference;

        // bias start-up: the mirrors and bias lines feed themselves, so the share of full current b
        // grows as tau db/dt = (b + seed)(1 - b) while EN is high and decays as tau db/dt = -b
        I(bias) <+ ddt(tau_bias * V(bias));
        I(bias) <+ (1 - enable) * V(bias) - enable * (V(bias) + seed) * (1 - V(bias));

        I(ibin, vss) <+ (V(ibin, vss) - V(bias)) / r_drive;
        I(ibc, vss) <+ (V(ibc, vss) - V(bias)) / r_drive;
        I(ibo, vss) <+ (V(ibo, vss) - V(bias)) / r_drive;

        // mean of the rectified drive, 2 A / pi for a sine; a smooth absolute value, because
        // abs() adds even harmonics at a coarse step
        drive = V(d1p, d1n);
        rectified = sqrt(drive * drive + 1e-6) - 1e-3;
        I(envelope) <+ V(envelope) - rectified;
        I(envelope) <+ ddt(tau_envelope * V(envelope));
        amplitude = `M_PI / 2 * V(envelope);

        vos = V(bias) * (vos_zero + vos_slope * (amplitude - a_zero)
            + vos_curve * (amplitude - a_zero) * (amplitude - a_zero));
        I(vb1, vss) <+ (V(vb1, vss) - V(vdd, vss) + v_drop) / r_drive;
        I(vb2, vss) <+ (V(vb2, vss) - V(vdd, vss) + v_drop + vos) / r_drive;

        I(vdd, vss) <+ V(bias) * i_rest;
    end
endmodule
