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
     - 77.0
     - 55.6
   * - squarer input
     - 18.1
     - 9.3
   * - trim device drain
     - 10.9
     - 3.1
   * - trim gate resistor
     - 8.0
     - 2.3
   * - stage-1 cascode drain
     - 7.8
     - 22.0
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
     - 1375.0
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1212 GHz)
     - At the low-frequency crossing (631 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.676 at +21.4 deg
     - 0.414 at +44.4 deg
   * - stage 1 into the tank, res over the gate
     - 2.55 at -164.2 deg
     - 0.369 at +126.5 deg
   * - stage-2 coupling, gate over res
     - 0.779 at -0.9 deg
     - 0.817 at -2.2 deg
   * - stage 2, fb_out over its gate
     - 2.63 at +143.0 deg
     - 3.11 at -168.7 deg
   * - loop gain T
     - 3.648
     - 0.388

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
     - 69.7
     - 53.7
   * - trim device drain
     - 12.4
     - 3.0
   * - squarer input
     - 10.1
     - 9.3
   * - trim gate resistor
     - 8.4
     - 2.3
   * - bank (on switches at code 63, off residue at code 0)
     - 7.7
     - 170.8
   * - amplitude detector through its coupling capacitor
     - 2.6
     - 12.2
   * - stage-1 cascode drain
     - 2.4
     - 21.5
   * - pre-charge switch, off
     - 0.4
     - 3.0
   * - pad, ESD and bump load
     - -0.0
     - 100.0
   * - stage-2 gate through its coupling capacitor
     - -44.0
     - 52.3
   * - total, R_A = 1.620 kohm
     - 617.4
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1337 GHz)
     - At the low-frequency crossing (643 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.669 at +21.7 deg
     - 0.411 at +44.5 deg
   * - stage 1 into the tank, res over the gate
     - 5.88 at -165.7 deg
     - 0.514 at +126.5 deg
   * - stage-2 coupling, gate over res
     - 0.777 at -1.0 deg
     - 0.815 at -2.3 deg
   * - stage 2, fb_out over its gate
     - 2.7 at +144.0 deg
     - 3.14 at -168.6 deg
   * - loop gain T
     - 8.670
     - 0.540
