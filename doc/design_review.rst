Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification, the plan and the locked limits. A second review of the plan added three
cases (R1 to R3). The first circuit as built was then read against the specification and
the plan (B1 to B7; B8 to B10 came later, from runs of the drawn core), and the reworked
amplifier and bias were given to a fresh reviewer
with only the specification, the plan, the earlier findings and the new netlists, who
reported four faults (N1 to N4). Each finding below gives its severity, the fix now in the design, and the run or test
that covers it. Where a covering run is not built yet, it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR1
     - No start-up kick: the enable ramp rings the resonator with a few microvolts, so growth to
       90 % takes 550 to 640 ns against 500 ns.
     - high
     - ``ready`` from the bias fires a 1.8 V step through an 11 fF MIM into the stage-1 gate, which
       pulls a charge pulse through the stage-1 transistor into ``res``. The ring measured 0.64 to
       1.09 mV at tt and ff (schematic), below the plan's 1.2 mV.
     - startup bench, rows startup and carrier_swing, figure kick_mv
   * - DR2
     - MIM corners squeeze span against loop gain (cap-low span, cap-high loop gain at ss, 85 C).
     - high
     - Bank and loop sized at the kit's corners, switch sized at ss, 85 C, 1.62 V.
     - loop bench, rows span, loop_gain and loop_spurious at every corner
   * - DR3
     - A triode pull-up on each off unit loads the tank and cuts span and loop gain at code 0.
     - high
     - Each off unit's plate is lifted by a minimum nfet follower on the bit's inverted gate,
       which sits in weak inversion, far below 2 uS at fp (a biased pfet leaker was tried first
       and failed, see the design failures).
     - loop bench at code 0, rows loop_gain and span
   * - DR4
     - 20 um2 PMOS mirrors miss 1 % matching.
     - medium
     - PMOS mirror devices of at least 70 um2, NMOS of at least 25 um2, pre-charge of the large gates.
     - mirror bench (bias_mismatch), bias bench (bias_startup)
   * - DR5
     - The loop bench's break does not see the closed loop's load.
     - medium
     - ``fb_out`` is loaded by a replica amplifier with its own bias and mirror, and by the
       join's 10 fF estimate. The replica's ``res`` is held at AC ground: the stage-1 cascode
       keeps ``res`` off ``fb_in``, and a replica that carried its own resonator and bank at the
       same code moved the crossing by 2 to 4 ppm and the gain by 0.2 % at tt and ss, 85 C
       (schematic), at twice the simulation time.
     - loop bench. Its crossing was compared once with the closed loop's, by voltage and
       current injection at the join in the first circuit's start-up deck: 0.09 ppm apart at
       code 0 and 0.38 ppm at code 63 (tt, 0 C, schematic). The join is now inside
       ``foretune_osc`` (B5), so that comparison was not repeated on the present circuit
   * - DR6
     - The divider figure passes a wrong XOR phase and a dead clock.
     - medium
     - The copy is ``q2`` of the rising-edge counter retimed by a latch that is open while
       ``clk`` is low, so it lags by 1.5 input periods by construction. The bench counts input
       cycles at the source and holds every output period to 1.5 +- 0.1 input periods; a
       missing period counts as bad and a short record is an error.
     - divider bench, row divider at tt, ss and ff; the period count's tests (wrong phase of
       0.5 and 2.5 periods, dead output, divide by 3, short and garbled records)
   * - DR7
     - A bank model without loss misses 10 ppm.
     - medium
     - The model bench fits C and G of the released bank and of each bit set, from the bank's
       .ac at fp at all 64 codes, with a pair term for each lower bit set together with bit 5
       (see the design failures), and takes the amplifier's gain and phase from its block run
       at the transistors' fp, so the phase is exact there.
     - model bench at tt, row model_agreement (64 codes against the transistor loop)
   * - DR8
     - The lookup can be read before it is written.
     - low
     - A written mask, cleared by reset, holds code 32 until every entry has been written,
       and a rewritten entry does not count twice.
     - lut bench (strobes before, during and on the edge of the last write must give
       code 32), Icarus reset test (row lut_reset), planted fault lookup_reset_code
   * - DR9
     - The gm spread nearly fills the 25 % window.
     - low
     - Sustaining devices are copies of the reference's unit finger at its current density,
       and their current comes from long sources copied from one diode.
     - gm bench (stage-1 gm at 2.1 GHz), goals gm_low_ratio and gm_high_ratio at 0 and 85 C
   * - DR10
     - The start-up bench needs both codes in one run.
     - low
     - One deck holds both codes, each record set by the supply and cut as far as the settled
       amplitude moves by less than 1 %, in 30 ps steps with KLU, and faults aim at the short
       benches. The divider's switching made this bench slower; the CI time entry of the
       design failures gives the run times.
     - CI time printed by ``.ci/run``
   * - R1
     - An off leaker cannot lift a plate that was just switched off, so a step from code 32 to 31
       can stay, fall or drift for milliseconds.
     - high
     - An nfet follower on the bit's inverted gate lifts a released plate within 174 to 433 ns
       at tt, ss and ff, and stays below 2 uS at fp.
     - codestep bench, row code_step_settle (a project row) at every corner
   * - R2
     - Dropping the 100 fF pad, ESD and bump load once the core is drawn reports span 17 % high
       and loop gain high at ss.
     - high
     - The pad load is a bench element on ``res`` in every deck, extracted runs included, and the
       drawn core never replaces it.
     - every deck that holds the resonator
   * - R3
     - Starting code 63 after code 0 in one transient hides a slow start or a dead kick.
     - medium
     - Each code starts in its own transient from an operating point with ``en`` low and an empty
       resonator.
     - startup bench
   * - B1
     - Stage 2 copied the trim device's small difference current, so the lowest loop gain over
       30 mismatch samples at tt ranged from 2.33 to 3.95.
     - high
     - Each stage's gm device sits on its own long source in the mirror (16 and 24 units of
       W = 10, L = 1 um, 160 and 240 um2), all copied from one diode. Stage 2 is AC-coupled from
       ``res`` and its current no longer depends on the trim.
     - mirror bench (bias_mismatch), loop bench over 30 samples (project row
       loop_gain_samples)
   * - B2
     - bias_mismatch compared two PMOS outputs, not the currents that set the stages.
     - high
     - The mirror bench holds ``s1`` and ``s2`` at their working voltage and compares the stage-1
       and stage-2 source currents, each over its unit count.
     - mirror bench (bias_mismatch), and the mirror's own configuration on the extracted mirror
       (stage_mismatch)
   * - B3
     - In oscillation the mean of ``res`` fell and the stage-1 cascode left saturation, so the
       stack set the amplitude.
     - medium
     - The bypass on ``s1`` holds stage 1's mean current, an amplitude regulator steers stage-2
       current away from M2 until the loop gain is one, and ``res`` rests at 0.9 V. The start-up
       bench prints the settled amplitude at codes 0 and 63 and the least drain-source
       voltage of the cascode and of M1, and the room left under the mirror.
     - startup bench (amplitude0_v, amplitude63_v, cascode_vds_mv, stage1_vds_mv,
       mirror_room_mv)
   * - B4
     - The noise estimate used a typed amplitude, 3 dB optimistic at code 63.
     - medium
     - The noise bench runs the closed loop at code 63 from ``en`` to its settled amplitude,
       then opens it for .ac and .noise, and takes the amplitude from its own transient.
     - noise bench (amplitude_v, phase_noise)
   * - B5
     - The loop was joined outside the IP.
     - medium
     - ``foretune_osc`` joins ``fb_out`` to ``fb_in`` with a 10 fF wire estimate; benches that break
       the loop place the blocks themselves with the same estimate.
     - startup bench, which runs ``foretune_osc`` as delivered
   * - B6
     - Loop gain 2.23 at ss, 85 C, code 63, and the low-frequency crossing left no room.
     - high
     - Both stages' source bypasses act as high-passes below fp, which lowered the
       low-frequency crossing; that room went into more stage-2 current, a cascoded stage 2, a
       long trim device and a 900 ohm coupling resistor. The gain chain is tabulated in the
       page on the gain chain.
     - loop bench at every corner and temperature (loop_gain, loop_spurious)
   * - B7
     - CI needed about 330 CPU-minutes.
     - high
     - The loop's crossing is refined on 1/T, which places a resonance within 0.01 ppm from
       steps of 0.8 MHz, so every run sweeps 111 points in 0.5 MHz steps. Each run simulates
       code 0, each bit alone, bit 5 with each other bit, and codes 31 and 63, and composes
       the other 50 codes from the bank's admittance, which is additive on ``res``; the two
       full codes must agree with their composition within 0.4 ppm. The start-up and noise
       transients run in 30 ps steps, with records set by the supply.
     - CI time printed by ``.ci/run``; tests of the refinement and of the composition on
       synthetic loops
   * - B8
     - ``bias_mismatch`` compared only the two sinks of one NMOS diode. ``i1`` and ``ib`` against
       the sinks missed 1 %, up to 2.4 % sigma.
     - high
     - Hop, diode and ``ib`` each four strings of four units.
     - mirror bench, bias_pair rows
   * - B9
     - Span 2462.6 ppm against 2500 with fast transistors and low passives at 1.62 V
       (extracted core, commit 7f1f9d7), outside the locked ff corner.
     - medium
     - Bank switch 5 um instead of 6 um; coupling resistor 900 ohm.
     - configuration foretune_ff_low, span row
   * - B10
     - With the amplifier as the mirror's load, ``ib`` against the sinks gave 1.42 % sigma
       against 1 % (extracted core, commit 4fd2261): the reference current's spread moved the
       outputs, and the sinks' output conductance followed.
     - medium
     - Not fixed: self-cascodes over the sinks and ``ib`` met it, but cost loop gain at ss,
       85 C, then start-up; larger reference devices reached 1.05 %. None kept. Pending
       (design failures page).
     - loaded bench, bias_load rows
   * - N1
     - Start-up at ss, code 63 missed 500 ns (516 ns at 0 C, 528 ns at 85 C): ``nb`` carried
       6.6 pF and settled with a 90 ns time constant after the pre-charge switch let go near
       0.87 V, so the stages were short of current when ``ready`` fired the kick.
     - high
     - Cb cut to 1.4 pF (about 18 ns through Mr1 and Rb), the pre-charge switch made a pfet
       so that ``nb`` follows ``res`` instead of stopping a threshold below its gate, and Ccn
       halved to 1 pF. On the schematic at ss, 85 C, code 63 start-up fell from about 505 to
       405 ns. On the extracted core it is 565 ns in the clean-clone CI run of 29c5e09, still
       missed. On the schematic a ``ready`` timer half as long changed nothing, because the
       stages' bias, not the kick, holds the loop back for about 100 ns after ``ready``. Not
       done: holding the regulator at rest until ``ready``.
     - startup bench at ss, 0 and 85 C, codes 0 and 63 (row startup)
   * - N2
     - The regulated carrier still reached 0.35 V at ss, 85 C, code 0, and MC, M1 and M2 spent
       about a quarter of each cycle below their saturation voltage.
     - medium
     - Not fixed in this circuit. ``res`` rests at 0.9 V and the start-up bench prints the least
       drain-source voltage of MC and M1 and the settled amplitude at every corner, so the
       margin is on record. A regulator that compares the detector current against a
       reference would hold one set point.
     - startup bench (cascode_vds_mv, stage1_vds_mv, amplitude0_v, amplitude63_v)
   * - N3
     - The oscillator draws 1.56 mA at tt, which leaves 0.24 mA for the divide-by-1.5 against
       its planned 0.25 mA.
     - low
     - Not fixed yet; it is met as it stands (row supply_current). The divider's own current
       will be judged when it is built.
     - startup bench (supply_current); divider not built
   * - N4
     - A step from code 0 to 63 at ss, 85 C pulls the mean of ``res`` from 0.90 to 0.48 V, and the
       squarer's AC-coupled input loses ``clk`` for 16 ns while it recovers.
     - low
     - Not fixed; no row covers code changes. The lookup is to step large code changes, or the
       squarer gets a faster bias recovery.
     - none yet (listed here for the lookup's design)

Changes to the plan during the first circuit
--------------------------------------------

The first circuit departs from the plan in the points below. Each change was checked by the
runs named beside it, not by a second review; the table lists what those runs showed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Checked by
   * - Stage 1 is cascoded, and a two-finger trim device whose gate sees ``res`` through
       100 kohm sets the DC level of ``res``.
     - The uncascoded stage at L = 0.15 um put about 2.6 kohm on the tank at fp, and the
       cascode leaves the DC level of ``res`` undefined without a hold.
     - loop bench at every corner, gm bench
   * - Stage 2 takes its gate straight from ``res``.
     - With ``res`` held near one unit gate voltage by the trim, no coupling network is needed,
       and its loss and capacitance leave the tank.
     - loop bench, start-up bench (supply current)
   * - The mirror has two outputs, ``i1`` (14 units) into ``res`` and ``irep`` (4 units) into the
       amplifier's cascoded replica, which sets the stage-2 and coupling biases. The mismatch
       figure compares these two branches.
     - Stage 2's current is a copy of the replica, so ``irep`` is the branch that feeds it.
     - mirror bench (bias_mismatch)
   * - Off units are lifted by an nfet follower instead of a biased pfet leaker.
     - The pfet in triode near ``vdd`` loaded each off unit by about 4.5 uS (see the design
       failures).
     - bank characterisation deck, codestep bench
   * - The loop pins ``fb_out`` and ``fb_in`` were pins of the top level, joined by the level
       above. They are now joined inside ``foretune_osc`` (B5).
     - The first circuit's start-up bench measured the closed loop's gain at the join by
       voltage and current injection, which needed the join outside the cell.
     - start-up bench, which now runs the delivered top cell
   * - The stage currents come from long NMOS sources in the mirror, stage 2 is AC-coupled from
       ``res`` and cascoded, and an amplitude regulator steers stage-2 current (B1, B3, B6).
     - The plan's mirrored stage copies left stage 2 on a difference current, and nothing held
       the amplitude inside the stack.
     - mirror, gm, loop, start-up and noise benches; review N1 to N5
   * - The squarer's input is ``res`` instead of ``fb_out``.
     - With the amplitude regulated, ``fb_out`` carries only about 0.2 V of carrier, while
       ``res`` carries 0.29 to 0.32 V at tt.
     - start-up bench (carrier_swing)
   * - The bank unit is a 2 um MIM with a W = 5 um switch instead of 1.8 um and 4.5 um.
     - Once drawn, each plate carries about 2.2 fF to ground, which cut the span at ff, 85 C to
       2249 ppm with the 1.8 um unit.
     - loop bench (span), the bank's own configuration (bank_span)

Changes made while drawing the core
-----------------------------------

The drawn blocks changed the circuit in the points below, each checked by the runs beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Checked by
   * - Every MIM in the amplifier has its gate side (``g1``, ``g2``, ``gq``) on the top plate.
     - The bottom plate picks up capacitance to the substrate and to the metal below, which
       divides the coupling.
     - loop bench on the extracted core; the amplifier's LVS
   * - The 17 cascodes of ``i1`` are one 17-finger device with shared stripes.
     - In the first extracted mirror, separate drain stripes and a long trunk put 57.8 fF of
       wiring and 40 um2 of junction on ``res``.
     - loop bench (span), the mirror's own configuration (stage_mismatch, LVS)
   * - The pre-charge switch on ``nb`` is a pfet gated by ``ready``, and Ccn is 1 pF.
     - The nfet left ``nb`` 0.2 V short, and the cascode bias chain took about 200 ns to settle
       at ss, 85 C (N1).
     - startup bench
   * - The bank's switch drains carry metal1 on their middle half only, with paired vias.
     - In the first extracted bank, the drain's metal1 beside the grounded sources put 1.0 fF
       on each plate.
     - bank configuration (bank_span), loop bench (span), codestep bench
