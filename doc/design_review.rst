Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification, the plan and the locked limits. A second review of the plan added three
cases (R1 to R3). Each finding below gives its severity, the fix now in the design, and
the run or test that covers it. Where a covering run is not built yet, it is listed in
``signoff/pending``.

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
     - ``fb_out`` is loaded by the squarer and by a replica amplifier whose ``res`` carries its own
       resonator and bank at the same code.
     - loop bench; its crossing was compared once with the closed loop's, found by voltage and
       current injection at the join in the start-up deck: 0.09 ppm apart at code 0 and
       0.38 ppm at code 63 (tt, 0 C, schematic)
   * - DR6
     - The divider figure passes a wrong XOR phase and a dead clock.
     - medium
     - Every output period is counted at the source and held to 1.5 +- 0.1 input periods.
     - divider bench (not built yet)
   * - DR7
     - A bank model without loss misses 10 ppm.
     - medium
     - The model fits a conductance with each bit's capacitance in both states.
     - model bench (not built yet)
   * - DR8
     - The lookup can be read before it is written.
     - low
     - A written flag, cleared by reset, holds code 32 until every entry is written.
     - lut bench and reset test (not built yet)
   * - DR9
     - The gm spread nearly fills the 25 % window.
     - low
     - Sustaining devices are copies of the reference's unit finger at its current density.
     - gm bench, goals gm_low_ratio and gm_high_ratio at 0 and 85 C
   * - DR10
     - The start-up bench needs both codes in one run.
     - low
     - One deck holds both codes at 0.8 us each, and faults aim at the short benches.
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
   * - The loop pins ``fb_out`` and ``fb_in`` are pins of the top level, joined by the level above.
     - The start-up bench measures the closed loop's gain at the join by voltage and current
       injection, which needs the join outside the cell.
     - start-up bench (its closed-loop prediction, startup_ac files)
