// elmtaper behavioural model

`include "constants.vams"
`include "disciplines.vams"

module elmtaper(inp, inn, outp, outn, gain_high, vcm, iref, vcc, gnd);
    inout inp, inn, outp, outn, gain_high, vcm, iref, vcc, gnd;
    electrical inp, inn, outp, outn, gain_high, vcm, iref, vcc, gnd;

    // Defaults are the fit at typical. Gains are in V/V behind r_out, frequencies in Hz.

    // high range
    parameter real gain_h = 6.71 from (0:inf);
    parameter real fp1_h = 102e9 from (0:inf);
    parameter real fp2_h = 102e9 from (0:inf);
    parameter real f0_h = 34.7e9 from (0:inf);
    parameter real q_h = 0.572 from (0:inf);
    parameter real fz_h = 436e9 from (0:inf);
    parameter real tail_h = -0.0022 from (-1:inf);

    // low range
    parameter real gain_l = 2.66 from (0:inf);
    parameter real fp1_l = 31.7e9 from (0:inf);
    parameter real fp2_l = 31.7e9 from (0:inf);
    parameter real f0_l = 43.9e9 from (0:inf);
    parameter real q_l = 0.664 from (0:inf);
    parameter real fz_l = 10.6e9 from (0:inf);
    parameter real tail_l = 0.0085 from (-1:inf);

    // shared
    parameter real tau_tail = 11e-9 from (0:inf);
    parameter real v_range_width = 0.1 from (0:inf);
    parameter real tau_cm = 10e-9 from (0:inf);
    parameter real r_term = 50 from (0:inf);
    parameter real r_out = 17.5 from (0:inf);
    parameter real i_supply = 57e-3 from [0:inf);
    parameter real r_iref = 15.3e3 from (0:inf);

    // high range chain
    electrical pole1_h, zero_h, pole2_h, pair_h, slope_h, tail_node_h;

    // low range chain
    electrical pole1_l, zero_l, pole2_l, pair_l, slope_l, tail_node_l;

    // output common mode
    electrical cm;

    real vin, vout_h, vout_l, select, vdiff;

    analog begin
        // input termination to vcc
        I(inp, vcc) <+ V(inp, vcc) / r_term;
        I(inn, vcc) <+ V(inn, vcc) / r_term;

        vin = V(inp, inn);

        // Each internal node carries a signal as a voltage. Its contributions sum to
        // zero, so V(node) plus its own ddt terms equals the drive.

        // high range: first pole, zero, second pole, pair
        I(pole1_h) <+ V(pole1_h) - vin;
        I(pole1_h) <+ ddt(V(pole1_h)) / (`M_TWO_PI * fp1_h);
        I(zero_h) <+ V(zero_h) - V(pole1_h) - ddt(V(pole1_h)) / (`M_TWO_PI * fz_h);
        I(pole2_h) <+ V(pole2_h) - V(zero_h);
        I(pole2_h) <+ ddt(V(pole2_h)) / (`M_TWO_PI * fp2_h);
        I(slope_h) <+ V(slope_h) - ddt(V(pair_h));
        I(pair_h) <+ V(pair_h) - V(pole2_h);
        I(pair_h) <+ V(slope_h) / (`M_TWO_PI * f0_h * q_h);
        I(pair_h) <+ ddt(V(slope_h)) / pow(`M_TWO_PI * f0_h, 2);

        // high range thermal doublet
        I(tail_node_h) <+ V(tail_node_h) - V(pair_h);
        I(tail_node_h) <+ ddt(tau_tail * V(tail_node_h));
        vout_h = gain_h * (V(pair_h) + tail_h * V(tail_node_h)) / (1 + tail_h);

        // low range: first pole, zero, second pole, pair
        I(pole1_l) <+ V(pole1_l) - vin;
        I(pole1_l) <+ ddt(V(pole1_l)) / (`M_TWO_PI * fp1_l);
        I(zero_l) <+ V(zero_l) - V(pole1_l) - ddt(V(pole1_l)) / (`M_TWO_PI * fz_l);
        I(pole2_l) <+ V(pole2_l) - V(zero_l);
        I(pole2_l) <+ ddt(V(pole2_l)) / (`M_TWO_PI * fp2_l);
        I(slope_l) <+ V(slope_l) - ddt(V(pair_l));
        I(pair_l) <+ V(pair_l) - V(pole2_l);
        I(pair_l) <+ V(slope_l) / (`M_TWO_PI * f0_l * q_l);
        I(pair_l) <+ ddt(V(slope_l)) / pow(`M_TWO_PI * f0_l, 2);

        // low range thermal doublet
        I(tail_node_l) <+ V(tail_node_l) - V(pair_l);
        I(tail_node_l) <+ ddt(tau_tail * V(tail_node_l));
        vout_l = gain_l * (V(pair_l) + tail_l * V(tail_node_l)) / (1 + tail_l);

        // range select around half the supply
        select = 1 / (1 + limexp(-(V(gain_high, gnd) - V(vcc, gnd) / 2) / v_range_width));
        vdiff = select * vout_h + (1 - select) * vout_l;

        // common mode follows vcm
        I(cm) <+ V(cm) - V(vcm, gnd);
        I(cm) <+ ddt(tau_cm * V(cm));

        // outputs
        I(outp, gnd) <+ (V(outp, gnd) - V(cm) - vdiff / 2) / r_out;
        I(outn, gnd) <+ (V(outn, gnd) - V(cm) + vdiff / 2) / r_out;

        // supply and reference
        I(vcc, gnd) <+ i_supply;
        I(iref, gnd) <+ V(iref, gnd) / r_iref;
    end
endmodule
