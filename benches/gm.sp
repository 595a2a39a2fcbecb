* Foretune stage-1 transconductance

.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive

* Bias, mirror and amplifier
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref res irep foretune_mirror
Xamp vdd 0 ready irep res fb_in fb_out foretune_amp
Xsq vdd 0 en fb_out clk foretune_squarer
Xdiv clk vdd 0 div_input

* Drain at AC ground, DC left free
Vsense res res_ac 0
Cshort res_ac 0 1u

Vinj fb_in 0 dc 0 ac 1

.control
op
let vres = v(res)
echo "vres_v = $&vres"

* Measure where the coupling network passes the signal
ac lin 1 100e6 100e6
let gm = -real(i(vsense) / v(xamp.g1))
echo "gm = $&gm"
.endc

.end
