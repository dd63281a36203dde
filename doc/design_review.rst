Design review
=============

The plan was checked before design for faults that a concrete case at the
worst corner can show. Each finding is kept below with its failing case, its
severity, the fix, and the test or run that covers it in this project. A
finding whose cover is a part not built yet has its own entry in
``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard pfet diode needs 1.37 V of Vsg at ss_cold (50 uA), so the
       drain of MN0 falls below its 0.4 V source and the op-amp rails.
     - blocks phase margin and start-up
     - MP0, every pfet on vbp and the op-amp input pair are pfet_01v8_lvt.
     - ``phase_margin`` and ``startup`` rows at ss_cold; the pm bench prints
       the bias points; the planted fault ``mp0_standard_pfet``.
   * - 2
     - A crossing at 0.6 vdd leaves both switches off at ss_cold and node X
       drops 0.2 V to 0.5 V at every edge.
     - degrades settling and in-band error
     - lvt switches and skewed drivers (fast rise, slow fall) so the gates
       cross high and one switch stays on.
     - the settle bench prints ``x_min_v`` at every corner.
   * - 3
     - With triode switches X follows the output, so each transition carries
       charge that depends on the output level.
     - blocks in-band error
     - the model adds b_i (Vp - Vn) per transition, fitted from toggles against
       two backgrounds.
     - comes with the model (pending).
   * - 4
     - Only the mean of q_rise + q_fall over the eight elements counts in
       band; the old budget added the random part wrongly.
     - blocks in-band error in some samples
     - budget rebuilt from joint draws of all parts.
     - ``inband`` row with the model (pending).
   * - 5
     - Biasing the op-amp from vbp adds a positive path that costs 6 to 15
       degrees of phase margin.
     - blocks phase margin
     - the op-amp bias gates take vbp through a 1 Mohm and 3.2 pF low-pass,
       near 50 kHz against a 1.8 MHz loop crossing.
     - ``phase_margin`` row at every corner; ``startup`` row with the filter
       in place.
   * - 6
     - A stuck or starved DAC gives a flat record, zero residual and a
       perfect INL.
     - blocks every function row
     - every figure has a guard and is not printed when the guard fails.
     - tests on flat and half-scale records in ``tests/`` for settling, INL,
       power, trim, start-up and mismatch.
   * - 7
     - MNs at gm/Id = 5 leaves 25 mV of stack headroom at ff_hot, and at 6.5
       only at ss_cold the matching reaches 0.42 %.
     - degrades margin
     - MNs is four segments of 5.25/4.25 (89 um2), gm/Id 6.6 at tt, 7.9 at
       ss_cold and 5.4 at ff_hot.
     - ``function`` row at ff_hot (pending until met) and ``unit_mismatch``.
   * - 8
     - A start-up bench with the clock running takes hours for a 100 us ramp.
     - blocks start-up and CI time
     - the startup bench holds clk low and sel at 0x0F.
     - CI time of the startup bench.
   * - 9
     - The nominal trim step of 2/154 = 1.2987 % lies just under 1.30 %, and
       MSB leg mismatch takes about half of all parts over it.
     - requirement met nominally only
     - binary legs kept; the trim bench prints the largest nominal step and
       the datasheet states that the step is met by design only.
     - trim bench; spread in mismatch is a pending sweep.
   * - 10
     - Resistor temperature figures used tc1 alone.
     - cosmetic
     - tc2 and tnom = 30 C taken in (+2.9 % at -40 C, -5.8 % at 125 C).
     - ``fs_untrimmed`` at each corner.

Cases from a second check
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 11
     - Loop delay was stated from the level pin and level had no setup time,
       so a quantizer that samples on the rising edge adds a whole clock the
       loop filter does not expect.
     - the interface timing table of the README states the delay from the
       rising clk edge that samples level and the setup time level needs.
     - setup time and the flow's input delay come with the flow (pending).
   * - 12
     - Corner benches at the untrimmed code 10000 run ss_cold at 45 uA a unit,
       while the trimmed part carries 13 % more with the least headroom.
     - every bench but ``mismatch`` runs at its process corner's production
       code, found by the trim procedure at 27 C and 1.8 V.
     - ``x_min_v`` in the settle bench, and every row at ss_cold.
