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
     - ``ready`` from the bias fires a 1.8 V step through a 19 fF MIM into the stage-1 gate, which
       pulls a charge pulse through the stage-1 transistor into ``res``.
     - startup bench, rows startup and carrier_swing, figure kick_mv
   * - DR2
     - MIM corners squeeze span against loop gain (cap-low span, cap-high loop gain at ss, 85 C).
     - high
     - Bank and loop sized at the kit's corners, switch sized at ss, 85 C, 1.62 V.
     - loop bench, rows span, loop_gain and loop_spurious at every corner
   * - DR3
     - A triode pull-up on each off unit loads the tank and cuts span and loop gain at code 0.
     - high
     - Each off unit's plate is held by a biased leaker of about 20 nA, below 2 uS at fp.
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
     - loop bench, and freq_offset_ppm of the startup bench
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
     - The leakers are biased at about 20 nA instead of off, which lifts a plate within about 1 us
       and stays below 2 uS at fp.
     - bank characterisation deck (32 to 31 transient); a code-change row is not built yet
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
