`include "disciplines.vams"

// output pair: a transconductor from c3 into the output tank that compresses at i_limit
module addit_output_va(vdd, vss, c3p, c3n, outp, outn, ibo, enb);
    inout vdd, vss, c3p, c3n, outp, outn, ibo, enb;
    electrical vdd, vss, c3p, c3n, outp, outn, ibo, enb;

    parameter real i_bias = 8e-3 from [0:inf);
    parameter real c_out = 80e-15 from [0:inf);

    // fitted
    parameter real g_m = 30e-3 from (0:inf);
    parameter real i_limit = 20e-3 from (0:inf);

    real on, signal;

    analog begin
        on = V(ibo, vss);
        signal = i_limit * tanh(g_m * V(c3p, c3n) / i_limit);

        I(outp, vss) <+ on * (i_bias + signal) / 2;
        I(outn, vss) <+ on * (i_bias - signal) / 2;
        I(outp, vss) <+ ddt(c_out * V(outp, vss));
        I(outn, vss) <+ ddt(c_out * V(outn, vss));
    end
endmodule
