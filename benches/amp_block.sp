* Foretune amplifier alone, stage-1 transconductance at the carrier

.include benches/drive.spice

Vdd vdd 0 {vdd}
Vready rdy_src 0 {vdd}
Xrdy rdy_src ready vdd 0 pin_drive

* Feed the bias pins through resistors in place of the mirror
* Each resistor sets about the mirror's current at the pin's working voltage.
Rib vdd ib {(vdd-1.4)/30u}
Ri1 vdd res {(vdd-0.8)/510u}
Rs1 s1 0 {0.27/480u}
Rs2 s2 0 {0.27/720u}
Xamp vdd 0 ready res fb_in fb_out ib s1 s2 foretune_amp
Cfb fb_out 0 10f $ loop join

* Drain at AC ground, DC left free
Vsense res res_ac 0
Cshort res_ac 0 1u
Vinj fb_in 0 dc 0 ac 1

.control
op
let vres = v(res)
let vs1 = v(s1)
echo "vres_v = $&vres"
echo "vs1_v = $&vs1"

* Measure the in-phase part at 2.1 GHz
ac lin 1 2.1e9 2.1e9
let y = -i(vsense) / v(xamp.g1)
let gm = real(y)
echo "gm = $&gm"
.endc

.end
