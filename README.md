# Foretune

Foretune is a 2.1 GHz bulk-acoustic-wave (BAW) oscillator IP for SKY130 (1.8 V core devices). A
two-stage sustaining amplifier holds an off-chip BAW resonator at its parallel resonance, and a
6-bit bank of 63 equal MIM unit cells pulls it over the tuning word. There is no crystal and no
PLL. The radio's temperature compensation writes the word from a table, so every code must land
where the table expects it, under mismatch too.

```
             en                         code[5:0]
              |                             |
        +-----v-----+    +----------+   +---v------------------+
  vdd --| bias      |--->| mirror   |-->| amp                  |---- res ----[BVD resonator]--- vss
        | beta-mult.|    | cascoded |   | stage 1 (tank load)  |      |
        | start-up, |    | branches |   | stage 2 (R load)     |   +--v---+
        | ready     |    +----------+   | kick on ready        |   | bank |  63 unit cells
        +-----------+                   +--+-------------------+   +------+
                                           | fb_out -> fb_in (joined by the level above)
                                     +-----v-----+
                                     | squarer   |--> clk (divider input)
                                     +-----------+
```

## Design

Stage 1 is a cascoded common-source stage whose drain is the resonator node `res`. Its current
comes from the mirror, and a small trim device, whose gate sees `res` through 100 kohm, sinks
the remainder and so holds `res` near one unit gate voltage. Stage 2 takes its gate from `res`
and drives `fb_out` through a res_high_po load. `fb_out` returns to the stage-1 gate through a
MIM high-pass whose shunt ends on a replica diode. Two inversions close the loop with zero
phase only where the tank is real, which is the parallel resonance.

The bias is a beta multiplier on res_high_po. Every stage device is a copy of its unit finger
(nfet_01v8, W = 2 um, L = 0.15 um, 30 uA), so the sustaining gm follows 1/R of the resistor.
When the bias has settled, `ready` rises and fires a 1.8 V step through an 11 fF MIM into the
stage-1 gate, which rings the resonator from rest.

Each bank unit is a 1.8 um cap_mim_m3_1 with an nfet_01v8 switch and a minimum nfet follower
that lifts the plate of an off unit. Bit k switches 2^k separate unit instances. With `en` low
every switch is off and the whole IP draws no static current.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Single supply |
| vss | ground | 0 V | Ground, also the resonator's grounded terminal |
| en | input | CMOS | Enable; low gives zero bias current and a quiet tank |
| code0 to code5 | input | CMOS | Tuning word, code0 is the LSB; code 0 is the highest frequency |
| res | analog | about 0.8 V DC | Resonator terminal, stage-1 drain and bank top plates |
| clk | output | CMOS | Square carrier into the divider input |
| fb_out, fb_in | analog | | Loop pins; the level above joins them with a wire |

## Results

RESULTS_TABLE

## Use

You need ngspice, the kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`
(`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the
design machines. Only a run whose last line reads `SIGNOFF PASS` is signed off.

```
make run     # schematic at typical: frequency at all 64 codes, start-up transient, doc/freq_vs_code.png
make test    # measurement tests, then signoff run on every configuration in signoff/
```

`make test` is what CI runs. Items not met yet stand in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top level foretune_osc |
| benches/ | ngspice decks, the resonator model, pin drivers and loads |
| foretune/ | Python measurement package used by the decks' post steps |
| tests/ | pytest tests, with generated inputs in tests/cases/ |
| signoff/ | Configuration, the locked limits and the pending list |
| doc/ | Design review, design failures and plots |
