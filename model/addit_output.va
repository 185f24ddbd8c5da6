`include "disciplines.vams"

// output pair: a differential pair that steers i_limit into the output tank, its bases driven from
// c3 through the coupling capacitors of the schematic, so that the network's 2f0 trap across the
// bases acts on them as it does on the transistors
module addit_output_va(vdd, vss, c3p, c3n, outp, outn, bp, bn, ibo, enb);
    inout vdd, vss, c3p, c3n, outp, outn, bp, bn, ibo, enb;
    electrical vdd, vss, c3p, c3n, outp, outn, bp, bn, ibo, enb;

    // the schematic's coupling capacitors (9 um square MIM) and base bias legs
    parameter real c_couple = 123e-15 from (0:inf);
    parameter real r_base = 430 from (0:inf);
    parameter real i_bias = 9.5e-3 from [0:inf);
    parameter real c_out = 97e-15 from [0:inf);

    // fitted
    parameter real i_limit = 17e-3 from (0:inf);
    parameter real v_limit = 0.25 from (0:inf);
    parameter real c_base = 40e-15 from [0:inf);
    // the pair's transit lag, which takes its 5f0 down against its f0
    parameter real tau_pair = 1e-12 from [0:inf);

    // the steering, lagged by tau_pair
    electrical steer;

    real on, signal;

    analog begin
        on = V(ibo, vss);

        I(c3p, bp) <+ ddt(c_couple * V(c3p, bp));
        I(c3n, bn) <+ ddt(c_couple * V(c3n, bn));
        I(bp, vss) <+ ddt(c_base * V(bp, vss)) + V(bp, vss) / r_base;
        I(bn, vss) <+ ddt(c_base * V(bn, vss)) + V(bn, vss) / r_base;

        I(steer) <+ V(steer) - tanh(V(bp, bn) / v_limit);
        I(steer) <+ ddt(tau_pair * V(steer));
        signal = i_limit * V(steer);
        I(outp, vss) <+ on * (i_bias + signal) / 2;
        I(outn, vss) <+ on * (i_bias - signal) / 2;
        I(outp, vss) <+ ddt(c_out * V(outp, vss));
        I(outn, vss) <+ ddt(c_out * V(outn, vss));
    end
endmodule
