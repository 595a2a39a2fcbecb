* Foretune oscillator top level

.subckt foretune_osc vdd vss en code0 code1 code2 code3 code4 code5 res clk div_out
Xbias vdd vss en iref ready foretune_bias
Xmirror vdd vss en iref res ib s1 s2 vbn foretune_mirror
Xamp vdd vss ready res fb fb ib s1 s2 foretune_amp
Xbank vdd vss en res code0 code1 code2 code3 code4 code5 foretune_bank
Xsq vdd vss en res clk foretune_squarer
Xdiv vdd vss en clk div_out foretune_div15

* Loop join, estimate
Cfb fb vss 10f $ estimate, about 50 um of metal2 from fb_out round to fb_in
.ends foretune_osc
