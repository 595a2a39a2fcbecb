* Foretune bank admittance at every code, for the model fit

* KLU solves these operating points and sweeps about an eighth faster
.option klu

.include benches/drive.spice

Vdd vdd 0 {vdd}

* Enable and code pins through the kit driver
Ven en_src 0 {vdd}
Xen en_src en vdd 0 pin_drive
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vc4 c4_src 0 0
Vc5 c5_src 0 0
Xc0 c0_src code0 vdd 0 pin_drive
Xc1 c1_src code1 vdd 0 pin_drive
Xc2 c2_src code2 vdd 0 pin_drive
Xc3 c3_src code3 vdd 0 pin_drive
Xc4 c4_src code4 vdd 0 pin_drive
Xc5 c5_src code5 vdd 0 pin_drive

* Bank alone, its top driven at the DC level of res
* The MIM units hold the switches' side off the top plate at DC, so only the
* AC drive matters.
Xbank vdd 0 en top code0 code1 code2 code3 code4 code5 foretune_bank
Vtop top 0 dc 0.9 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set high = $&supply
destroy all

* Sweep each code across the tuning range
let code = 0
while code < 64
  let rest = code
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    if rest % 2
      alter $pin dc = $high
    else
      alter $pin dc = 0
    end
    let rest = floor(rest / 2)
  end
  ac lin 12 2.095e9 2.15e9
  let y = -i(vtop) / v(top)
  set tag = $&code
  wrdata model_bank_{$tag}.txt y
  destroy all
  let code = code + 1
end
.endc

.end
