Foretune datasheet
==================

Foretune is a 2.1 GHz carrier source for SKY130 (1.8 V core devices) that needs no crystal
and no PLL. A two-stage sustaining amplifier holds an off-chip bulk-acoustic-wave (BAW)
resonator at its parallel resonance, and a bank of 63 equal MIM unit cells pulls the carrier
by about 3100 ppm over a 6-bit tuning word at typical (3136 ppm at tt, 27 C, loop bench on
the extracted core of commit 432c4a3). An AC-coupled squarer turns the
carrier on ``res`` into a CMOS clock, and a divide-by-1.5 gives the power amplifier a
1.4 GHz carrier that is isolated from the resonator. A temperature-to-code lookup in
synthesisable SystemVerilog holds the carrier on its channel from 0 to 85 C. A Verilog-A
model of the resonator, bank and amplifier, fitted from block simulations, stands in for
the transistors in system simulations.

Block diagram
-------------

::

                 en                         code[5:0] <---------- lookup (SystemVerilog)
                  |                             |                  ^   ^
            +-----v-----+    +------------+ +---v-----------------+  |   t[6:0], table writes
      vdd --| bias      |--->| mirror     |-| amp                 |--+-- res --[BVD resonator]-- vss
            | beta-mult.|    | PMOS i1,ib | | stage 1 (tank load) |        |
            | ready     |    | NMOS stage | | stage 2 (R load)    |     +--v---+
            +-----------+    | sources    | | regulator, kick     |     | bank |  63 unit cells
                             +------------+ +---------------------+     +------+
                                                   res --> squarer --clk--> div15 --> div_out (PA)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Pin
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Single supply of every block
   * - vss
     - ground
     - 0 V
     - Ground, also the resonator's grounded terminal
   * - en
     - input
     - CMOS
     - Enable. Low gives zero bias current, a quiet tank and a parked divider
   * - code0 to code5
     - input
     - CMOS
     - Tuning word, code0 is the LSB. Code 0 is the highest frequency
   * - res
     - analog
     - about 0.9 V DC
     - Resonator terminal: stage-1 drain, bank top plates and squarer input
   * - clk
     - output
     - CMOS
     - Square carrier at the resonator frequency, which clocks the divider
   * - div_out
     - output
     - CMOS
     - Carrier divided by 1.5, for a power-amplifier input of about 20 fF

The lookup's pins are listed under `Temperature lookup`_.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - Temperature
     - 0 to 85 C
     -
   * - Process corners verified
     - tt; ss with res and cap high; ff with res and cap low
     - ss at 1.62 V, ff at 1.98 V; the span also with ff at 1.62 V
   * - Resonator (Butterworth-Van-Dyke)
     - Rm 1.5 ohm, Cm 45 fF, C0 1 pF, fs 2.100 GHz
     - drift -20 ppm/C
   * - Pad, ESD and bump wiring on ``res``
     - 100 fF
     - kept in every bench
   * - Load on ``div_out``
     - 20 fF
     - power-amplifier input
   * - Drive of ``en`` and ``code``
     - kit inverter through 1 kohm
     - about 100 ps edges
   * - Lookup clock
     - 16 MHz
     -

Specification
-------------

The rows below are the specification's limits with the worst figure over corners and
mismatch, as ``signoff run`` judged them in CI. The Source column says what was simulated.
"Extracted core" means that the amplifier, the mirror and the bank ran from their extracted
layouts (wiring capacitance, no resistance) and the bias, the squarer and the divider, which
are not drawn, from their schematics; signoff therefore labels these rows "on the schematic".
"Model" rows ran the Verilog-A model, "RTL in Icarus" the lookup's source, and "routed
lookup" the lookup after the stock OpenROAD flow on sky130hd. Rows not met stand in
``signoff/pending`` with their reasons.

.. include:: datasheet_rows.rst

The span row is the locked ff corner at 1.98 V. With fast transistors and low passives at
1.62 V the span is 2605.9 ppm at 85 C and 2615.3 ppm at 0 C (``signoff run
signoff/foretune_ff_low.toml`` on commit 432c4a3, extracted core). The bias_mismatch row is the
stage-1 against the stage-2 sink; the bias_pair rows hold ``i1`` and ``ib`` against each sink
with the mirror's four outputs on fixed voltages. With the amplifier as the mirror's load, as
the oscillator wires it, the pairs of ``ib`` against the sinks fail 1 % sigma: 1.421 % against
``s1`` and 1.360 % against ``s2``; ``i1`` against ``s1`` gives 0.950 % (``signoff sim
signoff/foretune.toml loaded --corner tt --samples 30`` on commit 4fd2261, extracted core, 30
samples). They fail until the circuit is mended, and stand in ``signoff/pending``.

Frequency against code
----------------------

.. image:: freq_vs_code.png

The carrier falls monotonically from code 0 to code 63. Each step stays between 0.767 and
1.318 times the mean step over the 30 mismatch samples of ``signoff run
signoff/foretune.toml`` on commit 432c4a3. The plot comes from ``signoff sim
signoff/foretune.toml loop --corner tt --at temp=27 --samples 0`` on the extracted core
(commit 432c4a3).

Start-up from enable
--------------------

.. image:: startup.png

Each code starts from an operating point with ``en`` low and an empty resonator. ``en``
rises at 10 ns, the bias raises ``ready`` once it has settled, and the edge of ``ready`` kicks
the stage-1 gate through an 11 fF MIM, which rings the resonator from rest. The amplitude
regulator then holds the carrier near 0.3 V. The plot comes from the start-up bench at tt,
27 C in ``signoff run signoff/foretune.toml`` on commit 432c4a3 (extracted core), whose
start-up time was 309 ns and whose supply current was 1.754 mA with the divider running.
Start-up at ss is slower than the specification's 500 ns, see the rows above.

Phase noise
-----------

The phase noise is a Leeson estimate, not a simulation of the running oscillator. It
combines the amplifier's ``.noise`` at code 63, referred to the tank, with the loaded Q of
the loop and the carrier amplitude that the same bench takes from its own closed-loop
transient. ngspice adds no device noise in a transient, so no transient noise was run. The
row phase_noise above gives the worst estimate over the corners at 100 kHz offset.

Divide-by-1.5
-------------

``foretune_div15`` divides on the rising edge of ``clk`` by three with two true-single-phase
flip-flops, retimes the second flip-flop's output on the falling edge with a latch, and XORs
the first flip-flop's output with the retimed copy. The copy lags by 1.5 input periods, so
``div_out`` has two periods of 1.5 input periods in every three. The divider bench drives the
squarer at 2.3 GHz with 0.2 V from 1 kohm and counts 60 input cycles at the source after the
squarer has settled. Every output period lay between 1.464 and 1.536 input periods at tt, ss
and ff (``signoff sim signoff/foretune.toml divider``, schematic). While ``en`` is low the
squarer parks ``clk`` low and the divider's inner nodes are held high.

Temperature compensation
------------------------

.. image:: carrier_temperature.png

The lookup table is calibrated on the model. Every code is simulated at 0 and 85 C, each of
the 32 entries takes the code nearest the channel at its centre temperature, and the channel
is the centre of the band that the bank reaches at both ends of the range. With the typical
fit the channel is 2126.478 MHz, and the compensated carrier stays within 56 ppm of it from
0 to 85 C: half the largest step (30 ppm) and the drift across half an entry (26 ppm). The
plot and the records page (``carrier_records.rst``, every whole degree from 0 to 85 C) come
from ``make records``, which runs the model. Your table must be calibrated on the part
itself, because process spread moves the codes.

Temperature lookup
------------------

The lookup (``rtl/foretune_lookup.sv``) holds 32 six-bit codes indexed by ``t[6:2]``. You
write the table through the synchronous port after calibration. A strobe registers the
selected entry into ``code`` at the next rising edge of ``clk``, once every entry has been
written. Reset loads code 32 and clears the written mask, but not the table, so a strobe
before calibration leaves code 32. Reset is asserted asynchronously and must be released
synchronously to ``clk``. The temperature reading ``t`` spans 0 to 85 C in 128 steps
(0.66 C each), so one entry covers 2.66 C.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - 16 MHz system clock, rising edge
   * - rst_n
     - input
     - 1
     - Reset, active low. Loads code 32 and clears the written mask
   * - t
     - input
     - 7
     - Temperature reading; ``t[6:2]`` selects the entry
   * - strobe
     - input
     - 1
     - Registers the selected entry into ``code`` at the next edge, once all 32 are written
   * - wr_en
     - input
     - 1
     - Writes ``wr_data`` into entry ``wr_addr`` at the next edge
   * - wr_addr
     - input
     - 5
     - Entry to write
   * - wr_data
     - input
     - 6
     - Code to write
   * - code
     - output
     - 6
     - Registered tuning word

The routed lookup on sky130hd has no router violation and positive setup and hold slack at
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate, each
corner timed alone, as the rows above give.

Layout
------

The amplifier, the mirror and the bank are drawn in Magic with the kit's device generators
and pass DRC and LVS. The bias, the squarer, the divider and the lookup's routed block are
not part of the drawn core.

.. list-table::
   :header-rows: 1

   * - Bank
     - Mirror
     - Amplifier
   * - .. image:: layout_bank.png
     - .. image:: layout_mirror.png
     - .. image:: layout_amp.png

The bank is an 8 by 8 common-centroid array of the 63 units and one dummy inside a ring of
dummies. The mirror's PMOS units, their cascodes and the NMOS stage sources are
interdigitated with dummies at the row ends. The branch that feeds the NMOS diode, the diode
itself and the ``ib`` branch are each four series strings of four units, placed among the
other units and mirrored about the row centre, so that no pair of bias branches rests on a
single device.

Using the Verilog-A model
-------------------------

``model/foretune.va`` holds three modules: ``foretune_baw`` (the resonator, with its drift
taken from the simulator temperature), ``foretune_bank`` (six code inputs, switching at
0.9 V) and ``foretune_amp`` (a transadmittance from ``sense`` into ``res``). Their default
parameters are the fit at tt on the drawn core. The model bench refits them at any corner
and prints the fitted values in its log. Compile the model with ``make model`` (OpenVAF),
which writes ``build/model/foretune.osdi``. A closed oscillator at code 32 looks like this::

   * Foretune model at code 32
   .model baw foretune_baw
   .model bank foretune_bank
   .model amp foretune_amp

   Nbaw res 0 baw
   Cpad res 0 100f
   Nbank res c0 c0 c0 c0 c0 c5 bank
   Namp res res amp
   Vlow c0 0 0
   Vhigh c5 0 1.8
   .ic v(res)=1m

   .control
   pre_osdi build/model/foretune.osdi
   tran 2p 1.2u 0 2p uic
   .endc
   .end

The model's nodes have no DC level: ``res`` sits at 0 V instead of the 0.9 V of the
transistors, so you should read the carrier, not its DC. This deck oscillated at
2.126524 GHz (400 cycles counted from 0.98 us) with 0.21 V of carrier after 1.2 us. The
trapezoidal steps of 2 ps lower the frequency by about 60 ppm against the model's own .ac,
so take frequencies from .ac with
the loop opened: connect ``sense`` to a source (``Vinj sense 0 dc 0 ac 1``) and find where
v(res)/v(sense) crosses zero phase, as ``foretune/carrier.py`` does. ``i_limit`` sets the
amplitude and is not fitted. The model has no supply, enable, start-up or noise, and it
does not model the divider or the lookup.
