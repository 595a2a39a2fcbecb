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

  parameter real c_fixed = 1.2e-12 from [0:inf);
  parameter real g_fixed = 0.0;
  parameter real c_0 = 6e-15;
  parameter real c_1 = 12e-15;
  parameter real c_2 = 24e-15;
  parameter real c_3 = 48e-15;
  parameter real c_4 = 96e-15;
  parameter real c_5 = 192e-15;
  parameter real g_0 = 0.0;
  parameter real g_1 = 0.0;
  parameter real g_2 = 0.0;
  parameter real g_3 = 0.0;
  parameter real g_4 = 0.0;
  parameter real g_5 = 0.0;
  parameter real c_50 = 0.0;
  parameter real c_51 = 0.0;
  parameter real c_52 = 0.0;
  parameter real c_53 = 0.0;
  parameter real c_54 = 0.0;
  parameter real g_50 = 0.0;
  parameter real g_51 = 0.0;
  parameter real g_52 = 0.0;
  parameter real g_53 = 0.0;
  parameter real g_54 = 0.0;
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
// realised as gm_real + j w c_quad so it also holds in transient. The drive
// saturates at i_limit, which sets the carrier amplitude. go and co are the
// amplifier's own load on res with the loop open.
module foretune_amp(sense, res);
  input sense;
  inout res;
  electrical sense, res, drive;

  parameter real ym = 4e-3 from [0:inf);
  parameter real phi = 0.0 from [-180:180];
  parameter real fp = 2.12e9 from (0:inf);
  parameter real go = 0.0;
  parameter real co = 0.0;
  parameter real i_limit = 0.3e-3 from (0:inf);
  parameter real r_scale = 1e3 from (0:inf);

  real gm_real, c_quad;

  analog begin
    gm_real = ym * cos(phi * `M_PI / 180.0);
    c_quad = ym * sin(phi * `M_PI / 180.0) / (`M_TWO_PI * fp);

    // Linear drive on an internal node, in volts per r_scale amperes
    I(drive) <+ V(drive) / r_scale - (gm_real * V(sense) + c_quad * ddt(V(sense)));

    I(res) <+ -i_limit * tanh(V(drive) / r_scale / i_limit);
    I(res) <+ go * V(res) + co * ddt(V(res));
  end
endmodule
