* Foretune stage-1 transconductance at the carrier

* KLU solves these operating points and sweeps about an eighth faster
.option klu

.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive

* Bias, mirror and amplifier
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref res ib s1 s2 vbn foretune_mirror
Xamp vdd 0 ready res fb_in fb_out ib s1 s2 foretune_amp
Xsq vdd 0 en res clk foretune_squarer
* The divider is unpowered, so that the operating point is defined. Powered,
* with clk at rest, its dynamic nodes have no DC level, even parked by en, and
* every operating point fell back to gmin stepping. Its gates still load clk.
Xdiv 0 0 0 clk div_out foretune_div15
Xpa div_out 0 pa_input
Cfb fb_out 0 10f $ loop join

* Drain at AC ground, DC left free
Vsense res res_ac 0
Cshort res_ac 0 1u

Vinj fb_in 0 dc 0 ac 1

.control
op
let vres = v(res)
echo "vres_v = $&vres"

* Measure at the carrier
* The source bypass shapes gm well below fp, so only the in-phase part at
* 2.1 GHz is the sustaining gm.
ac lin 1 2.1e9 2.1e9
let y = -i(vsense) / v(xamp.g1)
let gm = real(y)
let gm_phase_deg = ph(y)*180/pi
echo "gm = $&gm"
echo "gm_phase_deg = $&gm_phase_deg"
.endc

.end
