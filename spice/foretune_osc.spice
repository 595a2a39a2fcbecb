* Foretune oscillator top level

* The loop leaves the block at fb_out and returns at fb_in. The level above
* joins the two pins with a plain wire, which keeps a test point for
* loop-gain measurement in the closed circuit.
.subckt foretune_osc vdd vss en code0 code1 code2 code3 code4 code5 res clk fb_out fb_in
Xbias vdd vss en iref ready foretune_bias
Xmirror vdd vss en iref res irep foretune_mirror
Xamp vdd vss ready irep res fb_in fb_out foretune_amp
Xbank vdd vss en res code0 code1 code2 code3 code4 code5 foretune_bank
Xsq vdd vss en fb_out clk foretune_squarer
.ends foretune_osc
