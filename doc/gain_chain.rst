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
     - 262.4
     - 707.1
   * - mirror output i1
     - 74.8
     - 52.3
   * - squarer input
     - 18.4
     - 9.5
   * - stage-1 cascode drain
     - 11.2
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
     - -41.7
     - 51.8
   * - total, R_A = 0.734 kohm
     - 1362.9
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1212 GHz)
     - At the low-frequency crossing (644 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.676 at +21.4 deg
     - 0.42 at +44.1 deg
   * - stage 1 into the tank, res over the gate
     - 2.64 at -165.1 deg
     - 0.37 at +127.0 deg
   * - stage-2 coupling, gate over res
     - 0.779 at -1.0 deg
     - 0.817 at -2.2 deg
   * - stage 2, fb_out over its gate
     - 2.7 at +143.7 deg
     - 3.16 at -168.9 deg
   * - loop gain T
     - 3.892
     - 0.402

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
     - 71.4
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
     - 7.7
     - 170.8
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
     - -3.3
     - 21.6
   * - stage-2 gate through its coupling capacitor
     - -44.5
     - 52.3
   * - total, R_A = 1.635 kohm
     - 611.8
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1338 GHz)
     - At the low-frequency crossing (650 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.67 at +21.6 deg
     - 0.414 at +44.4 deg
   * - stage 1 into the tank, res over the gate
     - 6.06 at -166.4 deg
     - 0.516 at +126.8 deg
   * - stage-2 coupling, gate over res
     - 0.777 at -1.0 deg
     - 0.815 at -2.3 deg
   * - stage 2, fb_out over its gate
     - 2.73 at +144.4 deg
     - 3.16 at -168.8 deg
   * - loop gain T
     - 9.014
     - 0.551
