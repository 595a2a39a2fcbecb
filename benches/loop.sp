* Foretune broken-loop response at every code

* KLU solves these operating points and sweeps about an eighth faster
* Plain Newton iteration does not reach this circuit's operating point (not
* in 2000 iterations at tt), so each one ends in gmin stepping, which starts
* afresh; noopiter goes there without the 100 failed iterations first and
* lands on the same solution.
.option klu noopiter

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

* Wide sweeps on; the model bench reruns this deck near fp only
.param sweep_wide=1
Vwide wide_flag 0 {sweep_wide}

.control
set wr_singlescale
set wr_vecnames

* Read the supply for the code pins from the sources, without an operating point
let supply = @vdd[dc]
set high = $&supply
let sample = @vmm[dc]
set sampled = $&sample
let wide = @vwide[dc]
set narrow = 0
if wide < 0.5
  set narrow = 1
end
setplot const

* Mismatch samples judge the steps and the gain only, so they skip the wide sweep
* They run at tt alone, whose crossings lie from 2.123 to 2.131 GHz with
* mismatch, so their fine sweep keeps its 0.5 MHz steps over 2.115 to
* 2.14 GHz only.
set fine_points = 111
set fine_start = 2.095e9
set fine_stop = 2.15e9
* At tt, 27 C gmin falling a hundredfold a step instead of tenfold reaches the
* operating point in about 160 iterations instead of 250 (at ss, 0 C it took
* 410 instead of 210, so the corners keep the tenfold steps). Over two samples
* the figures agreed with the tenfold steps' within 1 part in 10^6.
if $sampled > 0.5
  set narrow = 1
  set fine_points = 51
  set fine_start = 2.115e9
  set fine_stop = 2.14e9
  option gminfactor=100
end
if $narrow > 0.5
  echo wide sweep left out in this run > loop_fine_only.txt
end

* Codes simulated: code 0, each bit alone, bit 5 with each other bit, two checks
* The bank's bits are separate branches from res to ground, held off the
* amplifier's operating point by their capacitors. So 1/H, H = v(res)/v(fb_in),
* is that of code 0 plus one change per set bit, and T moves with H along one
* line at each frequency. In the drawn bank a released plate couples to its
* neighbours, and bit 5's checkerboard is the only neighbour that the other
* bits' units have, so each pair with bit 5 adds its own interaction (up to
* 38 ppm at code 63 at tt). The post composes the other 50 codes so and holds
* codes 31 (the lower bits alone) and 63, simulated in full, to the
* composition. Every ac solves a fresh operating point, which is what this
* saves.
echo basis 0 1 2 4 8 16 32 pairs 33 34 36 40 48 checks 31 63 > loop_composed.txt
foreach code 0 1 2 4 8 16 32 33 34 36 40 48 31 63

  * Set the code pins
  let rest = $code
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    if rest % 2
      alter $pin dc = $high
    else
      alter $pin dc = 0
    end
    let rest = floor(rest / 2)
  end
  if $code < 10
    set tag = "0$code"
  else
    set tag = "$code"
  end

  * Sweep near fp and wide
  * Steps of 0.5 MHz from below the series resonance to above code 0's fp;
  * the crossing is found from 1/T, which is nearly straight there. Ten points
  * a decade keep the phase step at the other crossings near 20 degrees,
  * against the 45 that the measurement resolves.
  ac lin $fine_points $fine_start $fine_stop
  let t = v(fb_out) / v(fb_in)
  let h = v(res) / v(fb_in)
  wrdata loop_fine_{$tag}.txt t h
  if $narrow < 0.5
    ac dec 10 1e3 2e10
    let t = v(fb_out) / v(fb_in)
    let h = v(res) / v(fb_in)
    wrdata loop_wide_{$tag}.txt t h
  end
  destroy all
  setplot const
end
.endc

.end
