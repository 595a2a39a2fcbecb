* Foretune start-up from enable at codes 0 and 63

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice
.include spice/foretune_osc.spice

* Supplies, the pin drivers on their own so that i(vdd) is the oscillator's
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Enable rises at 10 ns, codes set per run
Ven en_src en_hold pwl(0 0 10n 0 10.1n {vdd})
Vhold en_hold 0 0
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
Xosc vdd 0 en code0 code1 code2 code3 code4 code5 res clk fb_out fb_in foretune_osc
Xbaw res 0 baw_resonator
Xpad res 0 pad_load
Xdiv clk vdd 0 div_input

* Loop joined through the injection point, zero in the transients
Vloop fb_out fb_in dc 0 ac 0
Iloop 0 fb_in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Read the supply for the code pins
op
let supply = v(vdd)
set high = $&supply
destroy all
save v(en) v(res) v(clk) i(vdd) v(xosc.ready)

* Code 0 from a cold start
tran 10p 700n 0 10p
wrdata startup_c00.txt v(en) v(res) v(clk) i(vdd) v(xosc.ready)
destroy all

* Code 63 from a cold start, the resonator empty again
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  alter $pin dc = $high
end
tran 10p 700n 0 10p
wrdata startup_c63.txt v(en) v(res) v(clk) i(vdd) v(xosc.ready)
destroy all

* Small-signal prediction at both codes
* Voltage and current injection at the join give the loop gain of the closed
* circuit with its own loading (double injection). With T_v = v(fb_out)/v(fb_in)
* and R_i = i_return/i_forward, b = (T_v - 1)/(R_i - 1) and T = (T_v + b)/(1 + b).
save v(fb_in) v(fb_out) i(vloop)
alter vhold dc = $high
foreach code 63 0
  if $code eq 0
    foreach pin vc0 vc1 vc2 vc3 vc4 vc5
      alter $pin dc = 0
    end
  end
  op
  alter vloop ac = 1
  alter iloop ac = 0
  ac lin 351 2.09e9 2.16e9
  let tv = v(fb_out) / v(fb_in)
  set vplot = $curplot
  alter vloop ac = 0
  alter iloop ac = 1
  ac lin 351 2.09e9 2.16e9
  let ri = i(vloop) / (i(vloop) + 1)
  let b = ({$vplot}.tv - 1) / (ri - 1)
  let t = ({$vplot}.tv + b) / (1 + b)
  if $code eq 0
    wrdata startup_ac_c00.txt t
  else
    wrdata startup_ac_c63.txt t
  end
  destroy all
end
.endc

.end
