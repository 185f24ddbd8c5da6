`include "disciplines.vams"

// output pair: a differential pair that steers i_limit into the output tank, driven from c3
// through the pole of its base network
module addit_output_va(vdd, vss, c3p, c3n, outp, outn, ibo, enb);
    inout vdd, vss, c3p, c3n, outp, outn, ibo, enb;
    electrical vdd, vss, c3p, c3n, outp, outn, ibo, enb;
    electrical base;

    parameter real i_bias = 9.5e-3 from [0:inf);
    parameter real c_out = 97e-15 from [0:inf);

    // fitted
    parameter real i_limit = 17e-3 from (0:inf);
    parameter real v_limit = 0.25 from (0:inf);
    parameter real tau_in = 4e-12 from [0:inf);

    real on, signal;

    analog begin
        on = V(ibo, vss);

        // differential base voltage, unit conductance to c3 and tau_in of capacitance
        I(base) <+ V(base) - V(c3p, c3n);
        I(base) <+ ddt(tau_in * V(base));
        signal = i_limit * tanh(V(base) / v_limit);

        I(outp, vss) <+ on * (i_bias + signal) / 2;
        I(outn, vss) <+ on * (i_bias - signal) / 2;
        I(outp, vss) <+ ddt(c_out * V(outp, vss));
        I(outn, vss) <+ ddt(c_out * V(outn, vss));
    end
endmodule
