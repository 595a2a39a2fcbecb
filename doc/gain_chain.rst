Gain chain
==========

This page is written by ``benches/gain_chain.py`` (``make gain-chain``) from ``signoff sim``
runs of the schematic at the two cases that bound the loop: ss, 85 C at code 63, where the
tank is lowest, and ss, 0 C at code 0, where the low-frequency crossing is largest. Each
branch on ``res`` is read through its own zero-volt source while ``res`` is driven alone,
at the peak of the tank. The factors come from the broken loop, as in the loop bench, at
fp and at the largest other zero-phase crossing. Their phases show the poles: the
coupling high-pass and the source bypasses lead, and the stage-2 load lags.

ss, 85 C, code 63
-----------------

.. list-table::
   :header-rows: 1

   * - Branch on res at fp
     - Conductance (uS)
     - Capacitance (fF)
   * - resonator
     - 1028.0
     - -962.4
   * - bank (on switches at code 63, off residue at code 0)
     - 262.4
     - 707.1
   * - mirror output i1
     - 76.9
     - 55.5
   * - squarer input
     - 18.1
     - 9.3
   * - trim device drain
     - 10.9
     - 3.1
   * - stage-1 cascode drain
     - 8.4
     - 22.1
   * - trim gate resistor
     - 8.0
     - 2.3
   * - amplitude detector through its coupling capacitor
     - 2.5
     - 12.2
   * - pre-charge switch, off
     - 0.4
     - 3.1
   * - pad, ESD and bump load
     - 0.0
     - 100.0
   * - stage-2 gate through its coupling capacitor
     - -40.1
     - 51.8
   * - total, R_A = 0.727 kohm
     - 1375.5
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1212 GHz)
     - At the low-frequency crossing (685 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.69 at +22.0 deg
     - 0.462 at +50.7 deg
   * - stage 1 into the tank, res over the gate
     - 2.56 at -165.8 deg
     - 0.351 at +124.1 deg
   * - stage-2 coupling, gate over res
     - 0.779 at -0.9 deg
     - 0.811 at -2.7 deg
   * - stage 2, fb_out over its gate
     - 2.62 at +143.9 deg
     - 3.02 at -172.0 deg
   * - loop gain T
     - 3.723
     - 0.398

ss, 0 C, code 0
---------------

.. list-table::
   :header-rows: 1

   * - Branch on res at fp
     - Conductance (uS)
     - Capacitance (fF)
   * - resonator
     - 547.7
     - -424.6
   * - mirror output i1
     - 69.8
     - 53.7
   * - trim device drain
     - 12.5
     - 3.0
   * - squarer input
     - 10.1
     - 9.3
   * - trim gate resistor
     - 8.4
     - 2.3
   * - bank (on switches at code 63, off residue at code 0)
     - 7.9
     - 170.8
   * - stage-1 cascode drain
     - 3.1
     - 21.6
   * - amplitude detector through its coupling capacitor
     - 2.6
     - 12.2
   * - pre-charge switch, off
     - 0.4
     - 3.0
   * - pad, ESD and bump load
     - 0.0
     - 100.0
   * - stage-2 gate through its coupling capacitor
     - -44.5
     - 52.3
   * - total, R_A = 1.618 kohm
     - 617.9
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1337 GHz)
     - At the low-frequency crossing (703 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.682 at +22.3 deg
     - 0.461 at +50.8 deg
   * - stage 1 into the tank, res over the gate
     - 5.94 at -167.4 deg
     - 0.488 at +124.0 deg
   * - stage-2 coupling, gate over res
     - 0.777 at -1.0 deg
     - 0.809 at -2.7 deg
   * - stage 2, fb_out over its gate
     - 2.7 at +145.0 deg
     - 3.07 at -172.0 deg
   * - loop gain T
     - 8.949
     - 0.559
