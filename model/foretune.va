// Foretune oscillator model

`include "constants.vams"
`include "disciplines.vams"

// BAW resonator, Butterworth-Van-Dyke
// The series resonance drifts linearly with temperature; Lm is held and Cm
// follows, so the drift reaches fp through the motional branch alone.
module foretune_baw(top, bot);
  inout top, bot;
  electrical top, bot, mid;
  branch (top, mid) motional;

  parameter real rm = 1.5 from (0:inf);
  parameter real cm = 45e-15 from (0:inf);
  parameter real c0 = 1e-12 from (0:inf);
  parameter real fs = 2.1e9 from (0:inf);
  parameter real drift = -20e-6;
  parameter real tnom = 27.0;

  real lm, fs_now, cm_now;

  analog begin
    lm = 1.0 / (pow(`M_TWO_PI * fs, 2) * cm);
    fs_now = fs * (1.0 + drift * ($temperature - `P_CELSIUS0 - tnom));
    cm_now = 1.0 / (pow(`M_TWO_PI * fs_now, 2) * lm);

    V(motional) <+ rm * I(motional) + lm * ddt(I(motional));
    I(mid, bot) <+ cm_now * ddt(V(mid, bot));
    I(top, bot) <+ c0 * ddt(V(top, bot));
  end
endmodule

// Capacitor bank, C(code) = c_fixed + sum of b_k c_k, with a loss g_k beside each
// c_fixed and g_fixed hold every unit released (code 0); c_k and g_k are what
// bit k adds when it is set. In the drawn bank a released plate couples to its
// bit-5 neighbours, so each lower bit k set together with bit 5 adds c_5k, g_5k.
module foretune_bank(top, code0, code1, code2, code3, code4, code5);
  inout top;
  input code0, code1, code2, code3, code4, code5;
  electrical top, code0, code1, code2, code3, code4, code5;

  // Defaults are the model bench's fit at tt on the drawn bank
  parameter real c_fixed = 2.34949e-13 from [0:inf);
  parameter real g_fixed = 5.17956e-06;
  parameter real c_0 = 6.88642e-15;
  parameter real c_1 = 1.37754e-14;
  parameter real c_2 = 2.75516e-14;
  parameter real c_3 = 5.4151e-14;
  parameter real c_4 = 1.0925e-13;
  parameter real c_5 = 2.18165e-13;
  parameter real g_0 = 2.74803e-06;
  parameter real g_1 = 5.49985e-06;
  parameter real g_2 = 1.1004e-05;
  parameter real g_3 = 2.16303e-05;
  parameter real g_4 = 4.36229e-05;
  parameter real g_5 = 8.70556e-05;
  parameter real c_50 = -3.21825e-16;
  parameter real c_51 = -6.45288e-16;
  parameter real c_52 = -1.28933e-15;
  parameter real c_53 = -1.73582e-15;
  parameter real c_54 = -4.31079e-15;
  parameter real g_50 = -2.47346e-07;
  parameter real g_51 = -4.99942e-07;
  parameter real g_52 = -1.00144e-06;
  parameter real g_53 = -1.34545e-06;
  parameter real g_54 = -3.34296e-06;
  parameter real vth = 0.9;
  parameter real vwidth = 0.02 from (0:inf);

  real b0, b1, b2, b3, b4, b5, c, g;

  analog begin
    // Code bits, smooth across the threshold so that a code change stays continuous
    b0 = 0.5 * (1.0 + tanh((V(code0) - vth) / vwidth));
    b1 = 0.5 * (1.0 + tanh((V(code1) - vth) / vwidth));
    b2 = 0.5 * (1.0 + tanh((V(code2) - vth) / vwidth));
    b3 = 0.5 * (1.0 + tanh((V(code3) - vth) / vwidth));
    b4 = 0.5 * (1.0 + tanh((V(code4) - vth) / vwidth));
    b5 = 0.5 * (1.0 + tanh((V(code5) - vth) / vwidth));

    c = c_fixed + b0 * c_0 + b1 * c_1 + b2 * c_2 + b3 * c_3 + b4 * c_4 + b5 * c_5
        + b5 * (b0 * c_50 + b1 * c_51 + b2 * c_52 + b3 * c_53 + b4 * c_54);
    g = g_fixed + b0 * g_0 + b1 * g_1 + b2 * g_2 + b3 * g_3 + b4 * g_4 + b5 * g_5
        + b5 * (b0 * g_50 + b1 * g_51 + b2 * g_52 + b3 * g_53 + b4 * g_54);

    I(top) <+ g * V(top) + ddt(c * V(top));
  end
endmodule

// Sustaining amplifier, a complex transadmittance from sense to res
// At fp the loop drives res with ym at phase phi against the sensed carrier,
// and the amplifier's own load on res with the loop open is go + j w co. The
// drive saturates at i_limit, which sets the carrier amplitude. The real
// parts act through a band-pass centred on fp (Q of 0.5), because the
// transistors' coupling blocks DC and a negative go at DC would latch res.
// r_hold stands in for the trim that holds res at DC; go is reduced by its
// conductance so that the load at fp stays as fitted.
module foretune_amp(sense, res);
  input sense;
  inout res;
  electrical sense, res, sense_bp, sense_int, res_bp, res_int;

  // Defaults are the model bench's fit at tt on the drawn amplifier; i_limit
  // gives about 0.3 V of carrier at code 0 and is not fitted
  parameter real ym = 0.00610769 from [0:inf);
  parameter real phi = -8.41104 from [-180:180];
  parameter real fp = 2.12677e+09 from (0:inf);
  parameter real go = -2.68348e-05;
  parameter real co = 1.88405e-13;
  parameter real i_limit = 0.15e-3 from (0:inf);
  parameter real r_hold = 1e6 from (0:inf);
  parameter real q_band = 0.5 from (0:inf);

  real w0, gm_real, c_quad, g_scale;

  analog begin
    w0 = `M_TWO_PI * fp;
    gm_real = ym * cos(phi * `M_PI / 180.0);
    c_quad = ym * sin(phi * `M_PI / 180.0) / w0;
    g_scale = 1e-3;

    // Band-pass of the sensed carrier and of res, unity gain at fp
    I(sense_bp) <+ g_scale * (ddt(V(sense_bp)) / w0 - (V(sense) - V(sense_bp)) / q_band + V(sense_int));
    I(sense_int) <+ g_scale * (ddt(V(sense_int)) / w0 - V(sense_bp));
    I(res_bp) <+ g_scale * (ddt(V(res_bp)) / w0 - (V(res) - V(res_bp)) / q_band + V(res_int));
    I(res_int) <+ g_scale * (ddt(V(res_int)) / w0 - V(res_bp));

    // Loop drive into res, limited
    I(res) <+ -i_limit * tanh((gm_real * V(sense_bp) + c_quad * ddt(V(sense_bp))) / i_limit);

    // Own load on res and the DC hold
    I(res) <+ (go - 1.0 / r_hold) * V(res_bp) + co * ddt(V(res)) + V(res) / r_hold;
  end
endmodule
