Foretune bias and mirror start-up from enable and from a supply ramp

.include benches/drive.spice

* Select the run
* ramp=0 holds the supply and steps en at 20 ns. ramp=1 ramps the supply
* over 10 us with the driver input tied to it.
.param ramp=0

* Integrate with gear
* Trapezoidal steps of 0.5 ns leave a 1 ns sawtooth of about 1 % on the
* load currents, which the settling check would read as drift.
.option method=gear

* Drive supply and enable
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})
Vstim stim vdd PWL(0 {-vdd*(1-ramp)} 20n {-vdd*(1-ramp)} 20.1n 0)
Xdrive stim en vdd 0 pin_drive

* Place bias and mirror
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref i1 ib s1 s2 vbn foretune_mirror
Cready ready 0 20f $ amplifier kick input, estimate

* Hold loads at working voltages
* They ramp with the supply in the ramp run, so that no drain junction is
* forward biased while the supply is still low.
Vload1 i1 0 PWL(0 {0.8*(1-ramp)} 10u 0.8)
Vloadb ib 0 PWL(0 {1.4*(1-ramp)} 10u 1.4)
Vload_s1 s1 0 PWL(0 {0.27*(1-ramp)} 10u 0.27)
Vload_s2 s2 0 PWL(0 {0.27*(1-ramp)} 10u 0.27)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(iref) v(ready) i(vdd) i(vload1) i(vloadb) i(vload_s1) i(vload_s2)

* Step en from an operating point with en low
tran 20p 400n 0 0.5n
echo
let idd_off_ua = -i(vdd)[0]*1e6
let own = -i(vdd) - i(vload1) - i(vloadb)
let own_on = -1
meas tran own_on avg own from=350n to=400n
wrdata bias_en.txt v(en) i(vload1) i(vloadb) i(vload_s1) i(vload_s2) v(iref)

* Measure the ready delay
* A failed measure would keep an earlier value, so each starts from -1 and
* prints only when both edges were found.
let half = v(vdd)[0]/2
let en_edge = -1
let ready_edge = -1
let ready_low = -1
let ready_high = -1
meas tran en_edge when v(en)=$&half rise=1
meas tran ready_edge when v(ready)=$&half rise=1
let tenth = 0.1*v(vdd)[0]
let ninetenths = 0.9*v(vdd)[0]
meas tran ready_low when v(ready)=$&tenth rise=1
meas tran ready_high when v(ready)=$&ninetenths rise=1
if (en_edge gt 0) and (ready_edge gt en_edge)
  let ready_ns = (ready_edge - en_edge)*1e9
  print ready_ns
end
if (ready_low gt 0) and (ready_high gt ready_low)
  let ready_rise_ps = (ready_high - ready_low)*1e12
  print ready_rise_ps
end
print idd_off_ua
if own_on gt 0
  let idd_on_ua = own_on*1e6
  print idd_on_ua
end

* Ramp the supply with en tied to it
alterparam ramp=1
reset
tran 1n 12u 0 5n
echo
* The iref pin rides on the supply, so the ramp run follows its distance
* from vdd, which is the mirror's gate-source voltage.
let iref_from_vdd = v(vdd) - v(iref)
let own = -i(vdd) - i(vload1) - i(vloadb)
let own_ramp = -1
meas tran own_ramp avg own from=11.5u to=12u
wrdata bias_ramp.txt v(vdd) i(vload1) i(vloadb) i(vload_s1) i(vload_s2) iref_from_vdd
if own_ramp gt 0
  let idd_ramp_ua = own_ramp*1e6
  print idd_ramp_ua
end
.endc

.end
