* Foretune amplifier noise for a Leeson estimate at code 63

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}

* Enable rises at 10 ns in the transient and is high for .ac and .noise
Ven en_src 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Xen en_src en vdd 0 pin_drive
Vcode c_src 0 {vdd}
Xc c_src code vdd 0 pin_drive

* Oscillator from its blocks, as foretune_osc joins them
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref res ib s1 s2 vbn foretune_mirror
Xamp vdd 0 ready res fb_in fb_out ib s1 s2 foretune_amp
Xbank vdd 0 en res code code code code code code foretune_bank
Xsq vdd 0 en res clk foretune_squarer
Cfb fb_out 0 10f $ loop join, as in foretune_osc
Xbaw res 0 baw_charged
Xpad res 0 pad_load
* The divider is unpowered: its gates load clk, which is all that the squarer
* passes back to res. Powered, its switching took a third of this bench's time,
* and the operating points of .ac and .noise fell back to gmin stepping.
Xdiv 0 0 0 clk div_out foretune_div15
Xpa div_out 0 pa_input

* Loop join for the transient, opened for .ac and .noise
* Rjoin closes the loop while Rinj leaves Vinj off, and the two are swapped
* after the transient so that fb_in is driven from Vinj.
Rjoin fb_out fb_in 1m
Rinj inj fb_in 1e12
Vinj inj 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Run the closed loop to its settled amplitude
* The charged resonator starts the carrier near its settled amplitude at
* 150 ns, and the regulator then settles it within about 200 ns; the record
* leaves its last fifth settled.
op
let supply = v(vdd)
if supply < 1.7
  set record = 500n
else
  if supply < 1.9
    set record = 400n
  else
    set record = 350n
  end
end
destroy all
save v(en) v(res) v(clk) i(vdd)
tran 30p $record 0 30p
wrdata noise_tran.txt v(en) v(res) v(clk) i(vdd)
destroy all

* Open the loop at fb_in
save all
alter rjoin = 1e12
alter rinj = 1m

* Locate fp and the loaded Q
ac lin 141 2.09e9 2.16e9
let t = v(fb_out) / v(fb_in)
wrdata noise_loop.txt t

* Open-loop noise density on the tank
* Steps of 250 kHz, a quarter of the tank's half-bandwidth, around code 63's fp
* at every corner.
noise v(res) vinj lin 81 2.11e9 2.13e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
