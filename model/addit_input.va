`include "disciplines.vams"

// input pair: terminated legs, a tanh transconductor into the f0 tank at d1
module addit_input_va(vdd, vss, inp, inn, d1p, d1n, ibin, enb);
    inout vdd, vss, inp, inn, d1p, d1n, ibin, enb;
    electrical vdd, vss, inp, inn, d1p, d1n, ibin, enb;

    // termination and tap of the schematic
    parameter real r_leg = 50 from (0:inf);
    parameter real tap = 0.75 from (0:1];

    // fitted
    parameter real i_tail = 4.4e-3 from (0:inf);
    parameter real v_limit = 0.1 from (0:inf);
    parameter real c_d1 = 150e-15 from [0:inf);
    // the core's input resistance across d1, which sets the f0 tank's width
    parameter real r_d1 = 1e9 from (0:inf);

    real on, v_in, steer;

    analog begin
        I(inp, vss) <+ V(inp, vss) / r_leg;
        I(inn, vss) <+ V(inn, vss) / r_leg;

        // the bias line carries the share of full current, 0 to 1 V
        on = V(ibin, vss);
        v_in = tap * V(inp, inn);
        steer = tanh(v_in / v_limit);

        I(d1p, vss) <+ on * i_tail / 2 * (1 + steer);
        I(d1n, vss) <+ on * i_tail / 2 * (1 - steer);
        I(d1p, vss) <+ ddt(c_d1 * V(d1p, vss));
        I(d1p, d1n) <+ V(d1p, d1n) / r_d1;
        I(d1n, vss) <+ ddt(c_d1 * V(d1n, vss));
    end
endmodule
