* Foretune oscillator top level

.subckt foretune_osc vdd vss en code0 code1 code2 code3 code4 code5 res clk
Xbias vdd vss en iref ready foretune_bias
Xmirror vdd vss en iref res irep foretune_mirror
Xamp vdd vss ready irep res fb fb foretune_amp
Xbank vdd vss en res code0 code1 code2 code3 code4 code5 foretune_bank
Xsq vdd vss en fb clk foretune_squarer
.ends foretune_osc
