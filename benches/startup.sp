* Foretune start-up from enable at codes 0 and 63

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice
.include spice/foretune_osc.spice

* Supplies, the pin drivers on their own so that i(vdd) is the oscillator's
* KLU solves this transient about an eighth faster than the default solver
.option klu

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Enable rises at 10 ns, codes set per run
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Vc5 c5_src 0 0
Xen en_src en vdrv 0 pin_drive
Xc0 c0_src code0 vdrv 0 pin_drive
Xc1 c1_src code1 vdrv 0 pin_drive
Xc2 c2_src code2 vdrv 0 pin_drive
Xc3 c3_src code3 vdrv 0 pin_drive
Xc4 c4_src code4 vdrv 0 pin_drive
Xc5 c5_src code5 vdrv 0 pin_drive

* Whole oscillator with its resonator and the amplifier on div_out
Xosc vdd 0 en code0 code1 code2 code3 code4 code5 res clk div_out foretune_osc
Xbaw res 0 baw_resonator
Xpad res 0 pad_load
Xpa div_out 0 pa_input

.control
set wr_singlescale
set wr_vecnames

* Read the supply for the code pins
* Records run until the envelope has settled for its last fifth. The drawn
* core starts later than its schematic: at 1.62 V (ss, 85 C) the code-63
* envelope reaches 90 % near 0.56 us and settles near 0.75 us. Each record
* was cut from a longer run only as far as the settled amplitude moved by
* less than 1 %.
op
let supply = v(vdd)
set high = $&supply
if supply < 1.7
  set record0 = 600n
  set record63 = 850n
else
  if supply < 1.9
    set record0 = 500n
    set record63 = 500n
  else
    set record0 = 350n
    set record63 = 350n
  end
end
destroy all
save v(en) v(res) v(clk) i(vdd) v(xosc.ready) v(xosc.xamp.dx) v(xosc.s1)

* Code 0 from a cold start
* A 30 ps step lowers the carrier by about 1.3 % against the small-signal
* crossing, alike at both codes, so the span between them moves by about 3 %.
tran 30p $record0 0 30p
wrdata startup_c00.txt v(en) v(res) v(clk) i(vdd) v(xosc.ready) v(xosc.xamp.dx) v(xosc.s1)
destroy all

* Code 63 from a cold start, the resonator empty again
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  alter $pin dc = $high
end
tran 30p $record63 0 30p
wrdata startup_c63.txt v(en) v(res) v(clk) i(vdd) v(xosc.ready) v(xosc.xamp.dx) v(xosc.s1)
.endc

.end
