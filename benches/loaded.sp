* Foretune mirror branch currents with the amplifier as their load

* The whole oscillator as foretune_osc wires it, at its DC operating point
* with en high and code 0. Zero-volt ammeters sit in the mirror's four
* outputs, so each branch sees the node voltage that the amplifier gives it
* under the same mismatch draw.
* Plain Newton iteration does not reach this operating point, as in the loop
* bench, so it goes straight to gmin stepping.
.option klu noopiter

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice

Vdd vdd 0 {vdd}

* Enable and code pins through the kit driver, code 0
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive
Vc c_src 0 0
Xc0 c_src code0 vdd 0 pin_drive
Xc1 c_src code1 vdd 0 pin_drive
Xc2 c_src code2 vdd 0 pin_drive
Xc3 c_src code3 vdd 0 pin_drive
Xc4 c_src code4 vdd 0 pin_drive
Xc5 c_src code5 vdd 0 pin_drive

* Oscillator, loop joined as in foretune_osc
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref i1m ibm s1m s2m vbn foretune_mirror
Xamp vdd 0 ready res fb fb ib s1 s2 foretune_amp
Xbank vdd 0 en res code0 code1 code2 code3 code4 code5 foretune_bank
Xbaw res 0 baw_resonator
Xpad res 0 pad_load
Xsq vdd 0 en res clk foretune_squarer
Xdiv vdd 0 en clk div_out foretune_div15
Xpa div_out 0 pa_input
Cfb fb 0 10f $ loop join, as in foretune_osc

* Ammeters in the mirror's outputs, each positive in its branch's direction
Vai1 i1m res 0
Vaib ibm ib 0
Vas1 s1 s1m 0
Vas2 s2 s2m 0

.control
save v(res) v(ib) v(s1) v(s2) i(vai1) i(vaib) i(vas1) i(vas2)
* Solve the operating point and hold it for 20 ns
* A failed operating point falls back to a transient one without notice, so
* the branch currents must stay put when the circuit runs on from it. The
* tank is at rest, so the carrier does not build up within the window. The
* first point of the run is the operating point, which saves a separate op.
tran 0.5n 20n
let last = length(i(vai1)) - 1
let i1_ua = i(vai1)[0]*1e6
let ib_ua = i(vaib)[0]*1e6
let stage1_ua = i(vas1)[0]*1e6
let stage2_ua = i(vas2)[0]*1e6
let drift_i1 = abs(i(vai1)[last]*1e6 - i1_ua)/i1_ua
let drift_ib = abs(i(vaib)[last]*1e6 - ib_ua)/ib_ua
let drift_s1 = abs(i(vas1)[last]*1e6 - stage1_ua)/stage1_ua
let drift_s2 = abs(i(vas2)[last]*1e6 - stage2_ua)/stage2_ua
let drift = max(max(drift_i1, drift_ib), max(drift_s1, drift_s2))
let held = (drift lt 1e-4) and (ib_ua gt 10) and (stage1_ua gt 100) and (stage2_ua gt 100)
let v_res = v(res)[0]
let v_ib = v(ib)[0]
let v_s1 = v(s1)[0]
let v_s2 = v(s2)[0]

* Print figures only from a held operating point
* Each branch over its unit count (i1 17, ib 1, s1 16, s2 24); every pair is
* the signed difference of its two unit currents in percent of their mean.
if held
  let unit_i1 = i1_ua/17
  let unit_ib = ib_ua
  let unit1 = stage1_ua/16
  let unit2 = stage2_ua/24
  let pair_i1_ib_pct = 100*(unit_i1 - unit_ib)/((unit_i1 + unit_ib)/2)
  let pair_i1_s1_pct = 100*(unit_i1 - unit1)/((unit_i1 + unit1)/2)
  let pair_i1_s2_pct = 100*(unit_i1 - unit2)/((unit_i1 + unit2)/2)
  let pair_ib_s1_pct = 100*(unit_ib - unit1)/((unit_ib + unit1)/2)
  let pair_ib_s2_pct = 100*(unit_ib - unit2)/((unit_ib + unit2)/2)
  let pair_s1_s2_pct = 100*(unit1 - unit2)/((unit1 + unit2)/2)
  print pair_i1_ib_pct
  print pair_i1_s1_pct
  print pair_i1_s2_pct
  print pair_ib_s1_pct
  print pair_ib_s2_pct
  print pair_s1_s2_pct
  print i1_ua
  print ib_ua
  print stage1_ua
  print stage2_ua
  print v_res
  print v_ib
  print v_s1
  print v_s2
  print drift
else
  echo "error: operating point not held"
end
.endc

.end
