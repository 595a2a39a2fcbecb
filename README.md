# Foretune

Foretune is a 2.1 GHz bulk-acoustic-wave (BAW) oscillator IP for SKY130 (1.8 V core devices). A
two-stage sustaining amplifier holds an off-chip BAW resonator at its parallel resonance, and a
6-bit bank of 63 equal MIM unit cells pulls it over the tuning word. There is no crystal and no
PLL. The radio's temperature compensation writes the word from a table, so every code must land
where the table expects it, under mismatch too. A divide-by-1.5 gives the power amplifier
its carrier, a temperature-to-code lookup in SystemVerilog sets the word, and a Verilog-A
model fitted from block runs stands in for the transistors in system simulations.

You integrate Foretune from its datasheet, [doc/datasheet.rst](doc/datasheet.rst): pins,
operating conditions, every row of the specification with its worst figure, plots, the
lookup and how to use the model in a testbench.

```
             en                         code[5:0]
              |                             |
        +-----v-----+    +------------+ +---v------------------+
  vdd --| bias      |--->| mirror     |-| amp                  |---- res ----[BVD resonator]--- vss
        | beta-mult.|    | PMOS i1,ib | | stage 1 (tank load)  |      |
        | start-up, |    | NMOS stage | | stage 2 (R load)     |   +--v---+
        | ready     |    | sources    | | regulator, kick      |   | bank |  63 unit cells
        +-----------+    +------------+ +--+--------------+----+   +------+
                                           | fb_out->fb_in |  joined inside foretune_osc
                                           +---------------+
                                     res --> squarer --> clk --> div15 --> div_out
```

## Design

Stage 1 is a cascoded common-source stage whose drain is the resonator node `res`. Its gm
device (16 unit fingers, nfet_01v8 W = 2 um, L = 0.15 um) sits on a long NMOS source in the
mirror, and a 1 pF MOS capacitor bypasses the source at fp. The PMOS output `i1` of the
mirror feeds `res`, and a long trim device, whose gate sees `res` through 100 kohm, sinks the
remainder and so holds `res` near 0.9 V. While `ready` is low, a pfet joins the bias node `nb`
to `res`, so that `i1` charges the bias bypasses before the stages start. Stage 2 is AC-coupled from `res`, sits on its own
long source (24 units) with its own bypass, is cascoded, and drives `fb_out` through a
res_high_po load. `fb_out` returns to the stage-1 gate through a MIM high-pass, and the top
cell joins `fb_out` to `fb_in`. Two inversions close the loop with zero phase only where the
tank is real, which is the parallel resonance. The source bypasses act as high-passes well
below fp, which keeps the loop gain at the low-frequency crossing low.

The bias is a beta multiplier on res_high_po. Every stage finger runs at the reference's
current density, so the sustaining gm follows 1/R of the resistor. The mirror copies the
reference into four branches: `i1` (17 PMOS units) into `res`, `ib` for the amplifier's
gate bias, and the NMOS sources of stage 1 (16 units) and stage 2 (24 units), which copy one
NMOS diode fed by a PMOS branch of their own. That hop, the diode and `ib` are each 16 units
as four series strings of four, so that no pair of branches rests on a single device.

An amplitude regulator holds the carrier inside the stage-1 stack. A wide, short detector
rests in weak inversion at a fixed fraction of a 2 uA diode current, its mean current grows
steeply with the carrier on its gate, and a PMOS mirror returns 50 times that current into
the stage-2 source. That current is taken from the stage-2 gm device, so the loop gain falls
to one at about 0.3 V of carrier. When the bias has settled, `ready` rises and fires a 1.8 V
step through an 11 fF MIM into the stage-1 gate, which rings the resonator from rest.

Each bank unit is a 2 um cap_mim_m3_1 with an nfet_01v8 switch (W = 5 um) and a minimum nfet
follower that lifts the plate of an off unit. Bit k switches 2^k separate unit instances.
With `en` low every switch is off and the whole IP draws no static current. The squarer is
an AC-coupled, self-biased inverter on `res` with two buffers. It clocks
the divide-by-1.5 (`foretune_div15`), a divide-by-3 of two TSPC flip-flops with NAND feedback
on the rising edge, a latch that retimes its second output on the falling edge, and an XOR of
the first output with the retimed one, which drives `div_out` into the power amplifier's 20 fF.

## Drawn core

The amplifier, the mirror and the bank are drawn in Magic from the kit's device generators
by one Tcl script each in `layout/`. Each passes DRC, LVS and extraction in its own
configuration, with one row simulated on its extracted netlist. Every locked row is judged
in CI with these three blocks simulated from their extracted netlists (capacitance only);
the bias, the squarer and the divider are not drawn and run from their schematics. The bank
is an 8 x 8 common-centroid array of the 63 units and one dummy inside a ring of dummy
units, with the top plates joined by a symmetric metal4 grid. The mirror's PMOS units, their
cascodes and the NMOS stage sources are interdigitated in rows of their own with dummies at
the row ends, and the series strings sit among them, mirrored about each row's centre. The
amplifier interleaves stage 1 with its one-finger replica.

| Bank | Mirror | Amplifier |
|---|---|---|
| ![Bank](doc/layout_bank.png) | ![Mirror](doc/layout_mirror.png) | ![Amplifier](doc/layout_amp.png) |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Single supply |
| vss | ground | 0 V | Ground, also the resonator's grounded terminal |
| en | input | CMOS | Enable; low gives zero bias current and a quiet tank |
| code0 to code5 | input | CMOS | Tuning word, code0 is the LSB; code 0 is the highest frequency |
| res | analog | about 0.9 V DC | Resonator terminal, stage-1 drain, bank top plates and squarer input |
| clk | output | CMOS | Square carrier, the divider's clock |
| div_out | output | CMOS | Carrier divided by 1.5 into the power amplifier |

## Temperature lookup

The radio sets the tuning word from `foretune_lookup` (`rtl/foretune_lookup.sv`), a table
of 32 six-bit codes indexed by the upper five bits of the temperature reading `t`. The
table is written through a synchronous port after calibration, and `code` is registered on
a conversion strobe of the 16 MHz system clock. Reset loads code 32 and clears a mask of
written entries, but not the table itself. The lookup holds code 32 until every entry has
been written, so a strobe before calibration never reads an unwritten entry. Reset is
asserted asynchronously and must be released synchronously to `clk`.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 16 MHz system clock, rising edge |
| rst_n | input | 1 | Reset, active low; loads code 32 and clears the written mask |
| t | input | 7 | Temperature reading; `t[6:2]` selects the entry |
| strobe | input | 1 | Registers the selected entry into `code` at the next edge, once all 32 are written |
| wr_en | input | 1 | Writes `wr_data` into entry `wr_addr` at the next edge |
| wr_addr | input | 5 | Entry to write |
| wr_data | input | 6 | Code to write |
| code | output | 6 | Registered tuning word |

The reset test (`benches/lut_reset.sh`) runs the lookup's source in Icarus: it asserts reset
with the other inputs undriven, then strobes with no entry written, and counts every output
bit that is X or Z (`lut.unknown_outputs`). The lookup bench (`python3 -m foretune lut`)
calibrates the model at 0 and 85 C, writes the table through the port, and runs the lookup in
ngspice through `d_cosim` (`benches/lut.sp`) while the temperature reading ramps from 0 to
85 C. At every strobe it checks the model's carrier at that code and temperature against the
channel, within half the largest step plus the drift across half an entry (56 ppm with the
typical fit), and it requires code 32 from every strobe before the table is complete. Both
print under the bench `lut`. `flow/run.sh` places and routes the lookup with the stock
OpenROAD flow on sky130hd into build/flow/ and times the routed design at the slow and fast
corners, each alone, with a 5% derate.

The flow figures below come from `signoff sim signoff/foretune.toml flow --corner tt`, which
ran the flow on one core in 255 s of wall time and 4.3 CPU-minutes. The slow corner is
ss, 100 C, 1.60 V and the fast corner ff, -40 C, 1.95 V.

| Figure | Slow | Fast |
|---|---|---|
| Router violations | 0 | 0 |
| Worst setup slack | 46.34 ns | 48.77 ns |
| Worst hold slack | 1.050 ns | 0.167 ns |

The routed lookup uses 10563 um2 of cells at 50% utilization.

## Model

`model/foretune.va` is the Verilog-A model: the Butterworth-Van-Dyke resonator with its
-20 ppm/C drift, the bank as C(code) = c_fixed + the sum of b_k c_k with a conductance g_k
beside each, plus a term for each lower bit set together with bit 5, and the amplifier as a
complex transadmittance into `res` with its own load. OpenVAF compiles it (`make model`).
The model bench (`python3 -m foretune model`, a command bench) simulates the bank at all 64
codes and the amplifier's transadmittance at the corner it is given, fits the parameters at
the transistors' fp, runs the model's opened loop at all 64 codes and the transistor loop,
and prints the worst frequency error (`model.freq_error_ppm`). Its log lists the fitted
parameters. `make records` sweeps the model's carrier over 0 to 85 C at every code into
doc/carrier_records.rst and doc/carrier_temperature.png.

## Results

The datasheet lists every row. The short table below is copied from
`build/signoff/foretune/spec/table.md` of `signoff run signoff/foretune.toml` on commit 432c4a3
(the command that `.ci/run` ends with for each configuration), over the tt, ss (1.62 V, res
and cap high) and ff (1.98 V, res and cap low) corners, at 0 and 85 C where a row asks for
both, with 30 fixed-seed mismatch samples at tt for the rows that have them; the second span
row is from `signoff run signoff/foretune_ff_low.toml` on the same commit, and the span row
above it is the locked ff corner at 1.98 V only. The amplifier,
the mirror and the bank ran from their extracted layouts (wiring capacitance, no resistance),
and the bias, the squarer and the divider from their schematics; signoff therefore labels
these rows "on the schematic". The model rows ran the Verilog-A model, and the lookup rows its
RTL and its routed layout.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| loop_gain | at least 3 | 3.083 | ss, 85 C | met |
| span | at least 2500 ppm | 2652.6 ppm | ff, 85 C | met |
| span, fast transistors and low passives at 1.62 V (foretune_ff_low) | at least 2500 ppm | 2605.9 ppm | 85 C | met |
| step_low, step_high | 0.5 to 1.6 | 0.767 to 1.318 | tt samples | met |
| monotonic | 0 reversals | 0 | every sample | met |
| bias_mismatch (stage 1 against stage 2) | at most 1 % sigma | 0.46 % | tt samples | met |
| bias_pair_i1_ib, _i1_s1, _i1_s2, _ib_s1, _ib_s2 (per unit, outputs on fixed voltages) | at most 1 % sigma | 0.54 to 0.70 % | tt samples | met |
| bias_load_i1_ib, _i1_s1, _i1_s2, _ib_s1, _ib_s2, _s1_s2 (per unit, amplifier as the load) | at most 1 % sigma | 1.421 % (ib against s1) | tt samples | missed, pending |
| startup | at most 500 ns | 541.4 ns | ss, 85 C | missed, pending |
| carrier_swing | at least 90 % | 104.8 % | ss, 0 C | met |
| supply_current | at most 1.8 mA | 1.754 mA | tt | met |
| divider | 0 bad periods | 0 | every corner | met |
| model_agreement | at most 10 ppm | 3.02 ppm | tt | met |
| lut_bench, lut_reset | 0 | 0 | | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 46.3 ns, 0.167 ns | slow and fast | met |
| phase_noise (stretch, Leeson estimate) | at most -120 dBc/Hz | -123.3 dBc/Hz | ff | met |

The bias_pair rows come from the mirror bench, which holds the mirror's four outputs on
fixed voltages. With the amplifier as the mirror's load, as foretune_osc wires it, the pairs
of `ib` against the sinks fail 1 %: 1.421 % against `s1` and 1.360 % against `s2`, while
`i1` against `ib`, `s1` and `s2` gives 0.770, 0.950 and 0.917 % and `s1` against `s2`
0.520 % (rows bias_load_*, `signoff sim signoff/foretune.toml loaded --corner tt --samples 30`
on commit 4fd2261, extracted core, 30 samples). The two `ib` rows stand in `signoff/pending`:
self-cascodes over the sinks and the `ib` strings met all six pairs (0.90 % worst in a
`signoff run` of the drawn attempt, extracted core, not committed as a design), but they
cost loop gain at ss, 85 C (2.971) or, with smaller source bypasses that restored it (3.065),
slowed start-up at ss and at tt, 85 C, so they were reverted. Larger devices in the reference,
sized so that the bias settles no slower at ss, 0 C and at tt, brought `ib` against `s1` to
1.054 % (private copy of the loaded deck, extracted core, bias schematic), and were not kept
either. The design failures page gives the five attempts.

Loop gain and span are met on the extracted core, but without the 15 % margin aimed for.
Against the design targets of the architecture's Margins table, in the same run: loop gain
3.083 at ss, 85 C against 3.3, start-up 541 ns at ss, 85 C against 450 and supply current
1.754 mA at tt against 1.75 miss their targets; the span meets 2625 ppm at the locked ff
corner (2652.6 ppm) but not with fast transistors at 1.62 V (2605.9 ppm, from
`signoff run signoff/foretune_ff_low.toml` on the same commit); loop_spurious meets 0.6
at ss, 85 C (0.559) and at ss, 0 C (0.556). The Margins table's other loop_spurious corner,
fast transistors with high passives at 1.98 V, was not run on the drawn core, and ss at
1.98 V, 85 C, outside the table, gives 0.604 (`signoff sim` on commit 432c4a3). Slow
transistors with low passives at 1.62 V, a crossing that the Margins table names and the specification's corners do not, give a span of 2486.3 ppm at 0 C
and 2489.9 ppm at 85 C, short of 2500 (`signoff sim` of a scratch configuration on commit
432c4a3, outside CI). The loop gain under mismatch ran at tt only (lowest 3.65), not at ss,
85 C. The benches hold 100 fF of pad, ESD and bump on `res` but no estimate of the route on
`res` between the blocks; by the architecture's Margins section each fF of it takes about
3 ppm of span at ff, 85 C and 0.07 % of loop gain at ss, 85 C, so every figure above stands
without that route.
Start-up at ss is missed (541 ns at 85 C and 504 ns at 0 C against 500 ns) and stands in
`signoff/pending`; the design failures page gives the three attempts behind it. The clean-clone CI
run of commit 4b1a1f0 took 1798 s of wall time and 177.0 CPU-minutes on this machine's eight
cores. Earlier runs of the same benches took 2050 to 2147 s, so the wall time sits at the
30 minutes aimed for, and the CPU time is over the 150 CPU-minutes that CI is given; the
design failures page gives the measurements behind it.

Each loop-bench run simulates 14 of the 64 codes (code 0, each bit alone, bit 5 with each
other bit, and codes 31 and 63) and composes the rest from the bank's admittance on `res`,
which adds bit by bit except where a released plate couples to its neighbours. Codes 31 and
63 are held to their composition within 0.4 ppm in every run (0.32 and 0.0005 ppm at tt, 27 C on the
extracted core).

![Frequency against code](doc/freq_vs_code.png)

The plot above comes from `signoff sim signoff/foretune.toml loop --corner tt --at temp=27
--samples 0` (the loop half of `make run`) on the extracted core at commit 432c4a3, and the
one below from the start-up bench at tt, 27 C in `signoff run signoff/foretune.toml` on that
commit, divider included.
In the start-up bench each code starts from an operating point with `en` low and an empty
resonator, `en` rises at 10 ns and `ready` fires the kick about 80 ns later. The amplitude
regulator then holds the carrier near 0.3 V.

![Start-up from enable](doc/startup.png)

Other figures of the same two runs (commit 432c4a3, extracted core, tt, 27 C):

| Figure | Value |
|---|---|
| Lowest loop gain over the 64 codes | 5.18 |
| Span, code 0 to code 63 (small signal) | 3136 ppm |
| Start-up time, enable to 90 % | 309 ns (worse of codes 0 and 63) |
| Settled amplitude on `res` | 0.321 V (code 0), 0.279 V (code 63) |
| Least drain-source voltage over a cycle | 142 mV (stage-1 cascode), 133 mV (stage-1 gm device) |
| Room under the mirror at the carrier's peak | 569 mV |
| Kick ring on `res` after `ready` | 0.92 mV (code 0), 10.9 mV (code 63) |
| Supply current while oscillating, divider included | 1.754 mA |

The phase noise is a Leeson estimate from the amplifier's `.noise` at code 63, the loaded Q of
the loop, and the carrier amplitude that the same bench takes from its own closed-loop
transient. ngspice adds no device noise in transient, so no transient noise was run. The
gain chain at ss (schematic) is tabulated in doc/gain_chain.rst, the crossed corners
(schematic) in doc/crossed_corners.rst.

## Use

You need ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, the kit under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt` (`pip install -r requirements.txt`), and `signoff`, the
sign-off command installed on the design machines. Only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed
in `signoff/pending`.

```
make run     # drawn core at typical: frequency at all 64 codes and the start-up transient, plots in build/run/
make test    # measurement tests, the drawn core, then signoff run on every configuration in signoff/
```

`make test` is what CI runs. Items not met yet stand in `signoff/pending`, which CI prints.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the amplifier, mirror and bank into build/layout/ |
| `make plots` | Copies the plots of the last `make run` into doc/ |
| `make layout-plots` | Renders the drawn blocks into doc/ with KLayout's Python module (`$PYTHON_EXE`) |
| `make gain-chain` | Tabulates the loop's gain chain at ss into doc/gain_chain.rst |
| `make model` | Compiles the Verilog-A model with OpenVAF into build/model/ |
| `make records` | Sweeps the model's carrier over 0 to 85 C at every code into doc/ |
| `make datasheet TABLE_RUN="..."` | Writes the datasheet's row table from the last `signoff run` of foretune.toml |
| `make lookup` | Compiles the lookup for `d_cosim` into build/lookup/ |
| `make flow` | Places and routes the lookup into build/flow/ and prints its route and slack figures |

The configurations are `signoff/foretune.toml` (kind models: every row of the specification,
on the extracted core), `signoff/foretune_ff_low.toml` (the span row with fast transistors and
low passives at 1.62 V, 0 and 85 C, a crossing that the locked ff corner at 1.98 V leaves out)
and one configuration of kind analog
for each drawn block (`foretune_amp`, `foretune_mirror`, `foretune_bank`), with its DRC, LVS
and one row on the block alone. The rows of the block configurations are the project's, so
signoff notes that their limits are not locked. `signoff/crossed/` holds a configuration of
crossed corners that is run by hand, outside CI (see doc/crossed_corners.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top level foretune_osc |
| model/ | The Verilog-A model of resonator, bank and amplifier |
| rtl/ | The temperature-to-code lookup, its reset testbench and its `d_cosim` wrapper |
| flow/ | OpenROAD flow configuration, constraints and timing script of the lookup |
| layout/ | One Magic Tcl script per drawn block |
| benches/ | ngspice decks, the resonator model, pin drivers and loads, the gain-chain script |
| foretune/ | Python measurement package used by the decks' post steps |
| tests/ | pytest tests, generated inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, carrier records, gain chain, crossed corners and plots |
