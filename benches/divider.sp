* Foretune divide-by-1.5 at 2.3 GHz from the smallest carrier

.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Carrier at the lowest settled amplitude, 0.2 V peak at ss, around the 0.9 V of res
* Rsrc stands for the tank at its parallel resonance, about 1 kohm at code 63.
Vsrc src 0 sin(0.9 0.2 2.3e9)
Rsrc src in 1k

* Enable rises at 1 ns through the pin driver
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Xen en_src en vdrv 0 pin_drive

* Squarer and divider as foretune_osc joins them, the amplifier's load on the output
Xsq vdd 0 en in clk foretune_squarer
Xdiv vdd 0 en clk div_out foretune_div15
Xpa div_out 0 pa_input

.control
set wr_singlescale
set wr_vecnames

* Settle for 150 ns, then count 60 input cycles with room to spare
* The squarer's input coupling settles its self-bias, and so the clock's duty
* cycle, within about 100 ns of en. The oscillator's own carrier takes longer
* than that to grow, so the divider only ever sees a settled squarer.
save v(src) v(div_out) v(clk)
tran 5p 180n 145n 5p
wrdata divider.txt v(src) v(div_out) v(clk)

.endc

.end
