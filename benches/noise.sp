* Foretune amplifier noise for a Leeson estimate at code 63

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}

* Enable high, every code bit high
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive
Vcode c_src 0 {vdd}
Xc c_src code vdd 0 pin_drive

* Loop opened at fb_in as in the loop bench
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref res irep foretune_mirror
Xamp vdd 0 ready irep res fb_in fb_out foretune_amp
Xbank vdd 0 en res code code code code code code foretune_bank
Xbaw res 0 baw_resonator
Xpad res 0 pad_load
Xsq vdd 0 en fb_out clk foretune_squarer
Xdiv clk vdd 0 div_input
Xbias_r vdd 0 en iref_r ready_r foretune_bias
Xmirror_r vdd 0 en iref_r res_r irep_r foretune_mirror
Xamp_r vdd 0 ready_r irep_r res_r fb_out fb_out_r foretune_amp
Xbank_r vdd 0 en res_r code code code code code code foretune_bank
Xbaw_r res_r 0 baw_resonator
Xpad_r res_r 0 pad_load
Xsq_r vdd 0 en fb_out_r clk_r foretune_squarer
Xdiv_r clk_r vdd 0 div_input
Vinj fb_in 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op

* Locate fp and the loaded Q
ac lin 1401 2.09e9 2.16e9
let t = v(fb_out) / v(fb_in)
wrdata noise_loop.txt t

* Open-loop noise density on the tank
noise v(res) vinj lin 281 2.09e9 2.16e9
setplot noise1
wrdata noise.txt onoise_spectrum

* Carrier amplitude on res assumed for the estimate, from the start-up bench at typical
echo amplitude > noise_amplitude.txt
echo 0.40 >> noise_amplitude.txt
.endc

.end
