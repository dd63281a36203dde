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
     - ``charge_b`` row at every corner, missed and pending at 10.4 fC/V to
       15.8 fC/V on the extracted array. The model and inband benches fit
       b_i of every element from its toggles against both backgrounds and
       print them; ``tests/test_extract.py`` recovers a known b_i of either
       sign from a synthetic record.
   * - 4
     - Only the mean of q_rise + q_fall over the eight elements counts in
       band; the old budget added the random part wrongly.
     - blocks in-band error in some samples
     - budget rebuilt from joint draws of all parts.
     - ``inband`` row, two mismatch samples at every corner, which the
       model and inband benches back with the mean and spread of q_rise +
       q_fall. Five of six runs meet it and ss_cold sample 1 gives
       -80.4 dBFS, so the row is pending (finding 19).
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
     - the binary legs were kept at first, and the MSB step measured 1.306 %,
       1.394 % and 1.379 % on nominal devices. The trim is now unary (see
       24 and 29), so no step depends on the difference of two groups.
     - ``trim_step`` reads the largest of the 31 measured steps on nominal
       devices at every corner; ``make trim-spread`` measures every step in
       30 mismatch samples.
   * - 10
     - Resistor temperature figures used tc1 alone.
     - cosmetic
     - tc2 and tnom = 30 C taken in (+2.9 % at -40 C, -5.8 % at 125 C).
     - ``fs_untrimmed`` at each corner.

Findings on the first cut and on the switch drive
-------------------------------------------------

The first cut was read as a design review once it met every transistor row,
and the change that followed it was reviewed again before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With the switch gates at vdd, X sits near 0.83 V and the on switch is
       in deep triode, so the transition charge follows the sign of Vp - Vn
       (+21.2 fC and -21.1 fC per toggle at tt against the two backgrounds).
     - blocks in-band error
     - the driver pull-ups run from vhi, which a replica of the unit column
       sets so that the on switch is saturated.
     - the ``charge_b`` row at every corner (pending); the
       ``switch_margin`` row, which the planted fault ``one_latch_on_vdd``
       (one latch's pull-ups on vdd) fails at every corner.
   * - 12
     - The window for X is closed at tt, ff_hot and ss with 125 C with the
       first cut's stack and 50 mV margins.
     - blocks in-band error
     - s lowered to about 0.42 V, cascode 16/0.5, switches 10/0.15, margins
       of about 30 mV, X held at 0.65 V.
     - ``cascode_margin_v``, ``switch_margin_v``, ``x_min_v`` and
       ``x_max_v`` of the settle bench at every corner, and ss at 125 C in
       the sweep.
   * - 13
     - At ss_cold with 1.62 V, vhi must come within 25 mV to 42 mV of vdd,
       out of reach of a follower.
     - degrades margin
     - a pfet pass device that may turn fully on. With the wider switches vhi
       is 1.41 V at ss_cold, so the loop regulates at every corner and
       dropout is not reached.
     - ``drive_phase_margin`` and ``drive_startup`` rows at every corner;
       the pm bench prints ``drive_headroom_v``.
   * - 14
     - A replica with its switch drain at vdd sets every X 42 mV to 115 mV
       low through drain-induced barrier lowering.
     - degrades margin
     - the replica's drain sits one resistor drop below vhi, 0.86 V to
       0.97 V, which moves X by less than 10 mV. A follower copy of the
       output level was built first and had no headroom at ss_cold.
     - ``replica_x_v`` and ``x_target_v`` of the pm bench.
   * - 15
     - With the reduced swing the pull-ups lose their speed advantage, so the
       crossing was expected to lose its skew.
     - degrades margin
     - measured the other way: pull-ups widened twice made the gates cross
       at vhi, both switches sat fully on in the overlap, and b rose to
       12 fC/V to 19 fC/V. The pull-ups are 1.4 um wide, which crosses the
       gates below vhi.
     - ``charge_b`` and ``x_max_v`` at every corner.

Cases from a second check
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 16
     - Loop delay was stated from the level pin and level had no setup time,
       so a quantizer that samples on the rising edge adds a whole clock the
       loop filter does not expect.
     - the interface timing table of the README states the delay from the
       rising clk edge that samples level and the setup time level needs.
     - the flow constrains level from 6.25 ns to 8.75 ns after the rising
       edge, and the README gives its setup time from the flow (3.16 ns at
       ss_n40C_1v60 with a 5 % derate).
   * - 17
     - Corner benches at the untrimmed code 10000 run ss_cold at 45 uA a unit,
       while the trimmed part carries 13 % more with the least headroom.
     - every bench but ``mismatch`` runs at its process corner's production
       code, found by the trim procedure at 27 C and 1.8 V.
     - ``x_min_v`` in the settle bench, and every row at ss_cold.
   * - 18
     - The three sign-off corners leave out crossings that the supply,
       temperature and resistor ranges allow (slow and hot, fast at low
       supply, resistors against transistors).
     - ``make sweep`` runs the shortest bench of each block at seven
       crossings, each at its own production trim code.
     - the committed sweep table, failures included.

Cases from the drawn array and the model
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 19
     - In mismatch, q_rise + q_fall of single elements spread by 0.6 fC to
       3.4 fC rms, against 0.03 fC on nominal devices and the budget's
       0.2 fC, because the rising side of each latch was pulled up by a weak
       cross-coupled pfet alone and a rise and a fall used opposite halves.
       The in-band error was -72.1 dBFS at worst.
     - write pull-ups on both sides of every latch, so both halves switch
       hard on the same edge; the spread is now 0.6 fC to 1.7 fC rms and the
       worst in-band run -80.4 dBFS, still over the limit.
     - ``inband`` row; the planted fault ``switch_pair_unequal``, which adds
       a common part to q_rise + q_fall, moves the in-band error of tt
       sample 1 from -92.2 dBFS to -81.6 dBFS, and fails the ``x_dip`` row.
   * - 20
     - The shaper ranked all elements in one cycle and missed 80 MHz by
       6.2 ns at the slow library.
     - one-bit states, candidates for every level formed from the registered
       state, and a 9-to-1 pick after level.
     - ``flow_setup``, ``flow_hold`` and ``flow_route`` rows; the logic bench
       and ``make shaper-equivalence`` against the first RTL.
   * - 21
     - At level 8 the bias chain's noise reaches Ip - In in full, and the
       .noise estimate is -71.2 dBFS in the fs/64 band at tt, against
       -84.4 dBFS at level 4.
     - the added mirrors run in strong inversion, the op-amp's input pair is
       sized for its flicker noise, and two stretch rows print the estimate
       at every corner; no row of the specification holds noise.
     - stretch rows ``noise_level4`` (at most -90 dBFS) and ``noise_level8``
       (at most -85 dBFS) of the noise bench; ``make datasheet-noise``.

Cases from the review of the drawn design
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 22
     - With ties to the lower index the count of transitions follows the
       signal, so the mean of q_rise + q_fall over the elements becomes
       in-band error: -80.4 dBFS at ss_cold sample 1, where that mean is
       0.51 fC.
     - equal states rank by a saturating transition count, so every element
       changes about every second cycle and the count stays near four.
     - ``inband`` row at every corner and sample; the logic bench's checks of
       the rule against its direct form; the planted faults
       ``shaper_ties_high`` and ``shaper_off_key_sign``.
   * - 23
     - On the drawn array the switch gates cross far below vhi, both switches
       go off for about 100 ps, X falls 149 mV to 161 mV and the cascode
       leaves saturation by 51 mV to 75 mV.
     - make-before-break drivers: the falling gate is held at vhi until the
       rising gate is within a pfet threshold of vhi.
     - project rows ``x_dip`` (at most 0.05 V) and ``cascode_margin`` (at
       least 0 V) at every corner.
   * - 24
     - Trim cells sized with the mismatch constant of pfet_01v8, while that
       of pfet_01v8_lvt is about twice as large.
     - the trim is unary on nfet_01v8 cells: two 0.8/20 devices in series
       under a 0.42/1 switch, 32 um2 at gm/Id near 4, so a cell's current
       sigma is about 0.3 % and a leg of four cells about 0.15 %.
     - ``trim_step`` at every corner on nominal devices; the largest step of
       each of 30 mismatch samples from ``make trim-spread``.
   * - 25
     - A large trim array on vbp stalls start-up and squeezes MN0.
     - the cells sit on their own diode of 103 cells, fed by a pfet copy of
       Iref, so vbp and MN0 carry no more load than a copy.
     - ``startup`` rows at every corner and both ramps; the bias points of
       the headroom table in the design notes.
   * - 26
     - A multiplexer for y after the level pick takes the slow corner's
       setup slack.
     - each element holds its key and its next key for all nine levels is
       formed from registers, and level picks select, state and key
       together.
     - ``flow_setup``, ``flow_hold`` and ``flow_route`` rows.
   * - 27
     - The rows on X see only its dip, while X rises in the overlap and the
       on switch nears triode.
     - project row ``switch_margin``: the least Vds - Vdsat of either switch
       while it carries a tenth of the unit current or more.
     - the settle bench at every corner; ``charge_b``.
   * - 28
     - -y overflows at y = -16, which inverts the rule for the elements that
       most need a transition.
     - y saturates at -15 and +15.
     - the logic bench's case of 20 cycles at level 0 and then levels 1 and
       7, its long run at levels 8 to 15, and its check that every count
       lies in -15 to +15, against the direct form in integer arithmetic.
   * - 29
     - A 2/155 law spans exactly +/-20.0 %, so a span row on nominal devices
       is decided by rounding.
     - the law (246 + 4k)/308 steps by 1.2987 % and spans +/-20.13 %. The
       circuit bends the law by 0.2 % to 0.4 % of the span, which the planned
       (247 + 4k)/309 could not absorb, as the design notes record.
     - ``trim_step``, ``trim_span_low`` and ``trim_span_high`` at every
       corner.
   * - 35
     - Documents gave a 0.3 ns latch hold, which fails at ss_cold, ff drift
       from before the unary trim, and a drive-loop margin whose break leaves
       a path closed.
     - README and datasheet corrected.
     - no row.

Cases from the review of the return-to-split mode and the 17-level version
--------------------------------------------------------------------------

Findings 30 to 33 are covered with the return-to-split mode and the 17-level
version, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 34
     - At the extraction of that time (each element toggled alone over 109
       cycles, 315 s of a 422 s in-band run) the return-to-split rows add
       about 31 CPU-minutes and the 17-level version in both modes about 335
       more, while a 2-core machine must finish CI within 120 minutes, and
       the N = 8 flow already took 17 minutes.
     - the toggles pulse each element for one cycle in 68 cycles, the
       in-band record runs in Verilator, the whole-DAC benches simulate the
       array with its fingers merged and its dummies dropped, and the flow
       is shortened.
     - the time of CI on six cores and pinned to two, and the time of each bench,
       in the README; the old and new extraction side by side in the design
       notes.
