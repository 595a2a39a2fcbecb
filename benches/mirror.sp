* Foretune stage currents into their load voltages

.include benches/drive.spice

* Drive supply and enable
Vdd vdd 0 {vdd}
Vstim stim 0 {vdd}
Xdrive stim en vdd 0 pin_drive

* Place bias and mirror
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref i1 ib s1 s2 vbn foretune_mirror
Cready ready 0 20f $ amplifier kick input, estimate

* Hold loads at working voltages
* s1 and s2 are the sources of the stage devices, ib the cascode gate line
Vload1 i1 0 0.8
Vloadb ib 0 1.4
Vload_s1 s1 0 0.27
Vload_s2 s2 0 0.27

.control
save v(vdd) v(iref) i(vdd) i(vload1) i(vloadb) i(vload_s1) i(vload_s2)
* Solve the operating point
op
let i1_ua = i(vload1)*1e6
let ib_ua = i(vloadb)*1e6
let stage1_ua = -i(vload_s1)*1e6
let stage2_ua = -i(vload_s2)*1e6
let idd_ua = -i(vdd)*1e6

* Hold the operating point for 200 ns
* A failed .op falls back to a transient operating point without notice, so
* the currents must stay put when the circuit runs on from it.
tran 1n 200n
echo
let end1 = -i(vload_s1)[length(i(vload_s1))-1]*1e6
let end2 = -i(vload_s2)[length(i(vload_s2))-1]*1e6
setplot op1
let drift1 = abs(tran1.end1 - stage1_ua)
let drift2 = abs(tran1.end2 - stage2_ua)
let held = (drift1 lt 0.001*stage1_ua) and (drift2 lt 0.001*stage2_ua) and (stage1_ua gt 100) and (stage2_ua gt 100)

* Print figures only from a held operating point
* Each branch is taken over its unit count: i1 17, ib 1, s1 16 and s2 24.
* Every pair is the signed difference of its two unit currents in percent
* of their mean.
if held
  let unit_i1 = i1_ua/17
  let unit_ib = ib_ua
  let unit1 = stage1_ua/16
  let unit2 = stage2_ua/24
  let mismatch_pct = 100*(unit1 - unit2)/((unit1 + unit2)/2)
  let pair_i1_ib_pct = 100*(unit_i1 - unit_ib)/((unit_i1 + unit_ib)/2)
  let pair_i1_s1_pct = 100*(unit_i1 - unit1)/((unit_i1 + unit1)/2)
  let pair_i1_s2_pct = 100*(unit_i1 - unit2)/((unit_i1 + unit2)/2)
  let pair_ib_s1_pct = 100*(unit_ib - unit1)/((unit_ib + unit1)/2)
  let pair_ib_s2_pct = 100*(unit_ib - unit2)/((unit_ib + unit2)/2)
  print mismatch_pct
  print pair_i1_ib_pct
  print pair_i1_s1_pct
  print pair_i1_s2_pct
  print pair_ib_s1_pct
  print pair_ib_s2_pct
  print stage1_ua
  print stage2_ua
  print i1_ua
  print ib_ua
  print idd_ua
else
  echo "error: operating point not held"
end
.endc

.end
