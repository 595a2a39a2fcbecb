* Foretune broken-loop response at every code

.include benches/resonator.spice
.include benches/drive.spice
.include benches/loads.spice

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

* Oscillator under test, loop broken at fb_in
Xbias vdd 0 en iref ready foretune_bias
Xmirror vdd 0 en iref res ib s1 s2 vbn foretune_mirror
Xamp vdd 0 ready res fb_in fb_out ib s1 s2 foretune_amp
Xbank vdd 0 en res code0 code1 code2 code3 code4 code5 foretune_bank
Xbaw res 0 baw_resonator
Xpad res 0 pad_load
Xsq vdd 0 en res clk foretune_squarer
Xdiv clk vdd 0 div_input
Cfb fb_out 0 10f $ loop join, as in foretune_osc

* Replica that loads fb_out as the closed loop does
* Its res is held at AC ground: the stage-1 cascode keeps res off fb_in, and a
* replica with its own resonator and bank moved the crossing by 2 to 4 ppm at
* tt and ss, 85 C, at twice the simulation time.
Xbias_r vdd 0 en iref_r ready_r foretune_bias
Xmirror_r vdd 0 en iref_r res_r ib_r s1_r s2_r vbn_r foretune_mirror
Xamp_r vdd 0 ready_r res_r fb_out fb_out_r ib_r s1_r s2_r foretune_amp
Cres_r res_r 0 1n
Cfb_r fb_out_r 0 10f $ the replica's own join

* Injection into the opened input
Vinj fb_in 0 dc 0 ac 1

* Mismatch flag from the kit's switch, read once below
Vmm mm_flag 0 {MC_MM_SWITCH}

.control
set wr_singlescale
set wr_vecnames

* Read the supply for the code pins
op
let supply = v(vdd)
set high = $&supply
let sample = v(mm_flag)
set sampled = $&sample
setplot const

* Mismatch samples judge the steps only, so they skip the wide sweep
if $sampled > 0.5
  echo wide sweep left out in this mismatch sample > loop_fine_only.txt
end

* Place the samples' sweeps from the two end codes
* Each sample finds fp at codes 0 and 63 in 2 MHz steps, where 1/T turns
* real, then predicts every code from Ct/Cm = 1/((fp/fs)^2 - 1), which is
* linear in the code for equal units. Each code then needs one short sweep
* of 0.5 MHz steps, since every ac also solves a fresh operating point.
let fs = 2.1e9
let ends = vector(2)
let ends[0] = 2.128e9
let ends[1] = 2.128e9
if $sampled > 0.5
  let end = 0
  while end < 2
    foreach pin vc0 vc1 vc2 vc3 vc4 vc5
      if end > 0
        alter $pin dc = $high
      else
        alter $pin dc = 0
      end
    end
    ac lin 12 2.117e9 2.139e9
    let y = v(fb_in) / v(fb_out)
    let k = 0
    let found = -1
    while k < 11
      if (found lt 0) and (real(y[k]) gt 0) and (imag(y[k]) * imag(y[k+1]) le 0)
        let found = k
      end
      let k = k + 1
    end
    if found lt 0
      echo "error: end code $&const.end has no crossing from 2.117 to 2.139 GHz" > loop_error_end{$&const.end}.txt
    else
      let share = imag(y[found]) / (imag(y[found]) - imag(y[found+1]))
      let const.ends[const.end] = real(frequency[found]) + share * 2e6
    end
    destroy
    setplot const
    let end = end + 1
  end
end
setplot const
let ratio0 = 1 / ((ends[0] / fs)^2 - 1)
let ratio63 = 1 / ((ends[1] / fs)^2 - 1)

let code = 0
while code < 64

  * Set the code pins
  let rest = code
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    if rest % 2
      alter $pin dc = $high
    else
      alter $pin dc = 0
    end
    let rest = floor(rest / 2)
  end
  if code < 10
    set tag = "0$&code"
  else
    set tag = "$&code"
  end

  * Sweep near fp and wide
  * The corner runs step 0.7 MHz from below the series resonance, where the
  * phase turns fastest. Samples sweep 0.5 MHz steps around the prediction.
  * Ten points a decade keep the phase step at the other crossings near 20
  * degrees, against the 45 that the measurement resolves.
  if $sampled > 0.5
    let ratio = const.ratio0 + const.code * (const.ratio63 - const.ratio0) / 63
    let centre = const.fs * sqrt(1 + 1 / ratio)
    let sweep_from = centre - 1.5e6
    let sweep_to = centre + 1.5e6
    set sweep_from = $&sweep_from
    set sweep_to = $&sweep_to
    ac lin 7 $sweep_from $sweep_to
  else
    ac lin 79 2.095e9 2.1496e9
  end
  let t = v(fb_out) / v(fb_in)
  wrdata loop_fine_{$tag}.txt t
  if $sampled < 0.5
    ac dec 10 1e3 2e10
    let t = v(fb_out) / v(fb_in)
    wrdata loop_wide_{$tag}.txt t
  end
  destroy all
  setplot const

  let code = code + 1
end
.endc

.end
