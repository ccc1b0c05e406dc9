`include "constants.vams"
`include "disciplines.vams"

module vco(vdd, vss, en, b0, b1, b2, b3, b4, vctrlp, vctrln, out);
    inout vdd, vss;
    input en, b0, b1, b2, b3, b4, vctrlp, vctrln;
    output out;
    electrical vdd, vss, en, b0, b1, b2, b3, b4, vctrlp, vctrln, out;
    electrical phase;

    parameter integer stages = 4 from [1:inf);

    // defaults are near the typical corner, and the model bench writes each corner's own fit

    // coarse dac
    parameter real i_u = 0.87e-6 from (0:inf);
    parameter real n_0 = 35.7 from (0:inf);

    // fine block
    parameter real i_f0 = 2.67e-6;
    parameter real q_f = 0.925 from [0:inf);
    parameter real v_f = 0.241 from [0:inf);
    parameter real k_f = 0.186 from [0:inf);

    // coded floor, share of i_c on b2 to b4
    // unbounded, because the fit reads them from the fine block's own currents, and a wrong
    // dac makes one negative, which the model must still run with
    parameter real f_4 = 0.0094;
    parameter real f_8 = 0.0188;
    parameter real f_16 = 0.0375;

    // degeneration conductance at code 0 and the weight of each code bit
    parameter real g_0 = 20.7e-6 from (0:inf);
    parameter real g_1 = 3.84e-6 from [0:inf);
    parameter real g_2 = 7.69e-6 from [0:inf);
    parameter real g_4 = 15.4e-6 from [0:inf);
    parameter real g_8 = 31.3e-6 from [0:inf);
    parameter real g_16 = 63.2e-6 from [0:inf);

    // load diode half, ring scale
    parameter real i_spec = 1.83e-6 from (0:inf);
    parameter real v_th = 0.36;
    parameter real v_s = 0.067 from (0:inf);
    parameter real i_d0 = 4.7e-6 from (0:inf);

    // coded diode fingers, width over the code 0 diode on b2 to b4
    parameter real d_4 = 0.075 from [0:inf);
    parameter real d_8 = 0.15 from [0:inf);
    parameter real d_16 = 0.3 from [0:inf);

    // node capacitance
    parameter real c_0 = 35e-15;
    parameter real c_b = 0;
    parameter real c_d = 0;
    parameter real c_w = 0;

    // fitted span of the fine control
    parameter real v_d_low = -0.25;
    parameter real v_d_high = 0.25;

    // pins
    parameter real logic_width = 0.02 from (0:inf);
    parameter real edge_width = 0.05 from (0:inf);

    real supply, enable, bit0, bit1, bit2, bit3, bit4, code, i_c, i_t0, g_d, g, v_d, i_t, width, inversion_root, v_sw, c_eff, f;

    analog function real logic;
        input level, threshold, width;
        real level, threshold, width;
        logic = 1 / (1 + exp(-(level - threshold) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);
        enable = logic(V(en, vss), supply / 2, logic_width);
        bit0 = logic(V(b0, vss), supply / 2, logic_width);
        bit1 = logic(V(b1, vss), supply / 2, logic_width);
        bit2 = logic(V(b2, vss), supply / 2, logic_width);
        bit3 = logic(V(b3, vss), supply / 2, logic_width);
        bit4 = logic(V(b4, vss), supply / 2, logic_width);
        code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4;

        i_c = i_u * (n_0 + code);

        i_t0 = i_f0 + (q_f + f_4 * bit2 + f_8 * bit3 + f_16 * bit4) * i_c;
        g_d = g_0 + g_1 * bit0 + g_2 * bit1 + g_4 * bit2 + g_8 * bit3 + g_16 * bit4;
        g = 1 / (1 / g_d + v_f / i_c);
        // the capacitance law is fitted inside the span only, so the control is held to it
        v_d = min(max(V(vctrlp, vctrln), v_d_low), v_d_high);
        i_t = i_t0 + g * v_d * (1 - k_f * pow(g * v_d / i_t0, 2));

        width = 1 + d_4 * bit2 + d_8 * bit3 + d_16 * bit4;
        inversion_root = sqrt((i_d0 + i_t / width) / i_spec);
        v_sw = v_th + v_s * (inversion_root + ln(1 - exp(-inversion_root)));

        c_eff = c_0 + c_w * (width - 1) + (i_c + i_t) * (c_b / (i_c - width * i_d0) + c_d / (width * i_d0 + i_t));
        f = enable * (i_c + i_t) / (2 * stages * c_eff * v_sw);

        // the phase has no dc path, so it is held at zero until the transient starts
        if (analysis("static") || $abstime <= 0)
            V(phase) <+ 0;
        else
            I(phase) <+ ddt(V(phase)) - f;

        V(out, vss) <+ supply * enable * 0.5 * (1 + tanh(sin(2 * `M_PI * V(phase)) / edge_width));
    end
endmodule
