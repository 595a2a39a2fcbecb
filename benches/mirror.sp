* Foretune mirror branch currents into their load voltages

.include benches/drive.spice

* Drive supply and enable
Vdd vdd 0 {vdd}
Vstim stim 0 {vdd}
Xdrive stim en vdd 0 pin_drive

* Place bias and mirror
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref i1 irep foretune_mirror
Cready ready 0 20f $ amplifier kick input, estimate

* Hold loads at working voltages
Vload1 i1 0 0.8
Vload3 irep 0 1.1

.control
save v(vdd) v(iref) i(vdd) i(vload1) i(vload3)
* Solve the operating point
op
let i1_ua = i(vload1)*1e6
let irep_ua = i(vload3)*1e6
let idd_ua = -i(vdd)*1e6
let overhead_ua = idd_ua - i1_ua - irep_ua

* Hold the operating point for 200 ns
* A failed .op falls back to a transient operating point without notice, so
* the currents must stay put when the circuit runs on from it.
tran 1n 200n
echo
let end1 = i(vload1)[length(i(vload1))-1]*1e6
let end2 = i(vload3)[length(i(vload3))-1]*1e6
setplot op1
let drift1 = abs(tran1.end1 - i1_ua)
let drift2 = abs(tran1.end2 - irep_ua)
let held = (drift1 lt 0.001*i1_ua) and (drift2 lt 0.001*irep_ua) and (i1_ua gt 100) and (irep_ua gt 30)

* Print figures only from a held operating point
if held
  let unit1 = i1_ua/14
  let unit2 = irep_ua/4
  let mismatch_pct = 100*(unit1 - unit2)/((unit1 + unit2)/2)
  print mismatch_pct
  print i1_ua
  print irep_ua
  print idd_ua
  print overhead_ua
else
  echo "error: operating point not held"
end
.endc

.end
