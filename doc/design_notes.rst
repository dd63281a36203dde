Design notes
============

Each entry is a failure met while the design was built, with its cause and the
fix. Figures are from the schematic unless an entry says that they come from the
extracted array. The figures of the switch drive come from ``signoff sim`` runs
of the named bench at the named corner on 2026-12-20.

Bias and trim
-------------

Trim legs lost current at ss_cold
   The first trim switches were nfet_01v8_lvt devices in the leg drains, gated
   by the trim pins. With their sources at vbn (0.84 V) they had 0.78 V of gate
   drive at 1.62 V, so the 32-unit leg sat in triode and full scale came out at
   363 uA instead of 403 uA. The switches are now pfet_01v8_lvt devices driven
   by local inverters, which see the whole supply as gate drive.

Mirror ratio moved with finger width
   MP0 was drawn in 5.5 um fingers and the binary legs as single fingers of
   1 um to 16 um, so narrow-width effects gave each leg its own threshold and
   the ratio drifted from corner to corner. Every pfet on vbp is now made of
   fingers of w = 0.5 um, 154 of them in MP0.

Trim step over 1.3 % at every corner
   The binary trim law stepped by 2/154 = 1.2987 %, 0.0013 % under the limit,
   and the MSB step between codes 15 and 16 measured 1.306 % at tt, 1.394 % at
   ss_cold and 1.379 % at ff_hot on nominal devices, because the 32-finger leg
   and the smaller legs did not carry the same current a finger. Legs built of
   equal single-finger units with their own switches gave 1.284 % at tt, but
   their current then followed the corner apart from the 154 fingers of MP0,
   and the trim procedure ran out of range at ss_cold (code 31) and ff_hot
   (code 0). The legs were also 2 um2 fingers of pfet_01v8_lvt, the device
   with the PDK's largest mismatch constant, so 30 mismatch samples gave
   1.31 % to 1.66 %. The trim is now unary: 31 legs of four equal nfet_01v8
   cells, switched by a thermometer decode of the pins, so each step adds one
   leg and no step subtracts one.

Unary law bent by the summing node
   The first unary mirror followed the planned law (247 + 4k)/309, whose span
   of +/-20.06 % leaves 0.06 % to the +/-20 % of the specification. Its pfet
   turnaround had l = 4 um main devices under l = 1 um cascodes. On nominal
   devices at each corner's own supply and temperature it spanned -20.03 % to
   +19.99 % at tt, -20.00 % to +19.94 % at ss_cold and -19.98 % to +19.94 %
   at ff_hot (dc sweeps of all 32 codes in a development bench that is not
   kept in the project, schematic), so the top
   of the span missed at every corner. Three parts of the chain bend the law
   by similar amounts. The summing node falls by about 85 mV from code 0 to
   code 31, and the cells lose 0.05 % of their current with it. The cascodes
   of the turnaround did not hold the drains of the sum and its copy
   together, because the two cascodes see drain voltages that move in
   opposite directions with the code. The unit sources copy the input branch
   with 0.02 % to 0.1 % less current at code 31. Main devices of l = 8 um
   under l = 2 um cascodes straightened the law by about a third. Taking the
   unit cascode bias from the trimmed sum was also tried, because the unit
   sources came close to triode at code 31 on ff_hot. It did not straighten
   the law at 27 C and 1.8 V, and in a whole sign-off run it took the
   cascode margin at ss_cold to -0.011 V and b there from 19 fC/V to
   26 fC/V, so it was removed. What remains is 0.2 % to 0.4 % of the span,
   in the direction that shrinks it, and it also shrinks the steps. The law
   is therefore (246 + 4k)/308, which steps by 1.2987 % and spans +/-20.13 %
   before the bend. This measurement disagrees with the plan, whose law
   assumed a straight chain. At each corner's own supply and temperature the
   law spans -20.10 % to +20.07 % at tt, -20.08 % to +20.04 % at ss_cold and
   -20.08 % to +20.05 % at ff_hot, with a largest step of 1.2961 % to
   1.2971 % (the same development bench). The trim bench gives the margins
   below on nominal devices at 27 C and 1.8 V.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Largest step (%)
        - Smallest step (%)
        - Span at code 0 (%)
        - Span at code 31 (%)
      * - tt
        - 1.2971
        - 1.2940
        - -20.096
        - +20.072
      * - ss
        - 1.2972
        - 1.2943
        - -20.097
        - +20.075
      * - ff
        - 1.2970
        - 1.2931
        - -20.093
        - +20.063

   The step keeps 0.0028 % to 0.0030 % to the 1.3 % limit, 0.0042 % less than
   the planned law would have kept. That is about two standard deviations of
   a leg of four independent cells (0.15 % of the leg, 0.0019 % of full
   scale), so more parts have a step over 1.3 % (see the trim spread in the
   datasheet).

Headroom of the bias chain
   The plan's headroom table was recomputed on the unary mirror and the new
   op-amp: operating points at codes 0, 16 and 31, schematic, at each
   corner's own supply and temperature (operating points printed by a
   development bench that is not kept in the project). The table gives the least Vds - vdsat of the three codes. The
   lower device of each cell and the cell switches run in triode by design,
   and are left out.

   .. list-table::
      :header-rows: 1

      * - Device
        - tt (V)
        - ss_cold (V)
        - ff_hot (V)
      * - MN0
        - 0.483
        - 0.187
        - 0.806
      * - MP0
        - 0.473
        - 0.690
        - 0.194
      * - copy of Iref into the cell diode
        - 0.455
        - 0.363
        - 0.506
      * - upper device of a cell, fixed part
        - 0.377
        - 0.198
        - 0.526
      * - summing diode and its copy
        - 0.085
        - 0.080
        - 0.056
      * - cascode of the sum
        - 0.185
        - 0.458
        - -0.142
      * - cascode of the copy
        - 0.245
        - 0.217
        - 0.231
      * - cascode of the unit input branch
        - 0.247
        - 0.305
        - 0.184
      * - source segment of the unit input branch
        - 0.148
        - 0.203
        - 0.062
      * - op-amp input pair
        - 0.314
        - 0.455
        - 0.129
      * - op-amp tail
        - 0.459
        - 0.206
        - 0.728
      * - drive block pass device
        - 0.194
        - 0.021
        - 0.383

Cascode bias of the pfet turnaround at ff_hot
   The gate of the pfet cascodes is set by a diode at four times the current
   density of the summing diode. Its gate voltage changes little over the
   corners while that of the summing diode falls from 1.04 V at ss_cold to
   0.75 V at ff_hot, so at ff_hot the cascode of the sum runs 0.03 V to
   0.14 V below its vdsat and at ss_cold the main devices keep only 0.08 V.
   A diode at twice the density (w = 4 um) took the main devices at ss_cold
   into triode and shrank the span there to +19.81 %, so the four-fold diode
   was kept. The copy into the unit input branch keeps 0.22 V to 0.31 V on
   its cascode at every corner. The drains of the two main devices differ by
   under 3 mV at tt and ss_cold and by up to 44 mV at ff_hot, which is most
   of the bend left there.

Cell mismatch larger than planned, and copies that share a draw
   The plan sized a cell for 0.25 % from the threshold constant alone. A
   60-sample mismatch run of one cell at tt (0.8/20 twice in series at
   1.04 V of gate) gives 0.30 %, because the kit also draws the other
   parameters of the device. A leg written as one instance with m = 4 has
   the spread of one cell, 0.28 %. Runs on a single 0.8/20 device at 0.9 V
   of gate give 0.56 % for one instance, 0.58 % with m = 4 and 0.26 % for four
   separate instances. The kit does not scale the draw of m copies by
   1/sqrt(m), so in the mismatch runs each leg carries the spread of a single
   cell, twice that of four independent cells, and the fixed part and the
   diode carry far more than 246 or 103 cells would. A leg of four separate
   instances, or w and nf of four fingers, was not used: the first takes four
   times the devices and nf changes the current a finger by -23 % at nf = 4
   and +15 % at nf = 246 against m, which would bend the law. The trim spread
   is therefore pessimistic for the steps.

Trim curve slow to simulate
   An operating point of the whole DAC takes about four seconds with the
   decode and the cell array, because each one starts with gmin stepping, so
   the 32 codes took over two minutes a corner. The trim bench now sweeps a
   code source whose value the pin drivers decode, and every code starts from
   the last one's solution.

Mirror ratio moved with drain voltage
   At l = 1 um the lvt pfets run in weak inversion, where drain-induced barrier
   lowering is strong. MP0 sits at Vsd = Vsg (0.56 V at tt) and the legs at
   vdd - vbn (0.98 V), so the unit current came out 7 % high at tt and 20 % high
   at ff_hot, more than the trim range can take back at the ff corner. The legs
   and MP0 are now l = 4 um, which leaves 0.5 % at tt and 5 % at ff_hot.

Start-up stalled with a pull-up on ng
   A start-up current into the gate of MN0 (about 4 uA for 3 us at ss_cold)
   coupled the first-stage output high through the Miller capacitor, so the
   second stage sank the pull-up while the unbiased op-amp could not act. The
   start-up now pulls the op-amp's filtered bias node down until the loop
   current flows, and the op-amp drives ng itself.

Start-up slowed by the bias filter
   With the op-amp bias brought up through the 1 Mohm filter, start-up took
   8.3 us at tt. Pulling the filtered node directly brought it to about 1 us.

Op-amp input pair in triode at ff_hot
   The lvt pfet threshold falls to about 0.15 V at ff_hot, and standard nfet
   diode loads at 0.65 V held the pair drains above gate plus threshold. The
   first-stage gain fell to about 6. lvt nfet loads and a lower-overdrive pair
   fixed it.

Long start-up pull-down refused by the model
   nfet_01v8 at w = 0.42 um, l = 20 um fails the ss model check (negative
   pclm). The pull-down is three l = 15 um devices in series.

Op-amp noise set by its loads
   At level 8 the reference op-amp gave 26 % of the in-band noise power at tt
   (.noise estimate, schematic bias, extracted array). Its diode loads ran at
   gm/Id near 16 with more transconductance than the 16/2 input pair, and
   most of their noise was white, 57 % of it between 300 kHz and the 1.25 MHz
   band edge, below the 1.8 MHz loop crossing. The pair is now 256/2 in weak
   inversion on twice the tail current, with 512 um2 a device for its
   flicker noise, and the loads are 12/8 at gm/Id near 8. The op-amp's part
   of the level-8 noise fell by 8.6 dB to 10.0 dB at the three corners, to 4 %
   of the total at tt.

Input pair in triode at ff_hot with the new loads
   Longer loads at a lower gm/Id raise the pair's drains. With the bulk of the
   pair on its tail, a 64/2 pair on 2/4 loads kept 0.22 V less than its vdsat
   at ff_hot, and the loop gain fell to 56 dB with a 38 degree phase margin.
   With the bulk on vdd the body effect raises the pair's threshold by 0.28 V
   at ff_hot, where the tail sits lowest, and by 0.11 V at ss_cold, so the
   pair keeps 0.13 V over vdsat at ff_hot and the tail keeps 0.44 V at
   ss_cold.

Reference current moved by the new loads
   With the new loads and the old 40/2 output device, the first-stage output
   sat 0.126 V below the load diode and Iref fell by 0.36 % at tt and 0.63 % at
   ff_hot. The output device is now 30/8, at the loads' current density. Its
   lower transconductance took 1/gm above the 4.3 kohm zero resistor, which
   would move the zero to the right half-plane, so the resistor is now
   8.1 kohm. A doubled Miller capacitor (6.4 pF) holds the loop crossing near
   3 MHz against the doubled pair transconductance.

Trim decode in every transient
   The thermometer decode of the trim pins took 43 kit cells, about 200
   transistors. The code never changes within a bench, but the static nodes
   of the decode still cost a device evaluation at every time step of every
   whole-DAC transient. Each leg is now switched by its own series-parallel
   network of nfet_01v8 switches gated by the pins themselves, 129 switches
   in place of the 31 leg switches and the decode (see the mirror netlist).
   Two settle runs at tt, started side by side on the same machine, took
   144.5 s of CPU time before and 115.0 s after, 20 % less. The dc sweep of
   the trim bench at tt, run the same way, took 85.7 s and 58.1 s.

   The least gate drive of a network switch is at ff_hot and not at ss_cold.
   The summing node sits at 0.55 V to 0.62 V at ss_cold, which leaves a switch
   about 1 V of gate drive, and at 1.13 V to 1.24 V at ff_hot, where the gate
   is only 0.74 V to 0.85 V above it and the source sits 1.1 V to 1.2 V above
   the bulk. Because the path through a leg changes with the code, from one
   switch to five in series, each size was judged on dc sweeps of all 32 codes
   at each corner's own supply and temperature (a development bench that is not
   kept in the project, schematic, nominal devices). The table gives the
   largest drop from the summing node to the drain of an on leg, the largest of
   the 31 steps, and the least Vds - vdsat of the upper device of a leg at
   ss_cold.

   .. list-table::
      :header-rows: 1

      * - Leg switch
        - Largest drop, ss_cold, tt, ff_hot (mV)
        - Largest step, tt, ss_cold, ff_hot (%)
        - Upper device at ss_cold (V)
      * - one 0.42/1 a leg, before
        - 17, 35, 83
        - 1.2971, 1.2965, 1.2959
        - 0.197
      * - 0.42/1
        - 58, 96, 165
        - 1.2972, 1.2965, 1.2964
        - 0.152
      * - 1/0.15
        - 8, 16, 43
        - 1.2974, 1.2967, 1.2964
        - 0.202
      * - 1/0.15, nfet_01v8_lvt
        - 4, 6, 10
        - 1.2974, 1.2967, 1.2978
        - 0.206
      * - 0.42/0.15, kept
        - 33, 44, 67
        - 1.2972, 1.2965, 1.2961
        - 0.181

   Switches of the held-on size raise the steps at codes 8, 16 and 24, where
   many legs move to a shorter path. Wider switches leave the leg drains up to
   35 mV above the fixed part's at tt, so every leg carries a little more than
   the law assumes and the largest step there rises by 0.0003 %. The lvt
   switches leak at ff_hot, which raised the step at code 16 to 1.2978 % and
   narrowed the span to -20.040 % and +20.001 %. The 0.42/0.15 switches keep
   the upper device of every leg within 16 mV of the fixed part's margin at
   ss_cold. At ff_hot the leakage of the nodes that a partly conducting network
   joins to the summing node, and the path changes, still raise the steps at
   codes 4, 8, 16 and 24, by up to 0.0018 % at code 16. The largest step there
   is 1.2961 %, 0.0002 % above that of the decode.

   The benches gave the figures below, from ``signoff sim`` runs of one bench
   at one corner each on 2026-12-21, before on commit b9da1b3 and after on
   the commit that brought the networks. The production codes stay 16, 27
   and 5. The start-up figures are for the 1 us ramp, and both designs start
   within the 100 us ramp (0 us).

   .. list-table::
      :header-rows: 1

      * - Row, corner
        - Before
        - After
      * - trim_step, tt, ss_cold, ff_hot (%)
        - 1.2971, 1.2972, 1.2970
        - 1.2973, 1.2972, 1.2972
      * - trim_span_low, tt, ss_cold, ff_hot (%)
        - -20.096, -20.098, -20.092
        - -20.098, -20.099, -20.095
      * - trim_span_high, tt, ss_cold, ff_hot (%)
        - +20.072, +20.076, +20.061
        - +20.073, +20.077, +20.062
      * - fs_trimmed, tt, ss_cold, ff_hot (%)
        - +0.126, +0.555, +0.524
        - +0.129, +0.557, +0.526
      * - startup, tt, ss_cold, ff_hot (us)
        - 3.333, 3.135, 3.649
        - 3.333, 3.135, 3.650
      * - phase_margin, tt, ss_cold, ff_hot (deg)
        - 93.2, 106.2, 80.0
        - 93.2, 106.2, 80.0
      * - noise_level4 and noise_level8, tt (dBFS)
        - -84.38, -73.32
        - -84.38, -73.32
      * - unit_mismatch, tt, 30 samples (%)
        - 0.238
        - 0.194
      * - settle, tt (ns)
        - 1.665
        - 1.665
      * - x_dip, cascode_margin, switch_margin, tt (V)
        - 0.043, 0.0366, 0.0579
        - 0.043, 0.0366, 0.0579

   The mismatch bench placed the array after the mirror, so the device count
   of the mirror moved every draw of the array, and the unit currents of a
   sample differed by up to 1.9 % between the two runs. With the array placed
   first, sample 1 gives a unit error of 0.1078 % before and 0.1079 % after.
   The bench now places the array first, as the top level does, so its draws
   no longer move with the bias blocks.

Array
-----

Node X close to its limit once trimmed
   With switches of w = 3 um, node X bottomed at 0.703 V in the settle bench at
   ss_cold once the bench ran at that corner's production trim code (26, 13 %
   more current than code 16), 3 mV above the 0.70 V that keeps one switch on.
   The switches are now w = 5 um in two fingers that share the source on X,
   which lowers their gate-source voltage and leaves X at 0.729 V.

Switch drive
------------

Transition charge followed the higher output
   The first cut drove the switch gates to vdd, so X sat near 0.83 V and the
   on switch had 30 mV to 70 mV of Vds. During the overlap of the high
   crossing both switches conducted in triode, and the current went to the
   output that was higher. The charge bench on that circuit gave b = 236 fC/V
   at tt, 29 fC/V at ss_cold and 295 fC/V at ff_hot, against 10 fC/V. The
   driver pull-ups now run from vhi, which the drive block sets so that the on
   switch is saturated.

No room for X with the first-cut stack
   With s near 0.55 V (rb of l = 46 um), a 4/0.5 cascode and 5/0.15 switches,
   the window s + vdsat(MNc) + 30 mV to 0.86 V - vdsat(switch) - 30 mV was
   closed at ff_hot and at ss with 125 C, from single-column operating points.
   rb is now l = 36 um (s near 0.42 V, 0.1 V over the vdsat of MNs at ff_hot),
   the cascode 16/0.5 in four fingers and the switches 10/0.15 in four. The
   window is then 0.57 V to 0.73 V at tt, 0.53 V to 0.76 V at ss_cold, 0.62 V
   to 0.69 V at ff_hot and 0.59 V to 0.69 V at ss with 125 C, and X is held
   near 0.65 V. unit_mismatch stays met: 0.179 % at tt on the schematic
   after the change, and 0.277 % on the extracted array, against 0.287 % on
   the first cut.

Replica drain follower out of headroom at ss_cold
   The replica's switch drain was first held by an lvt nfet follower whose gate
   sat one diode above a resistor copy of the output level. At 1.62 V and
   -40 C that gate had to sit at 1.47 V, the pfet feeding it left saturation,
   and the copy came out at 0.70 V instead of 0.88 V. The drain now sits one
   res_high_po drop (7.4 kohm at the unit current) below vhi, between 0.86 V
   and 0.97 V over the corners. At 0.07 V/V to 0.11 V/V of drain-induced
   barrier lowering that spread moves X by less than 10 mV, so the replica's
   drain does not need to track vref.

Drive loop offset from mirror ratios
   The amplifier turns the replica error into the pass current through a
   current mirror, so every ratio error of that path became an offset of X.
   The first version held X 50 mV low at tt and 105 mV low at ss_cold. Three
   causes were found. The pass device and its diode had different finger
   widths, and the kit's stress model gives inner fingers of an lvt pfet less
   current (eight 2.5 um fingers carry 5.9 times one finger, not 8). The tail
   came from vbp, which moves with the resistor corner, while the replica
   current is trimmed. The pass device left saturation at ss_cold with 0.2 V
   across it. The pass device is now eight copies of its diode, the tail is
   a cascoded quarter unit on vbn, the mirror devices are long and wide, and
   X settles within 35 mV of its 0.65 V target at every corner (0.611 V at
   ss_cold to 0.660 V at ff_hot).

Level coefficient over 10 fC/V with saturated switches
   With the pull-ups at 4 um, twice their first-cut width, the switch gates
   crossed at vhi and both switches sat fully on together. X rose by 60 mV to
   80 mV in the overlap, the on switch came within 10 mV to 25 mV of its
   vdsat, and b was 12.2 fC/V at tt, 18.8 fC/V at ss_cold and 12.6 fC/V at
   ff_hot on the schematic. The attempts that followed, each a charge run on
   the schematic, are listed below (b in fC/V).

   .. list-table::
      :header-rows: 1
      :widths: 50 12 12 12

      * - Change
        - tt
        - ss_cold
        - ff_hot
      * - switches 10/0.25, half the drain sensitivity
        - 9.7
        - 12.0
        -
      * - switches 15/0.3
        - 10.5
        - 11.2
        -
      * - switches 10/0.25, both driver devices twice and three times
        -
        - 18.6, 23.7
        -
      * - pull-downs twice as wide
        -
        - 19.2
        -
      * - pull-ups 2 um
        - 7.7
        - 9.6
        - 10.4
      * - pull-ups 2 um, switches 10/0.25
        - 7.4
        - 7.2
        - 11.1
      * - pull-ups 1.4 um (kept)
        - 7.1
        - 6.7
        - 10.4

   Narrow pull-ups cross the gates below vhi, and b follows the pull-up
   strength more than anything else tried. A diode in each pull-down, which
   raised the low level of the gates, slowed ss_cold settling to 3.2 ns and
   was dropped. At ff_hot the rising gate kicks X up by 80 mV through the gate
   capacitance of the switch that is turning on, before that switch conducts,
   and b stays near 10.4 fC/V with every pull-up width and switch length
   tried. On the extracted array b is 14.2 fC/V at tt, 20.2 fC/V at ss_cold
   and 15.4 fC/V at ff_hot. Removing groups of wiring capacitors from a copy
   of the extraction showed no single cause: the latch nets take b from 15.0
   to 11.8 fC/V at tt, the X wiring to 13.3 and the outputs to 13.8. On the
   extracted array, pull-ups of 0.84 um gave 12.3 fC/V at ss_cold and
   14.9 fC/V at ff_hot, but X then fell to 0.534 V in the edges at ff_hot and
   the cascode left saturation by 50 mV. Pull-ups of 1.4/0.3 gave 10.4 fC/V
   at ss_cold and 18.3 fC/V at ff_hot. The window for X is too narrow at
   ff_hot for the excursions of the edges in both directions, so a weaker
   pull-up trades the switch's margin for the cascode's. The 1.4 um pull-ups
   are kept, and the row stays in ``signoff/pending`` with these figures.

Transition charge set by the slow edge of the latch
   The first in-band runs of the model on the drawn array missed the limit at
   every corner: -77.3 and -80.6 dBFS at tt, -72.6 and -72.1 dBFS at ss_cold
   and -81.3 and -84.0 dBFS at ff_hot. The extracted parameters showed the
   cause. q_rise + q_fall of single elements spread from -2.2 fC to +3.0 fC in
   the mismatch samples (0.6 fC to 3.4 fC rms over the eight elements),
   against 0.03 fC on nominal devices and 0.2 fC rms in the budget, and its
   mean over the elements is added by every transition. The model rerun on
   the parameters of tt sample 1 with one part changed at a time gave
   -77.6 dBFS with q_rise + q_fall set to its mean in every element,
   -89.8 dBFS with it at zero, -77.6 dBFS with b at zero and -77.4 dBFS with
   equal currents, so the mean of q_rise + q_fall alone set the figure.

   A large mult on an instance removes its share of the PDK's threshold
   mismatch and nothing else, which showed where the spread came from (model
   bench on the schematic at tt, two samples). Without mismatch in the latch
   the spread fell from about 0.6 fC to 0.25 fC rms, without it in the
   switches it barely moved, and the sources and cascodes took no part. A
   10 mV gate offset on one device at a time gave the cross-coupled pfets
   0.023 fC/mV, the switches 0.043 fC/mV, the driver devices 0.009 fC/mV to
   0.013 fC/mV and every other latch device less. In that latch the rising
   one of q and qb was pulled up by a weak cross-coupled pfet (0.42/0.3)
   alone, so the slow edge, and the driver that it fed, set the moment at
   which the current moved, and a rise and a fall of one element used
   opposite halves.

   The attempts, each the in-band bench at tt on the schematic unless noted
   (two samples, dBFS):

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Change
        - sample 1
        - sample 2
      * - first latch
        - -81.2
        - -86.9
      * - cross-coupled pfets 1.26/0.45
        - -81.7
        - -84.5
      * - every latch device twice as wide and twice as long
        - -74.7
        - -83.3
      * - switches 20/0.3 (b rose to 13 fC/V)
        - -82.0
        - -85.9
      * - write pull-ups, two 1.3/0.15 pfets in series on each side (kept)
        - -90.8
        - -93.7
      * - write pull-ups of half the width, drawn array
        - -83.1
        - -81.9
      * - write pull-ups of twice the width, drawn array (q_rise + q_fall
          spread 1.2 fC to 1.3 fC rms, against 0.6 fC to 1.1 fC with the kept
          width; the model itself was not run)
        -
        -
      * - driver pull-downs 0.84/0.6 with the write pull-ups, ss_cold
        - -89.6
        - -93.2

   Larger latch devices slow the edge that they drive in proportion, so the
   timing error that their mismatch causes does not fall. The write pull-ups
   drive the rising side as hard as the falling one, and both halves now
   switch on the same clock edge. The drawn array with them gives the figures
   of the results table. The driver gates now cross lower (about 1.0 V
   against 1.35 V at ss_cold), because the pull-down of the falling gate no
   longer waits for the slow edge, and X dips to 0.44 V in a full-scale step
   at ss_cold, where the cascode leaves saturation by 51 mV (62 mV at tt and
   75 mV at ff_hot) for 130 ps to 200 ps. A delayed enable for the pull-ups
   and slower driver pull-downs
   (0.42/0.6 and 0.42/1.0) raised X by 20 mV to 50 mV but took the on switch
   out of saturation at ff_hot and raised b there to 12 fC/V and 14 fC/V, so
   neither was kept. The charge of the dip is part of the measured charges,
   and the in-band, charge and settling rows carry it. On the drawn array the
   in-band error is now -85.6 and -88.9 dBFS at tt, -80.4 and -90.5 dBFS at
   ss_cold and -86.5 and -87.9 dBFS at ff_hot, and b from the charge bench is
   12.2, 10.4 and 15.8 fC/V. ss_cold sample 1 misses by 4.6 dB with a mean
   q_rise + q_fall of 0.51 fC, and the row stays in ``signoff/pending``.

   The extracted netlist numbers its devices in an order that moves with the
   layout, so the two sign-off samples of one layout are other draws than
   those of the next, and two samples cannot rank sizes. Sizing variants of
   the drawn array were therefore compared on the spread of q_rise + q_fall
   over the elements, pooled over 8 or 16 fixed-seed samples at ss_cold,
   where it is 1.17 fC rms with the kept sizes (10 of 16 samples at
   -85 dBFS or better):

   .. list-table::
      :header-rows: 1
      :widths: 64 18 18

      * - Change
        - spread (fC)
        - samples
      * - driver pull-ups and pull-downs 1.5 times as wide
        - 1.02
        - 16
      * - drivers twice as wide
        - 1.19
        - 8
      * - drivers larger at the same W/L (pull-ups 1.87/0.2, pull-downs 0.84/0.6)
        - 1.24
        - 8
      * - driver pull-downs 0.84/0.6
        - 1.09
        - 8
      * - write devices twice as wide and long, drivers 1.5 times as wide
        - 0.93
        - 16
      * - as the last, with the clocked pull-ups kept at 1.3/0.15
        - 1.09
        - 16
      * - cross-coupled pair weaker (nfets 0.42/0.3, pfets 0.42/0.6)
        - 1.25
        - 8
      * - switches 12/0.18
        - 1.30
        - 8

   None moved the spread by more than a fifth. The variant with larger write
   devices put a 10 ps spike of over 1 % on the output 1.1 ns after the
   rising clk edge, from the clocked pull-ups, and wider switches raised b at
   ff_hot to 24.5 fC/V. On the schematic at ss_cold the spread is 0.53 fC,
   and removing the mismatch of one group at a time takes 40 % of its power
   from the drivers, 34 % from the switch pair, 23 % from the cross-coupled
   pair and 14 % from the write devices. The drawn array's spread is 2.2
   times the schematic's, from the wiring on q, qb and the switch gates, so
   a compact latch with shared diffusion is the next step, and the gate
   offsets of the drivers and switches would still leave about 0.4 fC to
   0.5 fC. The -85 dBFS limit falls at a mean of about 0.3 fC, which needs a
   spread near 0.35 fC for every sample to pass.

Both switches off in every edge
   Once the latch gained its write pull-ups, both of its outputs switched hard
   on the same edge, and on the drawn array the switch gates of a full-scale
   step crossed at 0.91 V at tt (vhi 1.36 V), 1.07 V at ss_cold (1.41 V) and
   0.78 V at ff_hot (1.26 V). Both switches were then off for about 100 ps,
   X fell 149 mV to 161 mV below its settled value and the cascode left
   saturation, against the specification's high crossing that keeps one
   switch on. Each driver now breaks only after the other has made: the
   pull-down of a gate runs through a release nfet gated by the other gate,
   and a keeper pfet on vhi, gated by the other gate too, holds the falling
   gate high until the rising one is within a pfet threshold of vhi. The
   pull-ups wait for nothing, so the gate that should be high follows vhi up
   at power-on. The settle bench on the extracted array, before and after:

   .. list-table::
      :header-rows: 1
      :widths: 28 12 12 12 12 12 12

      * - Figure
        - tt before
        - tt after
        - ss_cold before
        - ss_cold after
        - ff_hot before
        - ff_hot after
      * - x_dip_v (V, at most 0.05)
        - 0.161
        - 0.043
        - 0.156
        - 0.042
        - 0.149
        - 0.036
      * - cascode_margin_v (V, at least 0)
        - -0.062
        - 0.036
        - -0.051
        - 0.046
        - -0.075
        - 0.014
      * - switch_margin_v (V, at least 0)
        - 0.083
        - 0.058
        - 0.130
        - 0.093
        - 0.038
        - 0.024
      * - x_min_v (V)
        - 0.469
        - 0.578
        - 0.438
        - 0.545
        - 0.505
        - 0.605
      * - settle_ns (ns)
        - 1.381
        - 1.665
        - 1.767
        - 2.148
        - 1.269
        - 1.457

   The way there, each step measured on one unit and its latch on the
   schematic unless marked:

   - A release nfet alone raised the crossing from 0.67 V to 1.18 V at tt,
     but X still dipped about 100 mV, because the release came with the
     rising gate near 0.5 V, and the waiting gate floated and was kicked 85 mV
     above vhi by the q edge, which put the switch into triode at ff_hot.
   - A keeper alone, 0.84 um to 1.4 um wide, lost to the 0.42/0.3 pull-down
     and left the crossing at 0.67 V.
   - Pull-ups of 1.4 um dipped X by 63 mV at ff_hot, and pull-ups of 2.8 um by
     16 mV but lifted X by 73 mV in the overlap, which took the switch margin
     at ff_hot to 9.7 mV on the extracted array. 2 um was kept.
   - A short logic pull-down with a long 0.42/1 release nfet gave the most
     margin on the extracted array (dip 25 mV, 34 mV and 24 mV), but its
     hand-over took 0.8 ns, settling rose to 1.78 ns, 2.18 ns and 1.77 ns
     and b to 25.9 fC/V at tt. The long device now sits in the logic
     pull-down, with a minimum release nfet, which hands over faster.

   The settling stretch of 2.0 ns is now missed at ss_cold (2.148 ns) and
   met at tt and ff_hot, and the 3.0 ns row is met at every corner.

Level coefficient doubled by the overlap
   The plan expected the make-before-break drivers to keep b near its value
   before, and the measurement disagrees. With the new drivers the charge
   bench on the extracted array gives b = 21.7 fC/V at tt, 19.2 fC/V at
   ss_cold and 27.5 fC/V at ff_hot, against 12.2, 10.4 and 15.8 fC/V with the
   crossing that let both switches go off, and 10.9 fC/V on the schematic at
   tt. Both switches now conduct in saturation for about 0.5 ns of each edge
   (the hand-over takes 0.55 ns from 10 % to 99 % at ff_hot, against 0.2 ns
   before), and the 0.15 um switches split the current by Vp - Vn through
   drain-induced barrier lowering. A faster hand-over (logic pull-down
   0.42/0.6) brought b back near its earlier value on the schematic but
   dipped X by 63 mV, so x_dip_v and b trade against each other in this
   driver. The extracted b is twice the schematic's, so the gate wiring,
   which lengthens the overlap, counts as much as the circuit. With the
   transition tie-break in the shaper, b no longer follows the signal to
   first order, and the in-band row is met (see Logic).

   Switches with less barrier lowering were then tried: 16.8/0.25 in four
   fingers, which keeps the W/L, and so the vdsat, of 10/0.15. The replica
   switches of the drive and the saturation probes of the settle benches
   followed the unit, and the drawn array passed DRC and LVS with them. The
   figures below come from the extracted array, from one run of the charge
   bench (b and q_sum) and one of the settle bench (the others) at each
   corner, with the 10/0.15 switches rerun beside them.

   .. list-table::
      :header-rows: 1
      :widths: 28 12 12 12 12 12 12

      * - Figure
        - tt 10/0.15
        - tt 16.8/0.25
        - ss_cold 10/0.15
        - ss_cold 16.8/0.25
        - ff_hot 10/0.15
        - ff_hot 16.8/0.25
      * - b_fc_per_v (fC/V, at most 10)
        - 21.59
        - 27.66
        - 19.04
        - 24.35
        - 27.65
        - 36.65
      * - q_sum_fc (fC)
        - -0.129
        - -0.108
        - -0.203
        - -0.161
        - -0.072
        - -0.064
      * - x_dip_v (V, at most 0.05)
        - 0.043
        - 0.067
        - 0.042
        - 0.068
        - 0.036
        - 0.059
      * - cascode_margin_v (V, at least 0)
        - 0.037
        - 0.016
        - 0.046
        - 0.029
        - 0.013
        - -0.014
      * - switch_margin_v (V, at least 0)
        - 0.058
        - 0.084
        - 0.093
        - 0.120
        - 0.027
        - 0.054
      * - settle_ns (ns, at most 3)
        - 1.665
        - 1.674
        - 2.148
        - 2.220
        - 1.458
        - 1.478

   The coefficient b rose by 28 % at tt and ss_cold and by 33 % at ff_hot, X
   dipped by more than 50 mV at every corner, and the cascode left saturation
   at ff_hot. Only the switch margin gained. The longer switches carry 2.8
   times the gate area on the same drivers, so the hand-over slows more than
   the barrier lowering falls. In the first edge of the charge bench at tt (a
   copy of its deck that saved the gates and X of two units, not kept in the
   project) the rising gate took 410 ps from 10 % to 90 % of vhi against 270
   ps, and the falling gate 1.46 ns from 90 % to 10 % against 1.07 ns. The
   10/0.25 switches lowered b on the schematic with the drivers of that time
   (see Level coefficient over 10 fC/V with saturated switches), whose falling
   gate did not wait for the rising one. The change was not kept. Because b
   rose rather than fell, no variant of length or width was run, and the
   levels, power and startup benches were not run on it. charge_b stays in
   signoff/pending.

Common transition charge from the drawn drivers
   q_rise + q_fall common to the elements is +0.064 fC on the schematic at tt
   and -0.131 fC, -0.206 fC and -0.078 fC on the extracted array (charge
   bench), and the model bench reads a mean of -0.325 fC at tt. The extracted
   gp and gn loads match within 0.035 fF, but the couplings from q to gn and
   from qb to gp differ by 0.05 fF (0.464 fF against 0.410 fF), and the
   ratioed hand-over of keeper against pull-down is sensitive to it. The
   cause was not isolated further. With the transition tie-break every
   element changes about every second cycle whatever the signal, so the
   common part no longer becomes in-band error.

Release node floats until the element first falls
   The node between the gn pull-down and its release device (rn, and rp on
   the other side) is driven only while its element moves. From the dc
   operating point rn sits at +21 mV, and after the first fall it is left at
   -48 mV by the falling gp that turns the release device off, where it stays
   until the next fall (tt, probed in a toggle transient). An element whose
   rn still holds the dc value rises 3.5 ps later, which is 0.35 fC of
   q_rise, so the first rise of each element after the start of a run is not
   the rise of a working DAC. In operation every element falls within a few
   cycles, so the refreshed state is the one that counts, and the extraction
   moves every element once before it reads any edge. A leaker on rn and rp
   would remove the memory, and was not tried.

Layout
------

Whole-DAC runs on every finger of the extraction
   Magic extracts every finger of the nf = 4 cascodes and switches as a
   device of its own and keeps the 28 shorted dummies, so the extracted array
   held 348 transistors against 276 in the schematic. layout/netlist.py
   merges the fingers of each schematic device back into one device, drops
   the shorted dummies and keeps all 981 capacitors, and the whole-DAC benches
   simulate that netlist (248 transistors). The array's own sign-off keeps
   Magic's netlist. A toggle transient ran 18 % faster in CPU time side by
   side, and the settle bench at tt gave the same figures to the printed
   digits (1.665 ns, x_dip 0.043 V, cascode margin 0.0366 V, switch margin
   0.0579 V). At the other corners a whole sign-off run moved the settling
   by at most 0.4 ps and the dip of X by at most 0.2 mV, the cascode margin
   from 0.0127 V to 0.0095 V at ff_hot and from 0.0456 V to 0.0490 V at
   ss_cold, the switch margin by at most 1.8 mV, and b of the charge bench
   from 19.0 and 27.6 fC/V to 18.9 and 28.2 fC/V at ss_cold and ff_hot. The nominal element
   currents moved by at most 4.4 nA (ff_hot).
   The mismatch draws are taken per device in netlist order, so the mismatch
   samples of the in-band and mismatch benches are other draws than on
   Magic's netlist, with the same statistics.

Finger width read as total width
   Magic's device generator takes w per finger, while the schematic gives the
   total over nf. The first script drew the 10 um switches as 8 um (Tcl's
   integer 10/4 = 2), which LVS reported. The script now divides in floating
   point.

Magic waited on its console after a script error
   With -noconsole, a Tcl error left Magic reading standard input, and the
   build hung. The make target feeds it /dev/null, and a script error leaves
   no GDS, so the target fails.

Wide met1 from facing gate stubs
   Two facing gate bars with their stubs and the vbn rail made met1 wider than
   3 um, which both DRC decks refused. Stubs are now at most 2 um wide.

Probes into the extracted array
   The extracted array is flat, and a unit's node xu0/x becomes xu0_x. The
   settle bench reaches the unit nodes through the top level, where the names
   are not rewritten, so its probes use the extracted names. Its dotted names
   only served the schematic.

Extracted latches slower than the schematic
   About 7.4 fF of wiring on q and on qb slows the weak cross-coupled
   pull-ups. Full-scale settling on the drawn array is 1.37 ns at tt, 2.00 ns
   at ss_cold and 1.11 ns at ff_hot, against 0.92 ns, 1.19 ns and 0.80 ns on
   the schematic. Removing only the q and qb wiring from a copy of the
   extraction took tt from 1.42 ns to 1.09 ns. Each latch device is drawn
   with its own guard ring, which sets that wiring. Once the latch gained its
   write pull-ups (see the switch drive section), q and qb are driven hard
   on both edges, and the drawn array settles in 1.38 ns at tt, 1.77 ns at
   ss_cold and 1.27 ns at ff_hot, inside the 2.0 ns stretch, with 8.7 fF of
   wiring on q and on qb. The make-before-break drivers hand over more
   slowly, and the drawn array now settles in 1.67 ns, 2.15 ns and 1.46 ns.

Transition charge from an unbalanced latch layout
   The first drawn array gave q_sum = 0.76 fC at tt (0.71 fC at ss_cold,
   0.81 fC at ff_hot), against 0.08 fC on the schematic. Removing the latch
   wiring from a copy of the extraction took it to 0.05 fC, so the cause was q
   and qb loaded unequally, with en coupling more to one of them, and the
   outputs had 26 fF of coupling to the vbc bus on outp alone. Each slice is
   now drawn as two mirrored halves, q and qb swap tracks at the slice centre,
   and the outputs lie between equal vss shields. q_sum is now below 0.01 fC
   at every corner.

Output bump from the new gate tracks
   The first drawing of the make-before-break drivers settled in 20 ns at
   ss_cold and ff_hot. The new gp and gn tracks ran beside db with about
   0.95 fF of coupling, and db moves whenever d changes while the latch
   holds, which put a 13 uA bump, over 1 % of the step, on the output. A vss
   shield between them takes the coupling to 0.15 fF.

Short through a well over a guard ring
   LVS found vdd shorted to vss when a long nfet of the drivers sat 2.4 um
   from a pfet, because the pfet's n-well overlapped the nfet's guard ring.
   The long devices are now given 1.2 slots of room.

Simulation
----------

In-band row moved by the order of the mismatch draws
   ngspice draws the mismatch of each device in the order of the instances,
   and the top level placed the bias blocks before the array, so the 400
   devices that the unary trim added to the mirror gave every device of the
   array another draw. With the new mirror and that order, a whole sign-off
   run gave -91.7 and -87.7 dBFS at ff_hot, -88.9 and -83.7 dBFS at ss_cold
   and -91.0 and -86.8 dBFS at tt (samples 1 and 2), so ss_cold sample 2
   missed the -85 dBFS row. The spread of q_rise + q_fall over the elements
   was 2.7 fC to 4.3 fC rms, against 1.2 fC to 2.4 fC in the draws of the
   earlier netlist, whose own figures a rerun reproduced (-90.9 and
   -88.1 dBFS at ss_cold). The same circuit with the earlier mirror gave the
   earlier draws and figures, so the miss is the draw and not the circuit.
   The array is now the first instance of the top level, so that its draws,
   which set the in-band figures, no longer move when a bias block changes,
   as they will when the bias blocks are drawn. The draws still follow the
   order of the array's own devices, so the merged netlist of the whole-DAC
   runs (see Whole-DAC runs on every finger of the extraction) draws other
   samples than Magic's netlist did. Four sets of draws have now been seen,
   and the in-band figure at ss_cold ranged from -83.7 to -90.2 dBFS over
   them, so the two samples a corner of the row do not bound the spread of
   parts.

Transient stalled at a clock edge
   With the XSPICE bridges of the co-simulation in a deck, the power and levels
   benches stopped on a time step of 1e-23 s at 37 ns or 482 ns, on the branch
   of an idle source (the clock or a trim pin). Gear integration alone moved
   the stop but did not remove it, and nor did tighter time steps, a lower
   integration order or a smaller trtol. A current tolerance of 100 pA
   (abstol = 1e-10, against the default of 1 pA) runs through with either
   method. It is set for every bench, with Gear integration, and is far below
   the 1 % of 100 uA that the levels are read to.

Bench run time held by the print step
   ngspice takes the print step as the largest time step when none is given,
   so the levels and power benches ran at 10 ps steps throughout (115 s and
   254 s at tt). A 100 ps ceiling gives the same figures (0.01877 % FS against
   0.01899 % FS, and 0.95676 mW against 0.957 mW) in 22 s and 54 s. The
   element toggles of the model benches run with a 1 ns ceiling, with which
   the charge bench read b = 14.171 fC/V and q_sum = -0.0067 fC against
   14.160 fC/V and -0.0068 fC with its own 50 ps.

Co-simulation library name
   ngspice vlnggen names its library after the first source with a .v suffix
   and writes a bare .so for SystemVerilog sources. Each library is built in
   its own folder and renamed. vlnggen also exits with 0 when Verilator fails,
   so the build checks that the library exists.

Reset from time zero in Icarus
   A reset held low from time zero by a declaration gives no falling edge, so
   sel stayed unknown until the first clock. The logic testbench drives rst_n
   from X to 0 at time zero.

Sign-off run time on a slow machine
   On a machine several times slower than the one the benches were first
   timed on, a whole CI run took 47 minutes on 8 cores and 203 CPU-minutes.
   The extraction's toggle transient holds reltol = 1e-5, because 3e-5 moved
   q_rise + q_fall of an element by up to 0.07 fC and the mean over the
   elements by 0.04 fC at ss_cold. It now runs on klu, which saves a fifth
   of its time and moved an element by at most 0.03 fC and the mean by
   0.006 fC, no more than 1e-6 against 1e-5 does. The model bench's held
   levels are read settled and run at 1e-4. The charge bench runs on klu
   with a 250 ps step ceiling (q_sum -0.0626 fC and b 12.278 fC/V against
   -0.0606 fC and 12.244 fC/V with 50 ps, 41 % less time), the power and
   levels benches with a 1 ns ceiling, and the start-up bench with a ceiling
   of half a thousandth of its ramp, at least 10 ns. A null test runs the
   extraction's own transient and charge code on ideal symmetric element
   steps into the bench's loads and reads q_rise + q_fall within 0.0001 fC,
   and a step skewed by 2 ps within 0.001 fC of its known charge. The
   planted faults on the array now fail rows of the settle bench. A whole CI
   run of commit b8d1589 on a fresh clone then took 33 minutes on 8 cores and
   141 CPU-minutes. The flow ends last, because the sign-off starts it about
   ten minutes into the run.

Sign-off time from the trim array
   The unary trim adds about 400 devices to every whole-DAC run: the cells,
   switches and turnaround of the mirror, and the 43 kit cells of the
   decode, whose static nodes still cost a device evaluation at every time
   step. A settle run at tt took 245 s against 142 s before, side by side on
   the same machine. Without the decode it took 170 s, and without the legs
   as well 130 s. The option bypass = 1 gave no gain (250 s). A clean CI run
   of commit ee4a82f took 48 minutes on 8 cores and 274 CPU-minutes, against
   35 minutes and 143 CPU-minutes before. Each in-band run took 872 s to
   953 s and each model run 855 s to 874 s, against about 400 s and 350 s,
   and the power run 826 s against 298 s. A run pinned to two cores would
   exceed 120 minutes until the sign-off is made cheaper. The decode has
   since been replaced by switch networks, which take a fifth off a settle
   run (see Trim decode in every transient).

In-band record held by Icarus
   Each in-band run spent 90 s to 120 s in Icarus on the 65536 recorded
   cycles of the model. The record now runs in Verilator, built in the run
   folder with one job, -O1 for the model code and -O0 for the runtime
   library, which keeps the build near 20 s. Verilator warnings stop the
   build, so the testbench widens the transition count before it sums it.
   These figures come from the model with tests/cases/model_parameters.txt.
   With the transition tie-break and with index ties, the two simulators
   gave the same level in all 65536 cycles, and the printed currents
   differed by 0 A at most. Icarus took 103 s and 20 s to run, and
   Verilator took 22 s and 18 s to build and 1.1 s and 0.7 s to run. The
   logic bench and the reset test stay in Icarus, and a test compares the
   two simulators on 4096 cycles.

Element extraction over 109 cycles
   The model bench and every in-band run toggled each element alone against
   all others at outn and then at outp, with each code held three cycles so
   that an edge could be read against settled levels on both sides: 109
   cycles at reltol 1e-5, about 720 s of each 900 s in-band run in CI. The
   toggles now pulse each element for one cycle against each background,
   with one quiet cycle after each pulse, in 68 cycles in all. A window a
   cycle opens 0.25 ns before the select of its edge moves, so that it holds
   the whole edge. Its charge is read against the dc levels of the codes on
   either side, from a dc run of the 18 codes of the schedule, less the
   transient's departure from dc, which the quiet cycles give as a share of
   their dc charge and which is drawn linearly between them. q_rise, q_fall
   and b come from the four edges of each element by least squares as
   before, with Vp - Vn the mean over the cycle before the edge, as the
   model takes it.

   The departure is not small. The switch drive's working point moves with
   the rate of edges, and with an edge in two of every three cycles the
   transient sits 56 ppm of full scale (22 nA) beyond dc at tt, against
   11 nA with an edge every third cycle. Eight edges at once lift it to
   390 ppm, and it settles through about two single pulses with an
   undershoot. Every element therefore moves once, all together, after a
   two-cycle warm-up (see Release node floats until the element first
   falls), and each background opens with two pulses of element 7 that are
   not read. A turn of eight edges separates the backgrounds, as before.
   The first element read after the opening still sees the tail of that
   settling, and its b reads up to 1.4 fC/V above the others' at ff_hot on
   nominal devices.

   The table compares the old and the new extraction on the same netlist
   (Magic's) and the same mismatch sample (sample 1 of each corner), the old
   from the CI run of commit ee4a82f and the new from ``signoff sim`` runs of
   the in-band bench on 2026-12-21, both on the extracted array.

   .. list-table::
      :header-rows: 1
      :widths: 12 8 14 14 14 14 12 12

      * - Corner
        - Element
        - I, before (uA)
        - I, after (uA)
        - q_sum, before (fC)
        - q_sum, after (fC)
        - b, before (fC/V)
        - b, after (fC/V)
      * - tt
        - 0
        - 49.9705
        - 49.9705
        - -0.207
        - -0.047
        - 16.56
        - 17.82
      * - 
        - 1
        - 50.1229
        - 50.1229
        - -0.416
        - -0.171
        - 14.77
        - 18.03
      * - 
        - 2
        - 50.1555
        - 50.1555
        - 0.915
        - 1.131
        - 14.46
        - 17.04
      * - 
        - 3
        - 49.9817
        - 49.9817
        - -2.395
        - -2.262
        - 14.29
        - 16.74
      * - 
        - 4
        - 50.1915
        - 50.1915
        - -1.789
        - -1.625
        - 14.38
        - 16.42
      * - 
        - 5
        - 49.8863
        - 49.8863
        - -1.405
        - -1.161
        - 14.63
        - 17.14
      * - 
        - 6
        - 50.1097
        - 50.1097
        - 2.029
        - 2.257
        - 14.70
        - 17.11
      * - 
        - 7
        - 49.8887
        - 49.8887
        - 0.904
        - 1.063
        - 15.27
        - 17.18
      * - ss_cold
        - 0
        - 50.9950
        - 50.9950
        - -0.344
        - -0.238
        - 15.28
        - 16.03
      * - 
        - 1
        - 51.1837
        - 51.1837
        - -0.387
        - -0.113
        - 12.93
        - 16.50
      * - 
        - 2
        - 51.2217
        - 51.2217
        - 1.430
        - 1.604
        - 13.34
        - 15.73
      * - 
        - 3
        - 51.0122
        - 51.0122
        - -3.402
        - -3.258
        - 12.67
        - 16.17
      * - 
        - 4
        - 51.2647
        - 51.2647
        - -2.179
        - -2.006
        - 13.04
        - 15.75
      * - 
        - 5
        - 50.8962
        - 50.8962
        - -2.258
        - -2.063
        - 13.82
        - 16.67
      * - 
        - 6
        - 51.1657
        - 51.1657
        - 2.913
        - 3.153
        - 13.40
        - 16.11
      * - 
        - 7
        - 50.9001
        - 50.9001
        - 0.595
        - 0.812
        - 13.20
        - 15.98
      * - ff_hot
        - 0
        - 47.8686
        - 47.8686
        - 0.036
        - 0.081
        - 20.64
        - 20.97
      * - 
        - 1
        - 47.9839
        - 47.9839
        - -0.449
        - -0.189
        - 19.87
        - 21.51
      * - 
        - 2
        - 48.0131
        - 48.0131
        - 0.770
        - 0.860
        - 19.17
        - 20.43
      * - 
        - 3
        - 47.8710
        - 47.8710
        - -1.718
        - -1.657
        - 18.94
        - 19.92
      * - 
        - 4
        - 48.0433
        - 48.0433
        - -1.673
        - -1.610
        - 18.82
        - 19.09
      * - 
        - 5
        - 47.7950
        - 47.7950
        - -0.985
        - -0.830
        - 19.07
        - 20.29
      * - 
        - 6
        - 47.9771
        - 47.9771
        - 1.686
        - 1.821
        - 19.29
        - 20.30
      * - 
        - 7
        - 47.7948
        - 47.7948
        - 1.042
        - 1.111
        - 19.31
        - 19.94

   The element currents are the same dc figures. q_rise + q_fall moved by
   +0.11 fC to +0.27 fC at tt and ss_cold and by +0.05 fC to +0.26 fC at
   ff_hot, and b by +1.3 fC/V to +3.3 fC/V at tt, +0.8 fC/V to +3.6 fC/V
   at ss_cold and +0.3 fC/V to +1.7 fC/V at ff_hot, and the shift of q_rise + q_fall was
   common to the elements within 0.06 fC at tt and 0.11 fC at the other
   corners. That is more than the null test's bound, and
   its cause is the rise against all others at outn, which the old schedule
   read as the first rise of each element in the run, 3.5 ps late. With
   every rise in the working state the four edges of an element also fit the
   model better: the largest residual of the fit fell from 0.007 fC to
   0.12 fC over the six old runs to 0.002 fC to 0.038 fC. The in-band figures
   of samples 1 and 2 moved from -91.4 and -91.7 dBFS to -91.8 and
   -90.2 dBFS at tt, from -89.7 and -89.4 dBFS to -90.2 and -88.4 dBFS at
   ss_cold, and from -91.8 and -91.3 dBFS to -91.9 and -90.6 dBFS at ff_hot.
   The null test on ideal steps runs on the new schedule, with each element
   late by its own 0.5 ps to 4 ps and all eight moving together at the
   refresh and the turn, and reads q_rise + q_fall within 0.0014 fC of the
   known charge, and within 4e-7 fC on symmetric steps. A synthetic record
   with a slow departure of up to 60 ppm returns its charges within
   0.01 fC. An in-band run took 487 s at tt on a loaded machine, against
   872 s to 953 s in CI: 61 s of dc, 404 s of toggles and 22 s of Verilator.

Sign-off time on the pulsed extraction
   With the pulsed extraction, the in-band record in Verilator, the merged
   array netlist, the switch networks of the trim and the shorter flow, a
   clean CI run of commit 207993d pinned to six cores took 38 minutes and
   169 CPU-minutes, and one of commit 0275324 pinned to two cores took
   86 minutes and 161 CPU-minutes, side by side on 2026-12-21, against
   48 minutes and 274 CPU-minutes on eight cores for commit ee4a82f the day
   before. That is still twice the 80 CPU-minutes that would leave room for
   the return-to-split mode and the 17-level version on two cores. The
   in-band runs took 381 s to 596 s each (78 s of dc over 18 codes, about
   460 s of toggles and 20 s of Verilator at tt sample 1), against 872 s to
   953 s. The toggles have 68 cycles against 109 but 43 edges against 33,
   and a transient's time follows its edges more than its cycles, so the
   refresh and the four opening pulses cost a quarter of it. An edge took
   about half the time it did, from the merged netlist (18 % in a toggle
   transient side by side) and the switch networks (20 % in the settle
   bench). The next savings are in the opening pulses, the charge bench's
   swaps (13 minutes, four cycles a code), the two array faults that each
   build the layout and run the settle bench at three corners (12 minutes),
   and the 30 mismatch runs, whose time is mostly start-up.

Logic
-----

Shaper too deep for 80 MHz at the slow library
   The first shaper ranked every element against all others, then selected,
   reduced, took the minimum and renormalised in one cycle. At
   ss_n40C_1v60 with the 5 % derate the stock flow gave a setup slack of
   -6.22 ns, and -4.59 ns between registers alone. With first-order shaping
   every renormalised state is 0 or 1, so the rank of an element is a count
   of ones, and the selection and next state for each of the nine levels are
   formed from the registered state before level arrives. Level then drives
   a 9-to-1 pick in each element, which is kept as its own module, because a
   flattened netlist let synthesis merge the level compare back into the rank
   logic (+0.02 ns against +0.59 ns). A SymbiYosys run shows the new RTL
   equal to the first one from reset (24-cycle bounded check and an unbounded
   proof, ``make shaper-equivalence``). That proof now holds against the
   direct form of the transition tie-break below.

Transition count followed the signal
   With ties to the lower index, the number of elements that change in a
   cycle followed the signal, and the mean of q_rise + q_fall over the
   elements became in-band error: -80.4 dBFS at ss_cold sample 1, where that
   mean was 0.51 fC. Equal states are now ranked by a transition count y that
   rises in a cycle where an element changes and falls in one where it does
   not, saturating at -15 and +15. An element that was on ranks by +y and
   one that was off by -y, then by the lower index, so every element changes
   about every second cycle and the logic bench counts 4.02 transitions a
   cycle on random levels. The in-band runs count 4.000 a cycle in every
   corner and sample. Power was expected to fall with fewer transitions, but
   the power bench at tt reads 0.991 mW, against 0.983 mW before both the
   tie-break and the make-before-break drivers, whose shares were not
   separated.

Shaper logic over the floorplan and the clock
   The first cut of the tie-break did not fit the 100 um by 100 um core
   (utilisation 181 %), and the floorplan is now 220 um by 220 um. With y
   registered, the path between registers missed by 3.07 ns at
   ss_n40C_1v60, through the negation, a comparator, an adder-tree count of
   the elements ahead and the pick. Each element now holds its key (y while
   on, -y while off), state and key compare as one 6-bit word, and the count
   is an odd-even transposition network of and and or gates, which left the
   level path as the worst one. The pick now carries seven bits to 56
   nine-way multiplexers, so the setup time of level rose from 3.16 ns to
   3.50 ns. Detailed routing of the larger logic then took 23 minutes and
   34 CPU-minutes at the platform's placement density of 0.60, starting from
   1822 violations. At 0.45 it starts from 994 and took a third less CPU
   time, with a setup slack of 0.305 ns against 0.399 ns and a level setup
   time of 3.45 ns. Run by hand, 2 and 6 router threads gave the same
   slacks. Within the sign-off nproc reads 1, so a thread count taken from
   it routed on one thread, and the flow keeps its own count of 2.

Flow run time on two cores
   Pinned to two cores with taskset, ``bash flow/run.sh`` on commit 0f98343
   took 1205 s of wall time and 1998 CPU-seconds. The router's pin access,
   which is computed once in global and again in detailed routing, took 169 s
   and 181 s of it. Detailed routing started from 1656 violations, nearly all
   met1 shorts and spacing, because the cells reach their li1 pins through
   met1, and it needed four passes of 2 to 3 minutes each. Global routing now
   holds back 80 % of met1 (``flow/fastroute.tcl``, against 20 % on the
   platform), so the trunks move to met3, and the detailed placement keeps a
   free site beside every cell, which gives each cell a pin access of its own.
   Pin access then takes 80 s and 69 s, and detailed routing starts from 687
   violations with passes of 40 s to 95 s. The same command then took 628 s
   and 1033 CPU-seconds, with a setup slack of 0.301 ns against 0.305 ns, a
   hold slack of 0.130 ns against 0.134 ns, no routing violations, and a level
   setup and hold time of 3.449 ns and 0.022 ns against 3.445 ns and 0.012 ns.
   Through ``signoff sim signoff/elvane.toml flow`` with the same settings,
   pinned in the same way, it took 574 s and 947 CPU-seconds with the same
   figures, and the CI run of commit 0275324 gave the same slacks.

   Padding the global placement as well gave the same pin access time but
   spread the fan-out of level, so the setup slack fell to 0.074 ns and the
   level setup time rose to 3.676 ns. Detailed routing can reuse the pin
   access of global routing (``-no_pin_access`` in DETAILED_ROUTE_ARGS), but
   the routing that follows the antenna repair then failed (DRT-0218) on the
   first diode that the repair inserted, because no pin access had been
   computed for it. A core of 190 um by 190 um started from 744 violations and
   routed more slowly than the 200 um core. When the antenna check after
   detailed routing finds a violation, the repair routes again with a pin
   access of its own, which adds about two minutes. The runs above found none.

Proof of the tie-break
   k-induction first failed on a state with every x at one, which cannot be
   reached because the smallest state is zero, and the property now says so.
   abc pdr was still at frame 4 to 7 after 10 to 13 minutes, so the proof is
   k-induction in one step (about two minutes). The bounded check grows by
   minutes a step past five cycles, so it stops at six.

Shaper ten times slower in Icarus
   The sorting networks of the new shaper, written bit pair by bit pair, made
   Icarus take 2.3 s for 8192 cycles of the in-band testbench before and
   40 s after, and the logic bench 6.5 minutes. Each round of the network
   now orders all of its pairs with whole-vector and and or, and the ranks
   and candidates come from one block that reads only registers: 11.6 s for
   the same 8192 cycles, with the same record. The logic bench stops once a
   broken rule has failed a thousand checks, so its planted faults end in
   seconds.

Measurement
-----------

Settling read against a moving final value
   A slow step reported a settling time because its final value was averaged
   while the current was still moving. An exit from the band inside the
   averaging window now gives no figure.
