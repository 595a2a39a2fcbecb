Gain chain
==========

This page is written by ``benches/gain_chain.py`` (``make gain-chain``) from ``signoff sim``
runs of the schematic committed with this page, at the two cases that bound the loop:
ss, 85 C at code 63, where the tank is lowest, and ss, 0 C at code 0, where the
low-frequency crossing is largest. Each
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
     - 1019.5
     - -954.2
   * - bank (on switches at code 63, off residue at code 0)
     - 317.2
     - 706.8
   * - mirror output i1
     - 74.9
     - 52.3
   * - squarer input
     - 18.4
     - 9.5
   * - stage-1 cascode drain
     - 11.1
     - 23.5
   * - trim gate resistor
     - 8.0
     - 2.3
   * - trim device drain
     - 7.7
     - 3.2
   * - amplitude detector through its coupling capacitor
     - 2.5
     - 12.1
   * - pre-charge switch, off
     - 0.1
     - 2.0
   * - pad, ESD and bump load
     - 0.0
     - 100.0
   * - stage-2 gate through its coupling capacitor
     - -41.5
     - 51.9
   * - total, R_A = 0.705 kohm
     - 1417.9
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1212 GHz)
     - At the low-frequency crossing (641 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.685 at +20.0 deg
     - 0.44 at +43.2 deg
   * - stage 1 into the tank, res over the gate
     - 2.54 at -163.8 deg
     - 0.371 at +127.2 deg
   * - stage-2 coupling, gate over res
     - 0.779 at -1.0 deg
     - 0.817 at -2.2 deg
   * - stage 2, fb_out over its gate
     - 2.75 at +143.9 deg
     - 3.17 at -168.1 deg
   * - loop gain T
     - 3.842
     - 0.422

ss, 0 C, code 0
---------------

.. list-table::
   :header-rows: 1

   * - Branch on res at fp
     - Conductance (uS)
     - Capacitance (fF)
   * - resonator
     - 531.6
     - -403.1
   * - mirror output i1
     - 71.5
     - 52.0
   * - trim device drain
     - 11.4
     - 3.0
   * - squarer input
     - 10.2
     - 9.4
   * - trim gate resistor
     - 8.4
     - 2.3
   * - bank (on switches at code 63, off residue at code 0)
     - 6.1
     - 150.6
   * - amplitude detector through its coupling capacitor
     - 2.6
     - 12.2
   * - pre-charge switch, off
     - 0.1
     - 2.0
   * - pad, ESD and bump load
     - 0.0
     - 100.0
   * - stage-1 cascode drain
     - -3.4
     - 21.6
   * - stage-2 gate through its coupling capacitor
     - -44.3
     - 52.4
   * - total, R_A = 1.683 kohm
     - 594.1
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1342 GHz)
     - At the low-frequency crossing (647 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.679 at +20.3 deg
     - 0.433 at +43.5 deg
   * - stage 1 into the tank, res over the gate
     - 6.18 at -165.2 deg
     - 0.525 at +127.0 deg
   * - stage-2 coupling, gate over res
     - 0.776 at -1.0 deg
     - 0.815 at -2.4 deg
   * - stage 2, fb_out over its gate
     - 2.78 at +144.6 deg
     - 3.16 at -168.0 deg
   * - loop gain T
     - 9.521
     - 0.586
