* Foretune model broken loop at every code

.include benches/resonator.spice
.include model_fit.spice

* Resonator, pad, bank and amplifier of the model, loop opened at sense
Nbaw res 0 baw_fit
Xpad res 0 pad_load
Nbank res code0 code1 code2 code3 code4 code5 bank_fit
Namp sense res amp_fit
Vinj sense 0 dc 0 ac 1

* Code pins, held at 0 or at the supply
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 64
  let rest = code
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    if rest % 2
      alter $pin dc = 1.8
    else
      alter $pin dc = 0
    end
    let rest = floor(rest / 2)
  end
  ac lin 111 2.095e9 2.15e9
  let t = v(res) / v(sense)
  set tag = $&code
  wrdata model_loop_{$tag}.txt t
  destroy all
  let code = code + 1
end
.endc

.end
