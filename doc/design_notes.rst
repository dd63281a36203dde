Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix. Figures are from the schematic.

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

Array
-----

Node X close to its limit once trimmed
   With switches of w = 3 um, node X bottomed at 0.703 V in the settle bench at
   ss_cold once the bench ran at that corner's production trim code (26, 13 %
   more current than code 16), 3 mV above the 0.70 V that keeps one switch on.
   The switches are now w = 5 um in two fingers that share the source on X,
   which lowers their gate-source voltage and leaves X at 0.729 V.

Simulation
----------

Transient stalled at a clock edge
   With the XSPICE bridges of the co-simulation in a deck, the power and levels
   benches stopped on a time step of 1e-23 s at 37 ns or 482 ns, on the branch
   of an idle source (the clock or a trim pin). Gear integration alone moved
   the stop but did not remove it, and nor did tighter time steps, a lower
   integration order or a smaller trtol. A current tolerance of 100 pA
   (abstol = 1e-10, against the default of 1 pA) runs through with either
   method. It is set for every bench, with Gear integration, and is far below
   the 1 % of 100 uA that the levels are read to.

Co-simulation library name
   ngspice vlnggen names its library after the first source with a .v suffix
   and writes a bare .so for SystemVerilog sources. Each library is built in
   its own folder and renamed. vlnggen also exits with 0 when Verilator fails,
   so the build checks that the library exists.

Reset from time zero in Icarus
   A reset held low from time zero by a declaration gives no falling edge, so
   sel stayed unknown until the first clock. The logic testbench drives rst_n
   from X to 0 at time zero.

Measurement
-----------

Settling read against a moving final value
   A slow step reported a settling time because its final value was averaged
   while the current was still moving. An exit from the band inside the
   averaging window now gives no figure.
