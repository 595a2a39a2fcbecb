* Foretune start-up from enable at codes 0 and 63

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice
.include spice/foretune_osc.spice

* Supplies, the pin drivers on their own so that i(vdd) is the oscillator's
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Enable rises at 10 ns, codes set per run
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Xen en_src en vdrv 0 pin_drive
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Vc5 c5_src 0 0
Xc0 c0_src code0 vdrv 0 pin_drive
Xc1 c1_src code1 vdrv 0 pin_drive
Xc2 c2_src code2 vdrv 0 pin_drive
Xc3 c3_src code3 vdrv 0 pin_drive
Xc4 c4_src code4 vdrv 0 pin_drive
Xc5 c5_src code5 vdrv 0 pin_drive

* Whole oscillator with its resonator and divider load
Xosc vdd 0 en code0 code1 code2 code3 code4 code5 res clk foretune_osc
Xbaw res 0 baw_resonator
Xpad res 0 pad_load
Xdiv clk vdd 0 div_input

* Broken-loop pair for the small-signal prediction, off during the transients
Vpen pen_src 0 0
Xpen pen_src pen vdrv 0 pin_drive
Xbias_p vdrv 0 pen iref_p ready_p foretune_bias
Xmirror_p vdrv 0 pen iref_p res_p irep_p foretune_mirror
Xamp_p vdrv 0 ready_p irep_p res_p fb_in_p fb_out_p foretune_amp
Xbank_p vdrv 0 pen res_p code0 code1 code2 code3 code4 code5 foretune_bank
Xbaw_p res_p 0 baw_resonator
Xpad_p res_p 0 pad_load
Xsq_p vdrv 0 pen fb_out_p clk_p foretune_squarer
Xdiv_p clk_p vdrv 0 div_input
Xbias_q vdrv 0 pen iref_q ready_q foretune_bias
Xmirror_q vdrv 0 pen iref_q res_q irep_q foretune_mirror
Xamp_q vdrv 0 ready_q irep_q res_q fb_out_p fb_out_q foretune_amp
Xbank_q vdrv 0 pen res_q code0 code1 code2 code3 code4 code5 foretune_bank
Xbaw_q res_q 0 baw_resonator
Xpad_q res_q 0 pad_load
Xsq_q vdrv 0 pen fb_out_q clk_q foretune_squarer
Xdiv_q clk_q vdrv 0 div_input
Vinj fb_in_p 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Read the supply for the code pins
op
let supply = v(vdd)
set high = $&supply
destroy all
save v(en) v(res) v(clk) i(vdd)

* Code 0 from a cold start
tran 5p 800n 0 5p
wrdata startup_c00.txt v(en) v(res) v(clk) i(vdd)
destroy all

* Code 63 from a cold start, the resonator empty again
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  alter $pin dc = $high
end
tran 5p 800n 0 5p
wrdata startup_c63.txt v(en) v(res) v(clk) i(vdd)
destroy all

* Small-signal prediction at both codes
save v(fb_in_p) v(fb_out_p)
alter vpen dc = $high
op
ac lin 351 2.09e9 2.16e9
let t = v(fb_out_p) / v(fb_in_p)
wrdata startup_ac_c63.txt t
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  alter $pin dc = 0
end
op
ac lin 351 2.09e9 2.16e9
let t = v(fb_out_p) / v(fb_in_p)
wrdata startup_ac_c00.txt t
.endc

.end
