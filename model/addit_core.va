`include "disciplines.vams"
`include "constants.vams"

// cubic core: Eq. 7 of the E-band sextupler paper, with its A set by Vos through Eq. 8
module addit_core_va(vdd, vss, d1p, d1n, vb1, vb2, c3p, c3n, tail, tailb, ibc, enb);
    inout vdd, vss, d1p, d1n, vb1, vb2, c3p, c3n, tail, tailb, ibc, enb;
    electrical vdd, vss, d1p, d1n, vb1, vb2, c3p, c3n, tail, tailb, ibc, enb;
    electrical power, quad;

    // null of f0 and the detector's own Vos at the same drive, from the core testbench
    parameter real a_null = 0.75 from (0:inf);
    parameter real vos_null = 0.22 from (0:inf);
    parameter real vos_fit = 0.215 from (0:inf);
    // the operating frequency, at which the quadrature terms below hold their fitted angle
    parameter real f_design = 12.5e9 from (0:inf);
    // the drive's power is averaged over tau_power, which leaves 1/(4 pi f tau) of its 2f0 ripple
    parameter real tau_power = 1e-9 from (0:inf);

    // fitted
    parameter real nu = 1 from (0:inf);
    parameter real mu = 0 from [0:inf);
    parameter real i_third = 2e-3 from [0:inf);
    parameter real i_fifth = 0;
    parameter real mu_fifth = 0 from [0:inf);
    parameter real theta_slope = 0;
    parameter real k_slope = 1 from (0:inf);
    parameter real c_feed = 0 from [0:inf);
    parameter real phi_feed = 0;
    parameter real c_c3 = 50e-15 from [0:inf);
    parameter real i_tail = 6.3e-3 from [0:inf);

    real on, drive, quadrature, vos, a_tuned, scale, scale_fifth, u, q, r2, third, fifth, turn, signal, omega;

    analog begin
        on = V(ibc, vss);
        drive = V(d1p, d1n);
        omega = 2 * `M_PI * f_design;

        // the drive's quadrature, -(d drive/dt) / omega, on a node of its own (1 ohm to a current
        // of that size), so that no time derivative sits inside the nonlinear terms below
        I(quad) <+ V(quad);
        I(quad) <+ ddt(drive) / omega;
        quadrature = V(quad);

        // amplitude the bias is tuned for, A = a_null (Vos / vos_null)^nu, with a 1 mV knee at zero
        vos = 0.5 * (V(vb1, vb2) + sqrt(V(vb1, vb2) * V(vb1, vb2) + 1e-6));
        a_tuned = a_null * pow((vos + 1e-4) / vos_null, nu);

        // a smaller drive steers less of the tail, so the current scale follows Vos, which tracks
        // the drive; at the fitted drive the scale is one
        scale = pow((vos + 1e-4) / vos_fit, mu);
        scale_fifth = pow((vos + 1e-4) / vos_fit, mu_fifth);

        // bounded beyond twice the tuned drive, where the tail current runs out
        u = drive / a_tuned;
        u = u / pow(1 + pow(u / 2, 10), 0.1);
        q = quadrature / a_tuned;
        q = q / pow(1 + pow(q / 2, 10), 0.1);

        // r^2 = (A / a_tuned)^2 from the drive's mean power, 2 <drive^2> = A^2, bounded as u is, so
        // that a drive with the bias still off (a_tuned near zero) stays finite
        I(power) <+ V(power) - drive * drive;
        I(power) <+ ddt(tau_power * V(power));
        r2 = 2 * V(power) / (a_tuned * a_tuned);
        r2 = r2 / pow(1 + pow(r2 / 4, 10), 0.1);

        // Chebyshev terms: third gives cos 3x and fifth cos 5x for u = cos x. The f0 that third
        // leaves off the null, 3 (r^2 - 1) u, is turned by theta_slope and scaled by k_slope,
        // because the quad's f0 current is neither in phase with its drive nor tied to its 3f0
        third = 4 * u * u * u - 3 * u;
        fifth = 16 * pow(u, 5) - 20 * u * u * u + 5 * u;
        turn = 3 * (r2 - 1) * ((k_slope * cos(theta_slope) - 1) * u + k_slope * sin(theta_slope) * q);
        signal = on * (-scale * i_third * (third + turn) + scale_fifth * i_fifth * fifth);

        I(c3p, vss) <+ on * i_tail / 2 + signal / 2;
        I(c3n, vss) <+ on * i_tail / 2 - signal / 2;

        // f0 that no Vos removes: base-collector feedthrough left by the neutralizers, a capacitance
        // at phi_feed = 0, turned by phi_feed
        I(c3p, c3n) <+ c_feed * omega * (sin(phi_feed) * drive - cos(phi_feed) * quadrature);

        I(c3p, vss) <+ ddt(c_c3 * V(c3p, vss));
        I(c3n, vss) <+ ddt(c_c3 * V(c3n, vss));

        // the 2f0 tail inductor between tail and tailb needs a DC path
        I(tail, vss) <+ V(tail, vss) * 1e-6;
        I(tailb, vss) <+ V(tailb, vss) * 1e-6;
    end
endmodule
