* Foretune amplifier admittances at fp, for the model fit

* KLU solves these operating points and sweeps about an eighth faster
.option klu

.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}

* Enable and code pins through the kit driver
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive

* Amplifier with its bias, its loads and the replica on fb_out, as the loop bench has them
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref res ib s1 s2 vbn foretune_mirror
Xamp vdd 0 ready res fb_in fb_out ib s1 s2 foretune_amp
Xsq vdd 0 en res clk foretune_squarer
* The divider is unpowered, so that the operating point is defined. Powered,
* with clk at rest, its dynamic nodes have no DC level, even parked by en, and
* every operating point fell back to gmin stepping. Its gates still load clk.
Xdiv 0 0 0 clk div_out foretune_div15
Xpa div_out 0 pa_input
Cfb fb_out 0 10f $ loop join, as in foretune_osc
Xbias_r vdd 0 en iref_r ready_r foretune_bias
Xmirror_r vdd 0 en iref_r res_r ib_r s1_r s2_r vbn_r foretune_mirror
Xamp_r vdd 0 ready_r res_r fb_out fb_out_r ib_r s1_r s2_r foretune_amp
Cres_r res_r 0 1n
Cfb_r fb_out_r 0 10f $ the replica's own join

* Drives on res and on the opened input
* Cres passes the drive on res and leaves its DC level to the trim.
Vres drive 0 dc 0 ac 0
Cres drive res 1
Vinj fb_in 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* From the opened input, res held: stage 1 and the bypass to fb_out
ac lin 12 2.095e9 2.15e9
let y1 = i(vres) / v(fb_in)
let bypass = v(fb_out) / v(fb_in)
wrdata model_amp_in.txt y1 bypass
destroy all

* From res, the input held: stage 2 and the amplifier's own load
alter @vinj[acmag] = 0
alter @vres[acmag] = 1
ac lin 12 2.095e9 2.15e9
let yo = -i(vres) / v(res)
let a2 = v(fb_out) / v(res)
wrdata model_amp_res.txt yo a2
.endc

.end
