Crossed corners
===============

Foretune is specified from 1.62 to 1.98 V and from 0 to 85 C at every process corner. The
locked corners in ``signoff/foretune.limits.toml`` pair slow transistors with low supply and
high passives, and fast transistors with high supply and low passives. This page gives the
short benches at twelve crossings of those ranges that the locked corners leave out. Every
figure comes from the schematic, through ``signoff sim`` of
``signoff/crossed/foretune_crossed.toml``. These runs are outside CI, which reads only
``signoff/*.toml``, and the locked corners are not changed. They were made on the schematic of
commit d81e5ae and were not repeated after the pre-charge switch became a pfet and Ccn was
halved.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - res
     - cap
   * - ``ss_cold_high``
     - ss
     - 1.98
     - 0
     - high
     - high
   * - ``ss_hot_low``
     - ss
     - 1.62
     - 85
     - high
     - high
   * - ``ff_hot_low``
     - ff
     - 1.62
     - 85
     - low
     - low
   * - ``ff_cold_high``
     - ff
     - 1.98
     - 0
     - low
     - low
   * - ``ss_passive_low_cold``
     - ss
     - 1.62
     - 0
     - low
     - low
   * - ``ss_passive_low_hot``
     - ss
     - 1.62
     - 85
     - low
     - low
   * - ``ff_passive_high_cold``
     - ff
     - 1.98
     - 0
     - high
     - high
   * - ``ff_passive_high_hot``
     - ff
     - 1.98
     - 85
     - high
     - high
   * - ``sf_low``
     - sf
     - 1.62
     - 27
     - typical
     - typical
   * - ``sf_high``
     - sf
     - 1.98
     - 27
     - typical
     - typical
   * - ``fs_low``
     - fs
     - 1.62
     - 27
     - typical
     - typical
   * - ``fs_high``
     - fs
     - 1.98
     - 27
     - typical
     - typical

The configuration includes the locked limits file, so the tt, ss and ff corners and every
``[[spec]]`` row stay defined beside the crossings. ``signoff validate`` accepts it as it is.

Note that the loop and gm rows already sweep 0 and 85 C at each locked corner. For those rows
``ss_hot_low`` and ``ff_cold_high`` repeat the locked ss and ff corners at their other
temperature, and the code-63 loop gain of 3.72 at ``ss_hot_low`` is the one in
``doc/gain_chain.rst``. The bias and code-step benches have no temperature sweep, so these
two crossings are new for them.

Running the benches
-------------------

You run one bench at one crossing at a time, from the project's root, with its own output
folder:

.. code-block:: sh

   signoff sim signoff/crossed/foretune_crossed.toml bias --corner ff_hot_low \
       --schematic --samples 0 -j 2 --out build/crossed/bias_ff_hot_low

The same command runs ``mirror``, ``bank``, ``codestep`` and ``loop_ends``. The gm runs add
``--at temp=T`` with the crossing's own temperature, because the ``gm_lowest`` and
``gm_highest`` rows would otherwise run gm at 0 and 85 C as well. ``--schematic`` keeps the
drawn blocks' layouts in ``build/`` out of the runs. ``--samples 0`` leaves out the mismatch
rows, so the mirror bench gives its nominal currents only and ``bias_mismatch`` is not judged
here. The start-up transient is not run at these corners.

The broken loop runs from ``signoff/crossed/loop_ends.sp``. This is the loop deck cut to codes
0 and 63 with a 0.2 MHz fine sweep, and its bench has no post step, because
``python3 -m foretune loop`` needs all 64 codes. You read its sweeps with
``signoff/crossed/loop_ends.py``, which takes the main crossing and the largest other
zero-phase crossing from ``foretune.loop`` as ``foretune/loop.py`` does:

.. code-block:: sh

   python3 signoff/crossed/loop_ends.py build/crossed/loop_ends_*/spec/loop_ends/*

The span is the one that ``foretune/loop.py`` defines, from code 0 to code 63. The gain and
the largest other crossing cover codes 0 and 63 only, where ``loop.gain_min`` and
``loop.spurious_gain`` cover every code.

Results
-------

No block stopped working. Every run finished without an ngspice error, every operating point
was found, and both codes have their main loop crossing at every crossing. Four figures miss
their limit, all of them ``bias.start_ns`` at 1.62 V.

Bias start-up
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - From enable (ns)
     - From the supply ramp (ns)
     - ``bias.start_ns`` (ns)
     - At most 200 ns
   * - ``ss_cold_high``
     - 46.9
     - 0.0
     - 46.9
     - met
   * - ``ss_hot_low``
     - 46.4
     - 0.0
     - 46.4
     - met
   * - ``ff_hot_low``
     - 24.4
     - 205.8
     - 205.8
     - missed
   * - ``ff_cold_high``
     - 36.5
     - 0.0
     - 36.5
     - met
   * - ``ss_passive_low_cold``
     - 41.4
     - 375.8
     - 375.8
     - missed
   * - ``ss_passive_low_hot``
     - 36.1
     - 304.5
     - 304.5
     - missed
   * - ``ff_passive_high_cold``
     - 46.8
     - 0.0
     - 46.8
     - met
   * - ``ff_passive_high_hot``
     - 45.2
     - 0.0
     - 45.2
     - met
   * - ``sf_low``
     - 43.6
     - 237.2
     - 237.2
     - missed
   * - ``sf_high``
     - 41.9
     - 0.0
     - 41.9
     - met
   * - ``fs_low``
     - 43.2
     - 0.0
     - 43.2
     - met
   * - ``fs_high``
     - 41.4
     - 0.0
     - 41.4
     - met

Mirror
~~~~~~

No row judges the mirror without mismatch. The bench prints its currents only when the
operating point holds for 200 ns, and it held at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stage 1 (uA)
     - Stage 2 (uA)
     - Supply (uA)
     - Operating point
   * - ``ss_cold_high``
     - 378
     - 568
     - 567
     - held
   * - ``ss_hot_low``
     - 423
     - 634
     - 630
     - held
   * - ``ff_hot_low``
     - 605
     - 908
     - 904
     - held
   * - ``ff_cold_high``
     - 535
     - 802
     - 800
     - held
   * - ``ss_passive_low_cold``
     - 525
     - 787
     - 785
     - held
   * - ``ss_passive_low_hot``
     - 603
     - 905
     - 904
     - held
   * - ``ff_passive_high_cold``
     - 376
     - 564
     - 561
     - held
   * - ``ff_passive_high_hot``
     - 445
     - 667
     - 663
     - held
   * - ``sf_low``
     - 446
     - 669
     - 664
     - held
   * - ``sf_high``
     - 463
     - 694
     - 690
     - held
   * - ``fs_low``
     - 449
     - 673
     - 671
     - held
   * - ``fs_high``
     - 463
     - 694
     - 693
     - held

Stage-1 gm
~~~~~~~~~~

The gm at tt, 27 C is 4.38 mS, and every crossing must stay within 25 % of it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``gm.gm`` (mS)
     - Over tt
     - Within 0.75 to 1.25
   * - ``ss_cold_high``
     - 4.02
     - 0.917
     - met
   * - ``ss_hot_low``
     - 3.76
     - 0.857
     - met
   * - ``ff_hot_low``
     - 4.85
     - 1.107
     - met
   * - ``ff_cold_high``
     - 5.05
     - 1.151
     - met
   * - ``ss_passive_low_cold``
     - 4.69
     - 1.070
     - met
   * - ``ss_passive_low_hot``
     - 4.39
     - 1.002
     - met
   * - ``ff_passive_high_cold``
     - 4.20
     - 0.957
     - met
   * - ``ff_passive_high_hot``
     - 4.19
     - 0.956
     - met
   * - ``sf_low``
     - 4.29
     - 0.980
     - met
   * - ``sf_high``
     - 4.41
     - 1.007
     - met
   * - ``fs_low``
     - 4.33
     - 0.988
     - met
   * - ``fs_high``
     - 4.44
     - 1.013
     - met

Bank
~~~~

The span here is the bench's estimate from the bank capacitance. The span row itself is
judged on the loop below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0 (fF)
     - Code 63 (fF)
     - ``bank.span_est_ppm``
     - At least 2500 ppm
   * - ``ss_cold_high``
     - 164
     - 708
     - 4878
     - met
   * - ``ss_hot_low``
     - 171
     - 707
     - 4794
     - met
   * - ``ff_hot_low``
     - 138
     - 473
     - 3502
     - met
   * - ``ff_cold_high``
     - 134
     - 473
     - 3564
     - met
   * - ``ss_passive_low_cold``
     - 153
     - 473
     - 3316
     - met
   * - ``ss_passive_low_hot``
     - 152
     - 473
     - 3316
     - met
   * - ``ff_passive_high_cold``
     - 147
     - 708
     - 5095
     - met
   * - ``ff_passive_high_hot``
     - 148
     - 708
     - 5082
     - met
   * - ``sf_low``
     - 139
     - 582
     - 4346
     - met
   * - ``sf_high``
     - 135
     - 582
     - 4398
     - met
   * - ``fs_low``
     - 168
     - 582
     - 3972
     - met
   * - ``fs_high``
     - 162
     - 582
     - 4049
     - met

Code step
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``codestep.plate_settle_ns`` (ns)
     - Settled plate (V)
     - At most 1000 ns
   * - ``ss_cold_high``
     - 248
     - 1.32
     - met
   * - ``ss_hot_low``
     - 541
     - 1.08
     - met
   * - ``ff_hot_low``
     - 303
     - 1.22
     - met
   * - ``ff_cold_high``
     - 220
     - 1.47
     - met
   * - ``ss_passive_low_cold``
     - 429
     - 0.99
     - met
   * - ``ss_passive_low_hot``
     - 519
     - 1.09
     - met
   * - ``ff_passive_high_cold``
     - 230
     - 1.47
     - met
   * - ``ff_passive_high_hot``
     - 196
     - 1.55
     - met
   * - ``sf_low``
     - 385
     - 1.20
     - met
   * - ``sf_high``
     - 223
     - 1.53
     - met
   * - ``fs_low``
     - 562
     - 1.00
     - met
   * - ``fs_high``
     - 330
     - 1.33
     - met

Broken loop
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, code 0
     - Gain, code 63
     - At least 3
     - Span (ppm)
     - At least 2500 ppm
     - Largest other crossing
     - At most 0.7
   * - ``ss_cold_high``
     - 9.81
     - 4.76
     - met
     - 4298
     - met
     - 0.60 at 715 MHz
     - met
   * - ``ss_hot_low``
     - 7.97
     - 3.72
     - met
     - 4213
     - met
     - 0.54 at 678 MHz
     - met
   * - ``ff_hot_low``
     - 10.03
     - 6.39
     - met
     - 3061
     - met
     - 0.48 at 975 MHz
     - met
   * - ``ff_cold_high``
     - 11.71
     - 7.44
     - met
     - 3149
     - met
     - 0.51 at 1019 MHz
     - met
   * - ``ss_passive_low_cold``
     - 9.44
     - 5.99
     - met
     - 2883
     - met
     - 0.43 at 953 MHz
     - met
   * - ``ss_passive_low_hot``
     - 7.75
     - 4.95
     - met
     - 2872
     - met
     - 0.39 at 902 MHz
     - met
   * - ``ff_passive_high_cold``
     - 11.23
     - 5.47
     - met
     - 4511
     - met
     - 0.64 at 746 MHz
     - met
   * - ``ff_passive_high_hot``
     - 11.07
     - 5.31
     - met
     - 4505
     - met
     - 0.66 at 735 MHz
     - met
   * - ``sf_low``
     - 10.24
     - 5.58
     - met
     - 3808
     - met
     - 0.52 at 840 MHz
     - met
   * - ``sf_high``
     - 11.18
     - 6.15
     - met
     - 3878
     - met
     - 0.55 at 855 MHz
     - met
   * - ``fs_low``
     - 9.59
     - 5.38
     - met
     - 3482
     - met
     - 0.52 at 800 MHz
     - met
   * - ``fs_high``
     - 10.63
     - 6.01
     - met
     - 3573
     - met
     - 0.56 at 815 MHz
     - met

The closest of the met figures are the code-63 loop gain of 3.72 at ``ss_hot_low``, the
largest other crossing of 0.66 at ``ff_passive_high_hot`` and the span of 2872 ppm at
``ss_passive_low_hot``.

The spans in this table come from the schematic of commit d81e5ae and do not hold for the
drawn core. On the drawn core of commit 432c4a3 the span at ``ff_hot_low`` is 2605.9 ppm
(``signoff run signoff/foretune_ff_low.toml``, which CI runs), and at ``ss_passive_low_hot``
and ``ss_passive_low_cold`` it is 2489.9 and 2486.3 ppm, short of 2500 (the loop bench through
``signoff sim`` of a scratch configuration, outside CI). The other crossings' spans were not
run on the drawn core.

Misses
------

``bias.start_ns`` misses 200 ns at ``ff_hot_low`` (206 ns), ``sf_low`` (237 ns),
``ss_passive_low_hot`` (304 ns) and ``ss_passive_low_cold`` (376 ns). Start-up from enable
takes 24 to 47 ns at every crossing, so each miss is in the supply-ramp part of the figure.
That part counts from the supply crossing 90 % of its final value, which is 1.46 V here.
At that point the mirror outputs are still 5 to 13 % low, and they follow the supply into the
5 % band only at 1.49 to 1.52 V. Nothing starts late.

A DC sweep of the supply on the netlists of these runs (not kept) shows where the current is
lost. The reference current through XR stays within 3 % down to 1.46 V, while the current that
the bias sinks from ``iref`` falls by 5 to 12 %. At ``ss_passive_low_cold`` the copy into XNr
also stays within 3.3 %, so the loss is in the output devices. The mirror input holds ``iref``
1.15 to 1.27 V below ``vdd`` at these crossings, so at 1.46 V ``iref`` is only 0.20 to 0.32 V
above ground and the bias output devices (XNoa to XNoc) leave saturation. The mirror outputs
copy that shortfall. Low res raises the reference current and the mirror's gate-source voltage
with it, which is why ``ss_hot_low`` (``iref`` at 0.33 V, 3 % low) is met while both ss
crossings with low passives miss. At ``ff_hot_low`` and ``ss_passive_low_hot`` the ``ib``
output, whose unit has no cascode, is the last to settle, and at ``ff_hot_low`` the stage
currents alone settle within 118 ns.

Mend
----

The bias output devices XNr and XNoa to XNoc are now W = 6 um, L = 1.5 um instead of
3 um by 3 um: the same 9 um2 of gate, so they charge as fast, at a quarter of the saturation
voltage. The bias bench was run again at the four crossings after the change:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``bias.start_ns`` before (ns)
     - After (ns)
     - Limit (ns)
   * - ``ff_hot_low``
     - 205.8
     - 22.5
     - 200
   * - ``sf_low``
     - 237.2
     - 41.6
     - 200
   * - ``ss_passive_low_hot``
     - 304.5
     - 32.9
     - 200
   * - ``ss_passive_low_cold``
     - 375.8
     - 180.2
     - 200

``ss_passive_low_cold`` is met with 20 ns to spare, again in the supply ramp. The other
tables on this page were not run again after the change.
