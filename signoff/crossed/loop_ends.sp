* Foretune broken-loop response at codes 0 and 63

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
* The divider is unpowered, so that the operating point is defined. Powered,
* with clk at rest, its dynamic nodes have no DC level, even parked by en, and
* every operating point fell back to gmin stepping. Its gates still load clk.
Xdiv 0 0 0 clk div_out foretune_div15
Xpa div_out 0 pa_input
Cfb fb_out 0 10f $ loop join, as in foretune_osc

* Replica that loads fb_out as the closed loop does
Xbias_r vdd 0 en iref_r ready_r foretune_bias
Xmirror_r vdd 0 en iref_r res_r ib_r s1_r s2_r vbn_r foretune_mirror
Xamp_r vdd 0 ready_r res_r fb_out fb_out_r ib_r s1_r s2_r foretune_amp
Xbank_r vdd 0 en res_r code0 code1 code2 code3 code4 code5 foretune_bank
Xbaw_r res_r 0 baw_resonator
Xpad_r res_r 0 pad_load
Xsq_r vdd 0 en res_r clk_r foretune_squarer
Xdiv_r 0 0 0 clk_r div_out_r foretune_div15
Xpa_r div_out_r 0 pa_input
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
  ac lin 276 2.095e9 2.15e9
  let t = v(fb_out) / v(fb_in)
  wrdata loop_fine_{$tag}.txt t
  if $sampled < 0.5
    ac dec 20 1e3 2e10
    let t = v(fb_out) / v(fb_in)
    wrdata loop_wide_{$tag}.txt t
  end
  destroy all

  if code = 0
    let code = 63
  else
    let code = 64
  end
end
.endc

.end
