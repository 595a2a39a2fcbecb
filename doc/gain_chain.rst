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
     - 77.3
     - 55.6
   * - squarer input
     - 18.4
     - 9.5
   * - trim device drain
     - 10.9
     - 3.1
   * - trim gate resistor
     - 8.0
     - 2.3
   * - amplitude detector through its coupling capacitor
     - 2.5
     - 12.2
   * - pre-charge switch, off
     - 0.1
     - 2.1
   * - pad, ESD and bump load
     - -0.0
     - 100.0
   * - stage-1 cascode drain
     - -1.3
     - 22.0
   * - stage-2 gate through its coupling capacitor
     - -39.2
     - 51.9
   * - total, R_A = 0.736 kohm
     - 1358.8
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1212 GHz)
     - At the low-frequency crossing (632 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.677 at +21.4 deg
     - 0.415 at +44.3 deg
   * - stage 1 into the tank, res over the gate
     - 2.56 at -164.4 deg
     - 0.369 at +126.4 deg
   * - stage-2 coupling, gate over res
     - 0.779 at -0.9 deg
     - 0.817 at -2.1 deg
   * - stage 2, fb_out over its gate
     - 2.62 at +143.0 deg
     - 3.1 at -168.7 deg
   * - loop gain T
     - 3.659
     - 0.387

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
     - 12.4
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
     - -7.0
     - 21.4
   * - stage-2 gate through its coupling capacitor
     - -43.1
     - 52.4
   * - total, R_A = 1.642 kohm
     - 608.9
     -

.. list-table::
   :header-rows: 1

   * - Factor
     - At fp (2.1337 GHz)
     - At the low-frequency crossing (644 MHz)
   * - coupling, fb_in to the stage-1 gate
     - 0.67 at +21.7 deg
     - 0.411 at +44.5 deg
   * - stage 1 into the tank, res over the gate
     - 5.95 at -166.0 deg
     - 0.515 at +126.5 deg
   * - stage-2 coupling, gate over res
     - 0.776 at -1.0 deg
     - 0.815 at -2.3 deg
   * - stage 2, fb_out over its gate
     - 2.7 at +144.1 deg
     - 3.13 at -168.6 deg
   * - loop gain T
     - 8.774
     - 0.539
