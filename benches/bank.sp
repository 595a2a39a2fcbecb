* Bank characterisation
.include benches/drive.spice

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Enable and code drive
Ven en_in 0 {vdd}
Vc0 c0_in 0 0
Vc1 c1_in 0 0
Vc2 c2_in 0 0
Vc3 c3_in 0 0
Vc4 c4_in 0 0
Vc5 c5_in 0 0
XPE en_in en vdd vss pin_drive
XP0 c0_in code0 vdd vss pin_drive
XP1 c1_in code1 vdd vss pin_drive
XP2 c2_in code2 vdd vss pin_drive
XP3 c3_in code3 vdd vss pin_drive
XP4 c4_in code4 vdd vss pin_drive
XP5 c5_in code5 vdd vss pin_drive

* Bank, top held at the resonator's bias
Vtop top 0 dc 0.7 ac 1
Xbank vdd vss en top code0 code1 code2 code3 code4 code5 foretune_bank

.control
set noaskquit

* Read the bias point at code 0
op
let supply_op = v(vdd)
let plate_op = v(xbank.xb5_0.plate)
setplot const
let supply = op1.supply_op
let plate_off = op1.plate_op
destroy all
setplot const

* Sweep all 64 codes at 2.10, 2.13 and 2.16 GHz
let cbank = vector(64)*0
let gbank = vector(64)*0
let code = 0
while code < 64
  let rest = code
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    let level = (rest - 2*floor(rest/2))*supply
    alter $pin dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 3 2.10e9 2.16e9
  let y = -i(vtop)
  let cpoint = imag(y[1])/(2*pi*real(frequency[1]))
  let const.cbank[const.code] = cpoint
  let const.gbank[const.code] = real(y[1])
  destroy all
  setplot const
  let code = code + 1
end

* Print the listed codes
foreach k 0 1 2 4 8 16 32 62 63
  let c = cbank[$k]*1e15
  let r = 1e-3/gbank[$k]
  echo "bank_c_code{$k}_ff = $&c"
  echo "bank_r_code{$k}_kohm = $&r"
end
echo "bank_plate_off_v = $&plate_off"

* Estimate fp over the word
let fs = 2.1e9
let cm = 45e-15
let fp = fs*sqrt(1 + cm/(1.15e-12 + cbank))
let span = (fp[0] - fp[63])/fp[63]*1e6
let step = fp[0,62] - fp[1,63]
let mstep = (fp[0] - fp[63])/63
let smax = vecmax(step)/mstep
let smin = vecmin(step)/mstep
let reverse = mean(step le 0)*63
echo "span_est_ppm = $&span"
echo "step_max_rel_est = $&smax"
echo "step_min_rel_est = $&smin"
echo "reversals_est = $&reverse"
.endc
.end
