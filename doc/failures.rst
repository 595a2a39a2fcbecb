Design failures
===============

Each entry gives the symptom, the cause, the fix and the run that showed it. Runs named
"development loop deck" were private ngspice runs at typical with bench current sources in
place of the bias and mirror. The development decks of the corner and layout work (a loop
deck at codes 0 and 63, an admittance breakdown of ``res``, and a short start-up transient
with the bank replaced by its code-0 capacitance and loss) ran through ``signoff sim`` on a
scratch configuration and are not kept. Every other run is a ``signoff sim`` or
``signoff run`` of the configurations in ``signoff/``.

Low-frequency loop crossing from a shared bias node
---------------------------------------------------

Symptom
   A zero-phase crossing near 25 MHz with a loop gain of 3.6, which would oscillate there.
Cause
   The stage-1 gate shunt and the self-bias servo shared one node with a 3 pF bypass. Below
   about 50 MHz that node is no AC ground, so the coupling high-pass turns into a capacitive
   divider while the tank is still a large impedance.
Fix
   The shunt resistors end on a replica diode, whose 1/gm is resistive down to DC, with
   8 pF of gate capacitance beside it.
Run
   Development loop deck, typical, codes 0 and 63.

Tank loaded by stage 1 and by the mirror
----------------------------------------

Symptom
   ``loop.gain_min`` 2.70 at tt, 85 C and 2.94 at tt, 0 C against 3, with a loaded Q near 490.
Cause
   At 2.13 GHz the uncascoded stage-1 device (L = 0.15 um) and the mirror's short cascode
   each put a few kohm on ``res``. An admittance breakdown at code 63 gave 2.6 kohm for the
   amplifier and 5.1 kohm for the mirror output, against a tank of about 1.5 kohm.
Fix
   Stage 1 is cascoded, and a small trim device whose gate sees ``res`` through 100 kohm holds
   the DC level that the cascode leaves undefined. The mirror's output cascode is reworked
   for a higher output resistance.
Run
   ``signoff sim signoff/foretune.toml loop --corner tt --samples 0``, then the admittance
   breakdown deck on the same netlist.

Stage-1 current short by a third under the cascode
--------------------------------------------------

Symptom
   Each stage-1 finger carried 18.6 uA instead of 30 uA, and the loop gain fell to 2.2.
Cause
   The replica diode ran at 0.8 V drain while the cascoded stage-1 drain sat at 0.31 V.
   At L = 0.15 um the drain voltage moves the current by tens of percent.
Fix
   The replica is cascoded by the same gate, so both drains sit at about 0.31 V.
Run
   Development loop deck with the first cascoded amplifier, typical, 0 C.

Stage 2 drawing 816 uA
----------------------

Symptom
   Supply budget exceeded by the stage-2 current alone.
Cause
   Stage 2's 16 fingers copy the replica's gate voltage with 1.2 V on their drains, where the
   short channel carries 70 % more current than the replica.
Fix
   Ten fingers, about 540 uA.
Run
   Operating point of the development loop deck.

Biased pfet leakers in the bank
-------------------------------

Symptom
   Span 1806 to 1827 ppm at ff against 2500, 21 to 30 kohm of loss at code 0, and a step from
   code 32 to 31 that had not settled after 1 us.
Cause
   Near ``vdd`` the 0.42/4 pfet leaker sits in triode, where its channel and drain resistance
   load each off unit by about 4.5 uS, above the 2 uS allowed at fp.
Fix
   Each unit's plate is lifted by a minimum nfet follower with its gate at ``vdd``. It lifts a
   released plate within about 100 ns and then sits in weak inversion.
Run
   Bank characterisation deck at tt, ss and ff, both temperatures, and a 32-to-31 transient
   at tt.

Amplifier input never joined to ``res``
---------------------------------------

Symptom
   ``gm.vres_v`` 0 V and a negative gm of a few microsiemens in the first gm run.
Cause
   The amplifier had an ``i1`` port that was not connected to ``res`` inside it, so the
   mirror's output fed nothing.
Fix
   The port was removed; the mirror output connects to ``res`` at the level above.
Run
   ``signoff sim signoff/foretune.toml gm --corner tt``.

Loop bench too slow for the mismatch run
----------------------------------------

Symptom
   About 15 s for each code, 16 minutes for one run of 64 codes.
Cause
   ``alterparam`` and ``reset`` re-read the whole netlist with the kit's models for every code.
Fix
   The code sources are changed with ``alter``, which needs no reset.
Run
   ``signoff sim signoff/foretune.toml loop --corner tt``, timed.

Bits of the drawn bank that do not add
--------------------------------------

Symptom
   The loop bench composed codes from code 0 and the six single bits, and held codes 31 and
   63, simulated in full, to the composition. On the schematic both agreed to within
   0.0001 ppm; on the extracted core the composed code 63 crossed 37.6 ppm low with 1 % less
   gain, and code 31 0.2 ppm low, at tt.
Cause
   First, T = v(fb_out)/v(fb_in) is not linear in the bank's admittance, because a small path
   from the stage-1 gate to stage 2 misses ``res`` (through the shared bias node ``nb``).
   The response H = v(res)/v(fb_in) is, since the bank is a one-port on ``res``, and T lies on
   a straight line against H at each frequency. Second, in the drawn bank a released plate
   couples to its neighbours' plates (about 0.11 fF to each), and bit 5's checkerboard is the
   only neighbour of every other bit's units. So setting bit 5 with any other bit moves ``res``
   by less than the two bits apart, 8.4 fF of coupling in all.
Fix
   The bench writes H beside T, composes 1/H and places T on its fitted line, and simulates
   bit 5 with each other bit as well, so that each pair's interaction is added. Code 63 then
   agreed to within 0.003 ppm and code 31 to within 0.2 ppm at tt on the extracted core. The
   post refuses a run whose checks differ by more than 0.4 ppm or 0.1 % of gain.
Run
   ``signoff sim signoff/foretune.toml loop --corner tt --samples 0`` on the schematic and on
   the extracted core, and a run with every pair of bits, whose checks differed by at most
   0.17 ppm.

Bank followers shorted by their own switches
--------------------------------------------

Symptom
   ``startup.idd_ma`` 12.3 mA at tt against 1.8 mA, at code 63 only.
Cause
   The plate followers had their gates at ``vdd``. An on unit's switch holds its plate at 0 V,
   so its follower conducted from ``vdd`` into the switch, about 180 uA a unit.
Fix
   Each follower's gate is the bit's inverted switch gate from the bit driver, so it is off
   while its switch is on and lifts the plate once the switch opens.
Run
   The first full ``signoff run`` of the configuration, start-up bench at tt, then an operating
   point of the whole oscillator at codes 0 and 63 (1.23 mA at both).

Start-up envelope judged on a cut cycle
---------------------------------------

Symptom
   ``envelope not settled, it changes by 8.5 %`` at tt, 85 C, while the per-cycle amplitude
   changed by 2 % over the same 140 ns.
Cause
   The last cycle's local mean ran off the end of the record, which lowered its amplitude by
   8 %, and the settling test took that cycle in.
Fix
   Cycles whose local-mean window leaves the record are not judged, and the settling test uses
   only whole cycles.
Run
   The first full ``signoff run``, start-up bench at tt, 85 C, then the measurement rerun on
   its files.

Kick amplitude read before the kick
-----------------------------------

Symptom
   ``startup.kick_mv`` about 0.1 mV at tt, where the tank rang with about 1.7 mV after the
   kick.
Cause
   The ring was taken from the first cycles above 0.1 mV after ``en``, which were the bias
   settling's own ring, 75 ns before ``ready`` fires the kick.
Fix
   The deck records ``ready``, and the ring is measured after its edge.
Run
   The first full ``signoff run``, start-up bench at tt.

Loop gain at ss lost to loading of the tank
-------------------------------------------

Symptom
   ``gain_min`` 1.67 at ss, 85 C, code 63 in the first circuit with separately biased stages,
   against 2.23 before the rework.
Cause
   The admittance breakdown of ``res`` at fp gave 0.87 mS for the resonator, 0.25 mS for the
   bank's switches, 0.13 mS for the trim device's drain (L = 0.15 um), 0.06 mS for the
   mirror output, 0.055 mS for the stage-2 gate (Miller through a lagging load) and 0.045 mS
   for the squarer's feedback resistor. Stage 2 drove a load that was mostly capacitance
   at fp, so its gain was 1.95.
Fix
   The trim device is long (L = 1 um), stage 2 is cascoded with 24 unit fingers, stage 1 has
   16, the squarer's feedback resistor is 200 kohm and the coupling resistor 800 ohm. The
   low-frequency crossing stays low because both stages' source bypasses act as high-passes.
Run
   Development loop deck and admittance breakdown, ss at 0 and 85 C, codes 0 and 63.

Larger source bypass moved the loop phase
-----------------------------------------

Symptom
   ``gain_min`` fell from 2.70 to 2.58 at ss, 85 C with the source bypasses at 2 pF instead of
   1 pF, and the loaded Q fell from 797 to 691.
Cause
   The bypass's phase lead at fp offsets the lag of the stage-2 load. With less lead the
   oscillation sits further from the tank's peak.
Fix
   The bypasses stay at 1 pF and 1.5 pF.
Run
   Development loop deck at ss and ff, 85 C, with the drawn bank's parasitics estimated.

Amplitude set by the stack's knee
---------------------------------

Symptom
   In the whole-circuit transient at tt the carrier on ``res`` grew to 0.38 V (code 63) and
   0.48 V (code 0), and the stage-1 cascode's drain-source voltage fell to 28 mV at the
   trough.
Cause
   Nothing limited the amplitude before the cascode left saturation. Four regulator designs
   failed first:

   * A rectifier pulling the stage-2 source gate down through 5 kohm moved that gate by
     20 mV, because the 2 pF of source gates needs tens of microamps.
   * A peak follower driving a steering device on ``s2`` left that device 0.35 V below its
     threshold, since the follower drops a whole VGS with body effect.
   * A weak-inversion detector biased from a resistive tap worked at 0.27 V, but its rest
     current rose tenfold from 0 to 85 C and took 160 uA from stage 2 at ss, 85 C, which
     cost 12 % of loop gain.
   * A minimum-length current mirror after the detector took 190 uA at rest at ff from its
     own channel-length modulation.
Fix
   The detector Mq rests at half the current of a diode Mqr fed with 2 uA, so its rest current
   holds over temperature, and Px (L = 0.3 um) returns 50 times its current into ``s2``. The
   trim device is narrower, which lifts ``res`` to 0.9 V. The carrier now settles at 0.29 V
   (code 63) and 0.32 V (code 0) at tt, and the least cascode drain-source voltage is
   167 mV.
Run
   Short start-up transient with the bank replaced, tt and ss, then the whole-circuit start-up
   transient at tt, codes 0 and 63.

Bias bench reading trapezoidal ringing as drift
-----------------------------------------------

Symptom
   ``bias_en.txt: i(vload1): still moving, by 1.71 %`` at ss and ff.
Cause
   With 0.5 ns steps the trapezoidal rule left a 1 ns sawtooth of about 1 % on the load
   currents, which the settling check counts as drift.
Fix
   The bias deck integrates with gear.
Run
   ``signoff sim`` of the bias bench at tt, ss and ff.

Gate-bias branch out of saturation at 1.62 V
--------------------------------------------

Symptom
   ``bias.start_ramp_ns`` 153.5 ns at ss, from the ``ib`` load alone.
Cause
   The cascoded PMOS output for ``ib`` had 0.22 V of room below 1.62 V, with its load at 1.4 V.
Fix
   The ``ib`` output has no cascode, and the cascode gate sits 0.22 V above ``nb`` instead of
   0.25 V. The ramp settles in 54.6 ns.
Run
   ``signoff sim`` of the bias bench at ss.

Span lost to the drawn bank's parasitics
----------------------------------------

Symptom
   ``loop.span_ppm`` 2249 at ff, 85 C with the drawn and extracted bank, against 2604 with the
   schematic bank on the same amplifier.
Cause
   Each unit's plate carries about 2.2 fF to ground once drawn (0.71 fF of MIM bottom plate,
   0.69 fF between the switch's drain and source strips, 0.3 fF in the follower and 0.35 fF of
   wiring), against 0.4 fF estimated, and the metal4 grid adds 33 fF against 10 fF. Off units
   therefore keep more capacitance at code 0.
Fix
   The unit is a 2 um MIM with a W = 6 um switch, which gives 2676 ppm at ff, 85 C with the
   drawn parasitics estimated. The coupling resistor went from 550 to 800 ohm to win back the
   loop gain that the larger bank costs at code 63.
Run
   ``signoff run signoff/foretune_bank.toml``, the loop bench at ff, 85 C with the extracted
   bank, and the development loop deck with 1.8, 2.0 and 2.1 um units.

Unused gate contacts under the metal1 minimum area
--------------------------------------------------

Symptom
   492 met1.6 errors in Magic's full DRC of the first bank layout.
Cause
   At L = 0.15 um the kit's MOS generator alternates the gate contacts of a multi-finger
   device between top and bottom, each with 0.067 um^2 of metal1. The contacts on the side
   that carries no wire stood alone.
Fix
   The fingers are joined by a poly bar on the wired side, and the unused contacts are widened
   into a metal1 strip (units) or joined by a metal1 rail (drivers).
Run
   Layout build, then Magic DRC with ``drc style drc(full)`` on the bank.

Guard-ring ties and a via2 below their enclosures
-------------------------------------------------

Symptom
   133 met1.4 and 24 via2.4a errors in the bank's bit drivers.
Cause
   The metal1 over each guard ring's contact was 0.015 um wider than the contact, and the
   via2 of the NAND's middle node sat on a 0.26 um metal2 pad.
Fix
   The metal1 extends 0.06 um past the contact, and every via2 pad is 0.37 um in one direction.
Run
   Magic full DRC of the bank.

Bank plates unreachable by the benches' probes
----------------------------------------------

Symptom
   Magic refused the label ``xb5_0/plate``, and the plates of bit 5 came out of extraction
   unnamed, so the code-step bench's ``v(xbank.xb5_0.plate)`` had no node.
Cause
   Magic labels cannot hold "/", and the matcher cannot tell identical units apart.
Fix
   The plates are labelled ``xb5_0_plate`` and ``xb5_31_plate``, the names that an extracted
   cell gives ``xbank.xb5_0.plate``.
Run
   ``signoff extract signoff/foretune_bank.toml foretune_bank``.

Mirror gates left floating by integer division
----------------------------------------------

Symptom
   LVS found 20 nfet groups in the mirror layout against 18, and ``vc`` merged into ``iref``.
Cause
   The layout script computed device offsets as w / 2 in Tcl, which is integer division for
   W = 5 and L = 1, so the gate pads were joined 0.5 um off their place.
Fix
   Sizes are read as doubles before any division.
Run
   ``signoff extract signoff/foretune_mirror.toml foretune_mirror``.

Pulse capacitor bottom plate unconnected
----------------------------------------

Symptom
   LVS: port ``vss`` lacked the pulse capacitor's bottom plate.
Cause
   The placement helper returned the plate height from a variable it had already
   overwritten, so the metal3 tie was drawn below the plate.
Fix
   Capacitors are placed by origin, and the plate extents follow from w and l.
Run
   ``signoff extract signoff/foretune_mirror.toml foretune_mirror``.

Via2 inside the cascode-bias capacitor
--------------------------------------

Symptom
   12 capm.8 markers ("MiM cap spacing to via2") at the vdd tie of Ccas.
Cause
   The MIM generator's abutment box leaves out the plate's 1.46 um rim, so placing by that
   box put the cap layer over the tie's via2.
Fix
   The capacitor is placed by its origin, and the tie sits 0.5 um beyond the cap layer.
Run
   ``signoff run signoff/foretune_mirror.toml --only drc``.

Replica diode too far from a well tap
-------------------------------------

Symptom
   17 LU.3 markers on the far end of the 16 um replica diodes.
Cause
   The replica's only tap was on the rail above, 17 um from its far end.
Fix
   N-tap strips run down both sides of the replica.
Run
   ``signoff run signoff/foretune_mirror.toml --only drc``.

Shorts and open ends in the first amplifier layout
--------------------------------------------------

Symptom
   LVS merged ``kick`` with ``readyb`` and put Mr1's source on ``vss``, a seventh Rt segment
   had a floating end, the Cb and Ccn taps reached ground only through the substrate, and
   Magic flagged capm.11 between Ck and Cc and LU.2 at Mqr.
Cause
   A via landed beside the kick drain strip, the route from Rb's ground end crossed the
   ``sr`` via stack, an odd segment count left a resistor end at the top, the tap rows had no
   via onto the ground spine, the two MIMs sat 1.34 um apart, and Mqr had no p-tap within
   15 um.
Fix
   Each was moved or joined in the layout script; resistor segment counts are always even.
Run
   ``signoff extract`` and ``signoff run`` of signoff/foretune_amp.toml.

Start-up at ss, code 63, still growing at the end of the record
---------------------------------------------------------------

Symptom
   At ss, 85 C, code 63 the start-up bench reported ``envelope not settled``: the carrier on
   ``res`` was 0.20 V at 450 ns and still rising, and the envelope changed by 51 % over the last
   fifth of the 500 ns record.
Cause
   The bias node ``nb`` carried 7 pF and, once the pre-charge switch let go near 0.87 V, settled
   through Mr1 and Rb with a time constant near 90 ns. Until then ``s1`` and ``s2`` sat below
   the sources' saturation voltage, the stages were short of current and the kick at ``ready``
   rang an amplifier with a loop gain near one.
Fix
   Three attempts were run. With Cb cut to 1.4 pF (time constant about 18 ns) the carrier was
   0.22 V at 450 ns and the envelope still changed by 29 % over the last fifth. Doubling the
   kick capacitor as well brought 90 % of the settled 0.23 V to about 430 ns after ``en``, but
   cost 6 % of loop gain at ss, 85 C, code 63, so the kick stays at 11 fF. Cb stays at 1.4 pF.
   A whole CI run with 650 ns records at 1.62 V then met start-up at ss, 85 C but found
   code 63 at ss, 0 C still creeping up (5.1 % over the last fifth of the start-up record,
   5.3 % in the noise bench's transient) with a time constant near 100 ns while the
   regulator closes. The code-63 records at 1.62 V now run to 750 ns. With the envelope's
   settled level taken from that longer record, the next clean-clone CI run put start-up at
   ss, 85 C at 510.6 ns against 500 with 25 ps steps, and 496.8 ns with the 30 ps steps that
   the CI time then required. The row is met, with no margin at ss, 85 C.
Run
   ``signoff sim`` of the start-up bench at ss, 85 C (schematic), once per attempt, the
   development loop deck at ss, 85 C for the loop gain, and the clean-clone CI runs of
   commits d81e5ae and a0904dc.

Bias outputs out of saturation while the supply ramps
-----------------------------------------------------

Symptom
   ``bias.start_ns`` 206 to 376 ns at four crossed corners with 1.62 V (fast transistors with
   typical passives at 85 C, sf, and slow transistors with low passives at 0 and 85 C).
Cause
   At 90 % of the supply ramp ``iref`` sat 0.20 to 0.32 V above ground, and the 3 um by 3 um
   output copies of the bias needed more than that to stay saturated.
Fix
   The copies are 6 um by 1.5 um, the same gate area at a quarter of the saturation voltage.
   The four crossings then settled in 22 to 180 ns.
Run
   ``signoff sim`` of the bias bench on signoff/crossed/foretune_crossed.toml at each crossing.

Loop gain and span lost on the extracted core
---------------------------------------------

Symptom
   With the amplifier, mirror and bank simulated from their extracted layouts, the loop bench
   gave ``gain_min`` 2.69 at ss, 85 C (3.65 on the schematic) and ``span_ppm`` 2322 at ff,
   85 C (3141 on the schematic).
Cause
   Taking one block at a time from its layout, the amplifier cost 23 % of the loop gain at
   ss, 85 C (2.82), the bank 8 % (3.37) and the mirror none (3.80); the bank cost 18 % of the
   span at ff, 85 C (2578 ppm), the mirror 8 % (2888) and the amplifier 3 % (3043). Removing
   the amplifier's extracted wiring one net group at a time gave back 11 % on ``g1``, 9 % on
   ``fb_out`` and ``d2``, 7 % each on ``g2`` and on ``s1``/``s2``, and 4 % each on ``dx`` and on
   ``ib``/``nb``; with none left the gain was the schematic's, so the fingers drawn as separate
   devices cost nothing. In the bank each released plate carried 2.2 fF to AC ground, 1.0 fF
   of it from the switch's shared drain running beside its grounded sources, 0.6 fF from the
   MIM's own bottom plate, and the top net 30 fF of grid.
Fix
   Three attempts on the circuit, each on the extracted core at ss and ff, 85 C:

   1. A stage-2 load 20 % larger (R2 3.0 um long). The gain at ss, 85 C stayed 2.68, since
      stage 2 there works into its output pole with little headroom, and the low-frequency
      crossing rose to 0.52.
   2. A 2.2 um bank unit. The span at ff, 85 C reached 2787 ppm, but the gain at ss, 85 C fell
      to 2.26, because the code-63 tank carries more capacitance and switch loss.
   3. A coupling resistor 26 % longer (Rc 2.2 um). The gain rose to 2.76, the low-frequency
      crossing to 0.53 at ss, 0 C.

   None was kept. The layouts were then redrawn for less wiring capacitance, each block in
   its own configuration: the amplifier with each gate node on its MIM's top plate, shallow
   gate bars fed from one end, no gate vias over the drains and drain contacts near their
   bars (gain 2.82 to 3.07 with the amplifier alone extracted); the mirror as in the entry
   below (span 2888 to 3057 with the mirror alone); and the bank with its drains' metal1 on
   the middle half and a slimmer follower pad (span 2578 to 2633 with the bank alone). With
   all three extracted, the clean-clone CI run of commit 29c5e09 gave a gain of 3.02 at ss,
   85 C and a span of 2501 ppm at ff, 85 C. Both rows are met, with none of the 15 % margin
   aimed for.
Run
   ``signoff sim signoff/foretune.toml loop --corner ss,ff --at temp=85 --samples 0`` for each
   attempt, the same on scratch configurations with one block's layout key each, and the
   loop deck rerun with the amplifier's wiring capacitances of one net group removed from
   its extracted netlist.

Mirror output loaded by its own wiring
--------------------------------------

Symptom
   With only the mirror taken from its extracted layout, the span at ff, 85 C fell from about
   3141 to 2888 ppm, because ``i1`` is wired to ``res``.
Cause
   The 17 cascodes of ``i1`` each had a drain stripe of their own, so ``i1`` carried 17 whole
   drain junctions (40 um2) and a metal3 trunk about 100 um long beside ``vbn`` and over the
   supply. The extracted net ``i1`` held 57.8 fF of wiring.
Fix
   The 17 cascodes are one 17-finger device at the end of the cascode row, with a dummy on
   each side, so neighbouring fingers share their stripes (21.5 um2 of drain junction). The
   trunk spans only that device, the boost switch sits beside it, and ``i1`` has an empty
   track beside it. Its wiring came to 30 fF, the span with the mirror extracted to
   3057 ppm at ff, 85 C and the loop gain at ss, 85 C rose from 3.80 to 3.93.
Run
   ``signoff sim`` of the loop bench at ff and ss, 85 C on a scratch configuration with only
   the mirror's layout key, and ``signoff run signoff/foretune_mirror.toml``.

Layout slips while redrawing the core
-------------------------------------

Symptom
   While the three blocks were redrawn for less wiring, the block configurations failed
   several times: LVS of the mirror with the 17-finger cascode's top gate contacts left
   floating, DRC m1.2 where its gate bar came 0.085 um from the stripes, DRC of the amplifier
   (mcon spacing and length) after the first drain contacts on part of each strip, capm.11,
   capm.2b_a and metal3/metal4 spacing after its MIMs were flipped inside their old
   footprints, and LU.2 with a taller gap between its stage rows.
Cause
   Below L = 0.26 um the kit's generator puts every other gate contact on top; the generator's
   first strip is a drain, so the contact offsets had the wrong sign; the flipped MIMs came
   within 1.34 um of unrelated metal3; the taller gap put n-diffusion more than 15 um from a
   p-tap.
Fix
   A second gate bar on top of the cascode, stepped 0.18 um down across it; the offsets'
   signs swapped and the dummy's shared strip left uncontacted; the MIM footprints grown
   outward with their drops moved away from the plates; the row gap restored.
Run
   ``signoff run`` of signoff/foretune_mirror.toml and signoff/foretune_amp.toml after each
   change, each ending SIGNOFF PASS at the last.

Divider-input swing short at ss, 0 C on the extracted core
---------------------------------------------------------

Symptom
   ``startup.swing_pct`` 75.7 % at ss, 0 C (limit 90 %) in the first run of every row on the
   extracted core, at code 63.
Cause
   The regulated carrier at code 63 came to 0.21 V there (0.23 V on the schematic). The
   squarer's first inverter sits under an 8 um header pfet whose drop moved its switching
   point below that of the buffer it drives, so with so small a carrier the buffer saw an
   offset swing and ``clk`` never reached the rails.
Fix
   The header is 24 um wide. Driven by a 2.1 GHz sine on ``res`` at ss, 0 C, ``clk`` swings
   101 % of the supply at 0.206 V and 86 % at 0.18 V (78 % and 58 % with the 8 um header).
   An extra inverter stage gave about the same and was not kept.
Run
   ``signoff run signoff/foretune.toml`` on the extracted core, then a squarer deck (the
   squarer and the divider input load, driven by a sine) at ss, 0 C for each variant.

Start-up at ss still over 500 ns on the extracted core
------------------------------------------------------

Symptom
   ``startup.time_ns`` 565 ns at ss, 85 C and 507 ns at ss, 0 C, code 63, on the extracted
   core (limit 500 ns). On the schematic the same corner gave about 505 ns.
Cause
   After ``ready`` the carrier falls to a few millivolts before it grows, for about 100 ns at
   ss, because ``nb`` and ``ib`` still settle through Mr1, Rb and Rx: the nfet pre-charge
   switch stopped a threshold below its gate and left ``nb`` 0.2 V short, and Ccn held 2 pF on
   ``ib``. The extracted wiring then lowers the loop gain, which slows the growth.
Fix
   Three attempts, on the schematic at ss, 85 C, code 63, each a start-up transient: a pfet
   pre-charge switch gated by ``ready`` (about 425 ns against 505), the pfet with Ccn halved
   to 1 pF (405 ns), and then a ``ready`` timer half as long (405 ns, no change, since the
   bias, not the kick, holds the loop back). The pfet and the 1 pF Ccn are kept. On the
   extracted core the row is still missed, by 13 % at ss, 85 C, and stands in
   ``signoff/pending``. Doubling the kick capacitor, which earlier gained about 70 ns, would
   cost about 6 % of the loop gain at ss, 85 C, which has none to spare.
Run
   ``signoff sim signoff/foretune.toml startup --corner ss --at temp=85`` on the extracted
   core, the start-up deck on the schematic for each attempt, and ``signoff run
   signoff/foretune.toml``.

CI at the edge of its CPU budget
--------------------------------

Symptom
   The first clean-clone CI run of the reworked circuit printed 175 CPU-minutes (with other
   simulations sharing the machine), and the second 149.5 CPU-minutes before it had reached the
   block configurations, against 150. The loop bench took 76 CPU-minutes of it (52 in the 30
   mismatch samples, each solving 66 operating points) and the start-up bench about 50. The
   green run of commit 1a98e42 printed 173.5 CPU-minutes, and the extracted core, which CI
   then did not run, took two to three times as long in every bench.
Cause
   Every ac in the loop bench solves a fresh operating point with gmin stepping, and the kit's
   models cost about 19 s of parsing in every run, so a run's time goes into operating points
   and set-up rather than frequency points. The start-up transients at 1.62 V need long
   records.
Fix
   The loop bench simulates 14 codes in each run (code 0, the six single bits, bit 5 with each
   other bit, and the checks 31 and 63) and composes the other 50 from them, as in the entry
   on the drawn bank's bits. A run on the extracted core takes about 45 s instead of 240 s.
   The start-up and noise transients run in 30 ps steps, with records set by the supply, and
   the wide sweeps take ten points a decade. With the extracted core in CI, a sign-off of
   ``signoff/foretune.toml`` on this machine's eight cores took 128 CPU-minutes, 82 of them in
   the start-up bench, 26 in the loop bench and 19 in the noise bench, and the clean-clone CI
   run of commit 29c5e09 printed 1229 s of wall time and 129 CPU-minutes.
Run
   The clean-clone CI runs of commits d81e5ae, a0904dc, 1a98e42 and 29c5e09 as printed by
   ``.ci/run``, and ``signoff run signoff/foretune.toml`` on the extracted core, timed.

Lookup figures not read by signoff
----------------------------------

Symptom
   The lookup's reset test, run as a command bench named ``lut_reset``, printed
   ``lut.unknown_outputs = 0``, and ``signoff sim`` answered that no line
   ``name = number`` was printed.
Cause
   A bench prints its figures without a prefix, and signoff names each one after the bench.
   A dotted name is not read as a figure, and the row's figure ``lut.unknown_outputs`` can
   only come from a bench named ``lut``.
Fix
   The testbench prints ``unknown_outputs = N``, and the bench is named ``lut``. The
   self-checking lookup bench must print ``failures`` under the same bench name. The flow
   script, which had printed ``flow.route_violations`` and the slacks the same way, prints
   ``route_violations``, ``setup_slack_ns`` and ``hold_slack_ns`` from the bench ``flow``.
Run
   ``signoff sim signoff/foretune.toml lut_reset --corner tt``, then ``signoff sim
   signoff/foretune.toml lut --corner tt``, and ``signoff sim signoff/foretune.toml flow
   --corner tt``.

Flow script without a violation count
-------------------------------------

Symptom
   The first run of ``flow/run.sh`` routed the lookup and then stopped with "no violation
   count" and no figure.
Cause
   The script looked for a line "Total number of violations" in the detailed router's log,
   which this OpenROAD writes as "Number of violations = N." (DRT-0199) after each pass.
Fix
   The script takes the count of the last DRT-0199 line of ``5_2_route.log``, which is the
   final pass, after antenna repair.
Run
   ``taskset -c 4,5 bash flow/run.sh``.

Divider output stuck high behind its own load
---------------------------------------------

Symptom
   With an ideal 2.3 GHz clock at ss, ``div_out`` stayed above 1.4 V and the XNOR node never
   fell below 0.84 V.
Cause
   The output is low for only half an input period (217 ps at 2.3 GHz). A complex gate with
   stacked pfets drove the 22 fF output stage directly, and its edges took 200 to 400 ps.
Fix
   The XOR is three small NANDs, and a two-inverter buffer (2.52 um pfet in the last stage)
   drives the 20 fF load.
Run
   Private ngspice deck of ``foretune_div15`` alone with an ideal clock, ss, 1.62 V, 0 C.

Divider periods of 1.2 and 1.8 input periods
--------------------------------------------

Symptom
   Output periods alternated between about 1.2 and 1.8 input periods at tt (2.1 GHz) and
   between 1.34 and 1.66 at ss (2.3 GHz) with an ideal clock.
Cause
   The rising-edge path passes one stage more than the falling-edge path (the q1 inverter after
   the flip-flop), and the retiming latch could not pull ``r`` up before the clock rose again,
   so the two edges that set the period arrived at different delays after their clock edges.
Fix
   The latch's second stage and the q2 pull-up are wider, and the q1 inverter's pfet is
   smaller, which slows the rising-edge path. With an ideal clock at ss the periods are 1.44
   and 1.56. Not fixed with the squarer in front of it, see the next entry.
Run
   Private ngspice deck of ``foretune_div15`` alone with an ideal clock, ss, 1.62 V, 0 C.

Divider misses ss behind the squarer
------------------------------------

Symptom
   ``divider.bad_periods`` 40 at ss. Output periods alternated between 1.40 and 1.60 input
   periods once the squarer had settled, while tt and ff gave 1.495 to 1.508.
Cause
   At ss and 2.3 GHz the squarer's first stage has a gain near one (its devices have about
   0.1 V of overdrive at 1.62 V, 0 C), so ``clk`` rose to only 1.50 V, with slow edges and a
   duty cycle of 47.5 %. The falling-edge path then reached the XOR about 40 ps later than
   the rising-edge path, relative to their clock edges. Earlier, a 30 ns settling allowance
   had also counted periods while the squarer's self-bias still moved.
Fix
   A pair of gates on ``q1`` (nfet and pfet, W = 0.42 um, L = 0.2 um) slows the rising-edge
   path to match. The periods are now 1.465 to 1.536 input periods at tt, ss and ff. The bench
   counts after 150 ns, once the squarer's input coupling has settled, which the carrier
   always has by the time it has grown, and its source is the tank's 1 kohm at resonance.
   At ss and 2.1 GHz, where ``clk`` swings fully, the trim leaves periods of 1.42 and 1.58,
   inside the tolerance but with less room.
Run
   ``signoff sim signoff/foretune.toml divider --corner ss`` (and tt, ff), and the same deck
   run privately with the divider on its own supply and its inner nodes saved, at 2.1 and
   2.3 GHz.

Bank model without pair terms
-----------------------------

Symptom
   Fitted as C(code) = c_fixed + sum of b_k c_k, the drawn bank's capacitance at fp missed
   its own simulation by up to 1.75 fF over the 64 codes, about 25 ppm of carrier against
   the 10 ppm limit of model_agreement.
Cause
   A released unit's plate couples to its neighbours, and bit 5's checkerboard is the only
   neighbour that the lower bits' units have. Setting bit 5 together with another bit moves
   that bit's capacitance.
Fix
   The model adds a term c_5k (and g_5k) for each lower bit k set together with bit 5, as the
   loop bench's composition does. The fit residual is then 0.008 fF.
Run
   ``signoff sim signoff/foretune.toml model --corner tt``, refitted from its bank files with
   and without the pair terms.

Model latched at DC in a transient
----------------------------------

Symptom
   The model oscillator, closed at ``res``, ran away to 7e12 V in a 1.5 us transient.
Cause
   The fitted load of the open amplifier on ``res`` has a negative conductance (go = -35 uS
   at fp), and the model had it at DC too, with nothing else holding ``res`` there.
Fix
   The amplifier's drive and its conductance act through a band-pass at fp (Q of 0.5), and
   1 Mohm holds ``res`` at DC, with go reduced by the same conductance so that the load at fp
   is as fitted. The closed model then settles near 0.3 V at code 0 (i_limit of 0.15 mA).
   The band-pass moved the model's frequency by less than 1 ppm against the transistors.
Run
   Private ngspice transient of the compiled model at code 0, tt parameters, 10 ps steps.

Lookup stimulus refused by d_source
-----------------------------------

Symptom
   The lookup bench stopped with "Time values in first column have to increase
   monotonically" from the temperature sweep's d_source.
Cause
   Each strobe wrote its reading one cycle ahead, and strobes two cycles apart then wrote the
   same time twice.
Fix
   Strobe and reading change together on the cycle boundary, half a cycle before the clock's
   rising edge.
Run
   ``python3 -m foretune lut`` on a scratch folder.

Divider above its current budget
--------------------------------

Symptom
   The divider alone draws 168 uA at tt and 2.1 GHz (its own supply, 20 fF load), against
   the plan's budget of 150 uA or less, and 184 uA at tt, 145 uA at ss and 208 uA at ff at
   2.3 GHz.
Cause
   The 20 fF load alone takes about 50 uA at 1.4 GHz. Every width added to meet the
   half-period low time at ss also loads the clock and the internal nodes.
Fix
   None in the divider. It replaced a two-inverter stand-in that drew about 40 uA, and the
   whole oscillator draws 1.759 mA at tt while oscillating, inside the specification's
   1.8 mA with 2 % to spare. A structure with fewer clocked devices would buy more room.
Run
   Private ngspice deck of ``benches/divider.sp`` with the divider on its own supply, and
   ``make run`` (startup bench at tt, 27 C, extracted core) for the whole oscillator.

Lookup bench blind in a clone with capitals in its path
-------------------------------------------------------

Symptom
   In the clean-clone CI run the lookup bench reported 174 failures: every strobe gave code 0,
   and the table had never been written. The same bench gave no failure in the working copy.
Cause
   ngspice turns the netlist to lower case, the ``sim_args`` string of ``d_cosim`` included,
   and the clone's folder from ``mktemp`` holds capitals. Icarus was asked for a file that does
   not exist, said so in the log, and ``d_cosim`` ran with no ports and no error.
Fix
   The bench copies the compiled lookup into the run folder and names it there, and it stops
   with an error, printing no figure, when ngspice's log shows that the lookup did not load.
Run
   The clean-clone CI run of commit dbc243f (``bash .ci/run``), and ``python3 -m foretune lut``
   on a folder with capitals in its path.

CI over its CPU budget with the divider
---------------------------------------

Symptom
   With the divider in the oscillator, ``signoff run signoff/foretune.toml`` took 231
   CPU-minutes on this machine's eight cores, and the clean-clone CI run of commit dbc243f
   187 CPU-minutes before it had reached the block configurations, against 150.
Cause
   Two things. In the small-signal benches the divider sat at rest with its dynamic nodes at
   no defined level, so every operating point of the loop bench fell back to true gmin
   stepping and the loop bench took 75 CPU-minutes instead of 26. And the divider's switching
   raises the cost of every start-up and noise transient, which with eight runs at once on
   eight cores took 100 to 117 CPU-minutes in the start-up bench alone.
Fix
   The small-signal benches (loop, gm and the model's amplifier run) hold the divider
   unpowered, so its gates still load ``clk``, and solve with KLU; the loop bench is back to
   24 CPU-minutes. The start-up bench solves with KLU, about an eighth faster, and its
   records were cut as far as the settled amplitude moved by less than 1 %. The noise bench
   starts from a charged resonator, holds the divider unpowered and sweeps only the steps it
   needs. The clean-clone CI run of commit 371e991 printed 1714 s of wall time and 158
   CPU-minutes. With the start-up records cut, that of commit 6dc28a7 printed 1501 s and 137
   CPU-minutes. The shorter records read the settled amplitude up to 1 % low, which moved
   the start-up time at ss, 85 C from 563 to 557 ns.
Run
   ``signoff run signoff/foretune.toml`` at commit 61b2e32, timed, the clean-clone CI runs of
   commits dbc243f, 371e991 and 6dc28a7, and a 350 ns start-up transient at tt with the
   divider powered and unpowered (193 s against 169 s).

Branch pairs across the PMOS-to-NMOS hop
----------------------------------------

Symptom
   Over the 30 mismatch samples at tt the mirror bench gave per-unit sigmas of 1.13 % for
   ``i1`` against ``ib``, 2.38 % and 2.29 % for ``i1`` against ``s1`` and ``s2``, and 2.37 %
   and 2.35 % for ``ib`` against them, against the specification's 1 %. ``bias_mismatch``,
   which is the ``s1`` against ``s2`` pair, read 0.40 % and passed.
Cause
   Both stage sinks copy one NMOS diode of 10 um2, which one PMOS unit of 18 um2 feeds, and
   ``ib`` was a single PMOS unit. Their errors enter every pair across the hop and cancel
   between ``s1`` and ``s2``.
Fix
   The hop's PMOS branch, the NMOS diode and ``ib`` are each 16 units as four series strings
   of four, about 0.3 % each. A string carries less than one unit of the same W/L, 8 % for
   the PMOS strings and 18 % for the NMOS diode string, so the hop's units are wider than a
   mirror unit. Drawn one finger a unit, the strings carried 2.3 % less than with two, and the
   stage currents at ss, 85 C fell with them (loop gain 3.03). The CI run of that layout
   (commit e7285a4) failed its spec check; the part of its output on record does not name
   the row, the model bench on that commit gives 1.76 ppm, its start-up bench at tt, 27 C
   meets its rows, and its other corners were not rerun. At 19 um for the hop and
   22.5 um for ``ib`` the extracted mirror gives 458.1 uA to stage 1 and 30.26 uA on ``ib`` at
   tt, against 458.3 and 30.27 uA before the strings. On the schematic the strings drift with
   temperature: the stage currents run 1.6 % lower at 0 C and 1.8 % higher at 85 C than
   before (ss, 85 C: 2.3 % higher).
   Two other ways were tried on the schematic and not kept. Strings of identical units raised
   the stage currents by 7 %, past ``i1``, which the trim cannot source. Single devices with W
   and L four times a unit's were 30 to 60 % off and drifted 5 to 8 % over temperature,
   because the kit's threshold depends on L.
   The strings put 2.5 times the gate capacitance on ``iref`` and 1.4 times on ``vbn``, and the
   old boost then settled the outputs in 79 to 86 ns instead of 30 to 49 ns. The replica and
   its pull-down are twice as large, the pulse capacitor is 0.5 pF, and the switch from the
   replica to ``iref`` is 12 um wide, because at 4 um ``iref`` lagged the replica by up to
   18 mV when the pulse ended.
   The first run on the redrawn mirror missed the span at ff, 85 C (2496.0 ppm against
   2500, 2501.2 before) and its start-up records at tt, 27 and 85 C did not settle. Half of
   the span went to the stage currents at 85 C, which leave the trim less current and
   ``res`` 24 mV lower. The rest was XNbst, the switch that charges ``vbn`` from ``i1``
   during the boost: its junction and stubs sat on ``res``. XNbst now takes the current from
   ``x1``, the units' side of the ``i1`` cascodes. Wiring on ``i1`` fell from 29.8 to 26.8 fF
   and the span at ff, 85 C rose to 2510.0 ppm. With the strings drawn one finger a unit and
   widened as above, the CI run of commit deef5bb gives 2509.7 ppm at ff, 85 C and start-up
   at ss of 541 ns at 85 C and 506 ns at 0 C, against 557 and 503 ns before the
   strings.
   Two pull-downs that track the reference better were tried on the schematic and dropped. A
   res_high_po pull-down followed temperature but landed ``iref`` 20 mV high at ss and low at
   ff. Copies of the reference's own unit finger, on the bias's gate line, landed it within
   14 mV at every corner, but the outputs fell 11 % when the pulse ended and took another
   40 ns to return.
Run
   ``signoff sim signoff/foretune.toml mirror --corner tt --samples 30`` before and after,
   the mirror and bias benches at tt, ss and ff at 0 and 85 C on scratch copies of the
   schematic, ``signoff run signoff/foretune.toml`` on the redrawn mirror (layout of commit
   f4232a5, then with XNbst on ``x1``, then one finger a unit with the widened units), the
   model bench and the start-up bench at tt, 27 C on commit e7285a4, the clean-clone CI run
   of commit deef5bb, and code-63 start-up transients of 350 ns at tt, 85 C and ss, 0 and
   85 C with the old and new mirror schematics.

CI over its CPU budget with the mirror strings
----------------------------------------------

Symptom
   The CI run of commit e7285a4 printed 172.6 CPU-minutes and failed its spec check, and the
   clean-clone CI run of commit 330d31e, green, printed 2073 s of wall time and 190.1
   CPU-minutes, against 150.
Cause
   The strings put 202 MOS devices and 244 capacitors in the extracted mirror, against 148
   and 141. A tt loop and start-up run of the drawn core took 42.0 CPU-minutes against 39.4
   before the strings. Most of the rest was the load. In the run of 330d31e, which shared the
   machine with one start-up run of another commit, the start-up bench took 109.3
   CPU-minutes, the noise bench 26.0 and the loop bench 32.1 with its fault run, and each
   start-up transient took 15 to 27 % more CPU than in a ``signoff run`` with nothing else
   beside it. Eight 200 ns start-up transients at once took 181 to 185 s of CPU each, four 167
   to 174 s, two 142 and 157 s and one alone 160 s.
Fix
   The loop bench reads the supply from its source instead of solving an operating
   point, goes to gmin stepping without the 100 plain Newton iterations that never converge,
   and in the mismatch samples steps gmin a hundredfold; every figure agreed with the old
   bench within 1 part in 10^6, and the loop bench with its fault run fell from about 45 to
   32 CPU-minutes. Four ways were tried and not kept. ngspice's device bypass cut the
   start-up transient's CPU by about 45 %, but ``ready`` fired 25 ns later at ff, 0 C and the
   span moved by 8 ppm. A current tolerance of 100 pA left the iterations as they were, and a
   voltage tolerance of 10 uV cut them by 4 % and moved the span by 9 ppm. Starting the noise
   bench with ``en`` high and a shorter record moved the amplitude by up to 0.6 % and saved at
   most a fifth of its CPU, since the carrier's cycles cost more than the quiet bias. A 40 ps
   step in the start-up bench cost more CPU than 30 ps at ff, 0 C and moved its start-up time
   from 205 to 193 ns and its span from 2509 to 2323 ppm.
   The clean-clone CI run of commit deef5bb, which ran two simulations at a time as the
   two-core machine would, printed 6005 s of wall time and 188.4 CPU-minutes: no less CPU
   than with every core in use and three times the wall time, so sign-off runs on every core
   again. Its start-up bench took 107 CPU-minutes, and the same
   start-up transient at tt, 27 C took 11.5, 13.3 and 15.6 CPU-minutes in three runs on this
   machine. The budget stays unmet until the start-up bench costs less, which needs fewer
   devices in the core or fewer transients. The clean-clone CI run of commit 035e3f1, with
   the ``foretune_ff_low`` configuration added, printed 2119 s and 197.5 CPU-minutes. Two
   clean-clone CI runs that shared the machine by mistake both failed: the start-up transient
   at ss, 85 C passed its 40-minute time-out, so that bench has little room on a loaded or
   slower machine.
Run
   The CI runs of commits e7285a4 and 330d31e, the clean-clone CI run of commit deef5bb,
   ``signoff sim signoff/foretune.toml loop startup --corner tt --samples 0`` on the old
   and new mirror side by side, a ``signoff run`` of the tree before the loop bench's change
   with a sampler of each process's CPU time, private copies of the start-up and loop decks with
   the options above, 200 ns start-up transients run one, two, four and eight at once, and
   the three clean-clone CI runs of commits 2f047ac and 035e3f1 (two of them at once).

Span with fast transistors at 1.62 V
------------------------------------

Symptom
   With fast transistors and low passives at 1.62 V the span was 2462.6 ppm at 85 C and
   2471.9 ppm at 0 C, against 2500 (extracted core, commit 7f1f9d7). The locked ff corner
   runs at 1.98 V only, where the span was 2509.7 ppm, so CI did not see it.
Cause
   At cap low the bank switches about 318 fF against about 520 fF of fixed and released
   capacitance on ``res`` at code 0. Read branch by branch at 2.12 GHz, ff, 85 C, the mirror
   output grows from 61.3 to 69.9 fF between 1.98 and 1.62 V. 1.0 fF of that is the junction
   of the ``i1`` cascodes (found by zeroing their drain areas); their drain-source voltage
   falls from 0.73 to 0.39 V, so the rest is most likely their gate capacitance, which was not
   separated. The released bank grows from 231.9 to 234.9 fF, and the amplifier falls by
   1.6 fF. A fF at both end codes costs about 3 ppm of span and a fF at code 0 alone about
   10 ppm. The largest share at code 0 is the released plates: about 5 fF a unit, of which
   2.3 fF is extracted parasitic capacitance (0.8 fF of it from the MIM's bottom plate to the
   substrate) and the rest the junctions and overlap of the switch and the follower.
Fix
   The bank switch is 5 um wide (two fingers of 2.5 um) instead of 6 um. The released bank at
   ff, 1.62 V, 85 C fell from 234.9 to 218.5 fF and the switched part rose from 314.8 to 329.2
   fF. Its on resistance at ss, 85 C, 1.62 V is about 230 ohm, read from the bank's loss at
   code 63 (R_on w C 0.036 at cap-high, over the 0.03 planned), and the 63 on switches load
   the tank with 356 uS instead of 294 uS, which took the loop gain at ss, 85 C from 3.153 to
   3.024 on a netlist copy. The coupling resistor is 900 ohm instead of 800 ohm, which gives
   back part of it: the drawn core gives 3.083 at ss, 85 C. On the netlist copy the two
   changes together raised the low-frequency crossing at ss, 0 C, code 0 from 0.522 to 0.554.
   Tried on edited copies of the extracted netlists at codes 0 and 63 and not kept: a 4.5 um
   switch (2632 ppm, loop gain 2.942 at ss, 85 C); the ``i1`` cascodes at L = 0.15 um and W =
   5.45 um (2413 ppm and 2.929: both rows moved the wrong way); a stage-2 load resistor 6 %
   longer (loop gain 0.2 % higher at ss, 85 C). Of the 30.4 fF from the bank's top plates to
   ground, 10.7 fF is inside the kit's MIM cells. On scratch copies of the bank layout,
   leaving the dummy ring's top plates unstrapped took 4.3 fF off and metal4 bars half as wide
   1.6 fF, at the price of floating dummies and series resistance, so the grid was left as
   drawn.
   On the drawn core the span is now 2605.9 ppm at 85 C and 2615.3 ppm at 0 C with fast
   transistors at 1.62 V, 2652.6 and 2661.9 ppm at 1.98 V, at least 3103.6 ppm at tt and
   3620.7 ppm at ss at either supply. Start-up at ss is 541.4 ns at 85 C and 504.4 ns at 0 C,
   against 540.7 and 506.2 ns before. The loop_spurious figure at ss, 1.98 V, 85 C is 0.604
   (limit 0.7), a crossing that was not run before the change. With slow transistors and low
   passives at 1.62 V, which is not a corner of the specification, the span is 2486.3 ppm at 0
   C and 2489.9 ppm at 85 C, short of 2500; it was not run before the change.
Run
   ``signoff run signoff/foretune_ff_low.toml`` before and after; ``signoff sim
   signoff/foretune.toml loop`` at tt and ss with ``--at vdd=1.62`` and ``--at vdd=1.98``, at
   ff, and at ss, 0 and 85 C; the start-up bench at ss, 0 and 85 C; private copies of the loop
   deck at codes 0 and 63 on edited extracted netlists, and an admittance breakdown of ``res``
   at ff, 85 C at both supplies; the loop bench with slow transistors and low passives at
   1.62 V through ``signoff sim`` of a scratch configuration.

Branch pairs with the amplifier as the mirror's load
----------------------------------------------------

Symptom
   With the amplifier as the mirror's load, as the oscillator wires it, ``ib`` against the
   stage sinks gave 1.421 % (``s1``) and 1.360 % (``s2``) sigma over the 30 samples at tt,
   against 1 %; ``i1`` against the sinks gave 0.950 and 0.917 % (loaded bench, extracted core,
   commit 4fd2261). The mirror bench, which holds the four outputs on fixed voltages, gives
   0.54 to 0.70 % (signoff run of commit 432c4a3).
Cause
   The reference current moves by 9.7 % sigma over the samples, most of it from the beta
   multiplier's single density finger (finding C1 of the specification's design review). The
   amplifier's bias chain turns it into voltage through Rb and Rx: over the 30 samples ``ib``
   spread by 63 mV and ``s1`` and ``s2`` by 30 mV, against 17 and 13 mV with an ideal
   reference current in the same deck. A stage unit alone at 0.285 V has about 20 %/V of output
   conductance (one device on a private deck at tt), so each sink follows ``s1`` or ``s2``.
   Regressed on the reference current, ``ib`` against ``s1`` moved 0.117 % per % of reference
   current; with the four outputs held at their nominal voltages, 0.022. Over 100 samples the
   pair gave 1.21 % loaded and 0.74 % held.
Fix
   None kept; the two ``ib`` rows stand in ``signoff/pending``. Five attempts:

   1. A cascode in the diode branch, gated from the stage-1 bias, so that the diode's drain
      follows ``s1``. Not built: on a private device deck the diode's four-unit strings have
      6.6 %/V of output conductance at 0.285 V against 20.5 %/V for a sink unit, so the
      tracking would remove only about a third of the error.
   2. One wide self-cascode on ``vbn`` over each stage's sinks, hop units widened to keep the
      stage currents (schematic mirror with the amplifier and bank extracted, 100 samples at
      tt): ``ib`` against ``s1`` fell to 0.72 to 0.79 %, but ``i1`` against ``ib`` stayed at
      0.83 %, because the ``ib`` strings still followed ``ib``.
   3. Self-cascodes over each stage's sinks (W = 640 and 960 um, L = 0.5 um, 40 um a unit) and
      over the four ``ib`` strings (W = 360 um, L = 0.5 um), hop units 25.5 um instead of 19 um
      so that the stage currents stay (a self-cascode takes about a quarter of a unit's current
      at a given gate voltage), and the boost switch 5 um instead of 3 um for the added gate
      on ``vbn``, drawn in the mirror (DRC, LVS and stage_mismatch passed). The six loaded
      pairs gave 0.21 to 0.91 % over the 30 samples (0.24 to 0.76 % over 100 samples on a
      private copy of the deck), but the whole ``signoff run`` gave a loop gain of 2.971 at ss,
      85 C (3.083 before) and loop_spurious 0.645 there. The self-cascodes' drain junction and
      gate overlap add capacitance on ``s1`` and ``s2``, which shifts the stages' phase at fp
      and moves the crossing off the tank's peak: on private copies of the loop deck at ss,
      85 C, code 63, T fell from 3.004 to 2.970, and taking 3 of Cs1's 12 fingers and 5 of
      Cs2's 18 off brought it back to 2.998. With L = 1 um self-cascodes instead (schematic,
      100 samples) ``i1`` against ``ib`` was unchanged (0.76 %) and bias_startup at ss rose to
      135 ns.
   4. Attempt 3 with Cs1 at 0.75 pF (9 fingers) and Cs2 at 1.1 pF (13 fingers), the amplifier
      redrawn (DRC and LVS passed). In the whole ``signoff run`` the loop gain at ss, 85 C was
      3.065, loop_spurious 0.564, the span at ff, 85 C 2652.5 ppm, supply current 1.752 mA,
      bias_startup 80.5 ns, and the six loaded pairs 0.20 to 0.90 %. But start-up at ss, 0 C,
      code 63 grew from 504.4 to 516.1 ns, and at tt, 85 C the code-63 start-up did not settle
      within its record (6.6 % over the last fifth), so neither the start-up row nor
      carrier_swing had a figure there. The self-cascodes put about 800 um2 more gate on
      ``vbn``: at ss the sinks reached only 297 of their 361 uA 60 ns after ``en``, and at tt
      and ff the stronger boost overshot, the stage-1 sink peaking at 2.7 and 3.0 times its
      settled current near 40 ns (bias bench), which pulled ``res`` down to about 0.52 V at tt,
      85 C before the carrier grew. The mirror and amplifier were put back as they were.
   5. Larger devices in the reference, in the bias block alone (a schematic block, so no
      layout changed). On a private deck of the bias alone, its output held 0.8 V below the
      supply, the reference current spreads by 8.55 % over 70 samples at tt (9.7 % in the
      loaded deck, where the mirror's input sets that voltage). Taking the mismatch off one
      group at a time gives 6.8 % from XM1, 4.6 % from the PMOS mirror fingers and 2.6 % from
      the NMOS output copies. Each variant below was put into private copies of the loaded
      deck (amplifier, mirror and bank extracted, bias from the variant's schematic), with XR
      retuned to 31 uA at tt.

      .. list-table::
         :header-rows: 1

         * - Reference
           - Spread
           - ``ib``/``s1``, ``ib``/``s2``, 30 samples
           - Same, 100 samples
         * - As built
           - 8.55 %
           - 1.421, 1.360 %
           - 1.213, 1.243 %
         * - XM1 and XM2 W = 12 um, L = 0.9 um, PMOS fingers W = 30 um, L = 0.6 um
           - 3.70 %
           - 1.054, 0.928 %
           - 0.862, 0.850 %
         * - XM1 and XM2 W = 8 um, L = 0.6 um, PMOS fingers W = 40 um, L = 1 um, output
             copies W = 12 um, L = 3 um
           - 2.57 %
           - 0.964, 0.836 %
           - 0.788, 0.768 %
         * - No mismatch in the bias
           - 0
           - 0.891, 0.739 %
           - 0.742, 0.686 %
         * - No mismatch in the bias or the amplifier
           - 0
           - 0.849, 0.662 %
           - 0.719, 0.641 %

      The first variant settles no slower than the present bias at ss, 0 C and at tt (its
      ready timer was not retuned), but still misses over the 30 samples. The second meets them with 4 % of room, but its
      larger PMOS gates slow the bias: the bias bench's start took 75 to 102 ns against 48
      to 60 ns, and the ready timer, whose finger no longer matched the mirror's, fired at 31
      to 35 ns, before the bias had settled. The longer XM1 also lowers the gate line ``g``
      by 0.10 to 0.14 V, so the minimum Nst no longer outpulls Pst2. At fs, 0 C, 1.98 V with
      high resistors the first variant's start-up node rose to 0.79 V, and its reference
      current stood 8.6 % above its value at 1.8 V.
      Neither variant was kept.

   The 30 samples draw a mirror floor of 0.85 % for ``ib`` against ``s1`` even with an ideal
   reference and amplifier, against 0.72 % over 100 samples. A repair with room therefore
   needs a reference near 2.5 % that still settles before ``ready``, with a start-up detector
   for its lower gate line, and better matching in the mirror, whose larger gates must still
   let ``vbn`` and ``iref`` settle at every corner.
Run
   ``signoff sim signoff/foretune.toml loaded --corner tt --samples 30`` on commit 4fd2261 and on
   attempt 3; private copies of that deck with seeds 1 to 100, with the outputs held, with an
   ideal reference current, and with mirror variants substituted; device decks of a unit, a
   string and self-cascodes; the bias deck with the mirror variants at tt, ss and ff;
   ``signoff run signoff/foretune_mirror.toml`` on attempt 3, ``signoff run
   signoff/foretune_amp.toml`` on attempt 4, and ``signoff run signoff/foretune.toml`` on
   attempts 3 and 4; private copies of the loop deck at ss, 85 C, code 63 with the mirror and
   the bypasses varied. For attempt 5: a private bias deck with 70 samples at tt and without
   mismatch over five process corners, 0, 27 and 85 C, 1.62, 1.8 and 1.98 V and three resistor
   corners; private copies of the bias bench's deck at tt, ss and ff; ``signoff sim
   signoff/foretune.toml bias --corner tt,ss,ff`` on a working copy with the 2.57 % reference;
   private copies of the loaded deck with the bias variants and with mismatch taken off the
   bias, the amplifier, the mirror's input, its sinks or the whole mirror, seeds 1 to 30 and 1
   to 100.
