`include "disciplines.vams"

// cubic core: Eq. 7 of the E-band sextupler paper, with its A set by Vos through Eq. 8
module addit_core_va(vdd, vss, d1p, d1n, vb1, vb2, c3p, c3n, tail, tailb, ibc, enb);
    inout vdd, vss, d1p, d1n, vb1, vb2, c3p, c3n, tail, tailb, ibc, enb;
    electrical vdd, vss, d1p, d1n, vb1, vb2, c3p, c3n, tail, tailb, ibc, enb;

    // null of f0 and the detector's own Vos at the same drive, from the core testbench
    parameter real a_null = 0.75 from (0:inf);
    parameter real vos_null = 0.22 from (0:inf);
    parameter real vos_fit = 0.215 from (0:inf);

    // fitted
    parameter real nu = 1 from (0:inf);
    parameter real mu = 0 from [0:inf);
    parameter real i_third = 2e-3 from [0:inf);
    parameter real i_fifth = 0;
    parameter real c_feed = 0;
    parameter real c_c3 = 50e-15 from [0:inf);
    parameter real i_tail = 6.3e-3 from [0:inf);

    real on, drive, vos, a_tuned, scale, u, third, fifth, signal;

    analog begin
        on = V(ibc, vss);
        drive = V(d1p, d1n);

        // amplitude the bias is tuned for, A = a_null (Vos / vos_null)^nu, with a 1 mV knee at zero
        vos = 0.5 * (V(vb1, vb2) + sqrt(V(vb1, vb2) * V(vb1, vb2) + 1e-6));
        a_tuned = a_null * pow((vos + 1e-4) / vos_null, nu);

        // a smaller drive steers less of the tail, so the current scale follows Vos, which tracks
        // the drive; at the fitted drive the scale is one
        scale = pow((vos + 1e-4) / vos_fit, mu);

        // bounded beyond twice the tuned drive, where the tail current runs out
        u = drive / a_tuned;
        u = u / pow(1 + pow(u / 2, 10), 0.1);

        // Chebyshev terms: third gives cos 3x and fifth cos 5x for u = cos x
        third = 4 * u * u * u - 3 * u;
        fifth = 16 * pow(u, 5) - 20 * u * u * u + 5 * u;
        signal = on * scale * (i_third * third + i_fifth * fifth);

        I(c3p, vss) <+ on * i_tail / 2 + signal / 2;
        I(c3n, vss) <+ on * i_tail / 2 - signal / 2;

        // f0 that no Vos removes: base-collector feedthrough left by the neutralizers
        I(c3p, c3n) <+ c_feed * ddt(drive);

        I(c3p, vss) <+ ddt(c_c3 * V(c3p, vss));
        I(c3n, vss) <+ ddt(c_c3 * V(c3n, vss));

        // the 2f0 tail inductor between tail and tailb needs a DC path
        I(tail, vss) <+ V(tail, vss) * 1e-6;
        I(tailb, vss) <+ V(tailb, vss) * 1e-6;
    end
endmodule
