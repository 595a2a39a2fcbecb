Design failures
===============

Each entry gives the symptom, the cause, the fix and the run that showed it. Runs named
"development loop deck" were private ngspice runs at typical with bench current sources in
place of the bias and mirror; every other run is a ``signoff sim`` of the schematic.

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
