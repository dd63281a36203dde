Elvane datasheet
================

Elvane is the 9-level current-steering feedback DAC of an 80 MHz
continuous-time delta-sigma ADC on the SkyWater SKY130 PDK (sky130A). Eight
cascoded 50 uA nfet units steer their current to one of two outputs held near
0.9 V, so the differential output is (2v - 8) x 50 uA for a level v from 0 to
8, with 400 uA full scale and NRZ timing. A V-to-I reference sets 50 uA from a
0.4 V reference across a res_high_po resistor. A wide-swing mirror with a
five-bit trim carries the current to the units, and cross-coupled retiming
latches switch every element on the falling clock edge. Each latch has write
pull-ups as well as write pull-downs, so both of its outputs switch hard on
the same edge. The latch drivers swing the switch gates to vhi, a supply that
a replica of the unit column holds so that the on switch stays saturated, and
they make before they break: the falling gate is held at vhi until the rising
one is close to vhi, so one switch always conducts. A first-order
vector-quantizer mismatch shaper in SystemVerilog chooses the elements. Among
elements of equal state it ranks by a count of their transitions, so every
element changes about every second cycle whatever the signal.

.. code-block:: text

   vref 0.4 V --> reference --vbp--> mirror --vbn, vbc--> array --> outp, outn
                    |                  ^ trim[4:0]   |      ^ ^ d[7:0], clock
                    +-------vbp------> drive <-------+      | |
                                         +------vhi---------+ |
   level[3:0] --> shaper --sel[7:0]--> kit buffers -----------+
   clk ---------> shaper, kit clock buffer -------------------+

Each figure in this datasheet is given with its view and the run that made
it. The views are listed below, and the runs are listed under Runs at the
end.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - View
     - What is simulated
   * - ext
     - the array extracted from its layout by Magic, with capacitance only,
       within the schematics of the other blocks, which carry junction areas
       and the estimated wire loads of the top level
   * - sch
     - the schematic of every block
   * - model
     - the real-number model of the DAC, with element parameters extracted
       from the ext view
   * - RTL
     - the shaper's SystemVerilog in simulation
   * - routed
     - the shaper after the stock OpenROAD flow on sky130hd

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, and ground
   * - vref
     - input
     - 0.4 V reference, a MOS gate
   * - clk
     - input
     - 80 MHz clock, the outputs change on its falling edge
   * - sel[7:0]
     - input
     - element selects, 1 steers an element to outp
   * - trim[4:0]
     - input
     - static full-scale trim code, 10000 when untrimmed
   * - outp, outn
     - output
     - current outputs that sink from nodes held near 0.9 V

The shaper has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the DAC's clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - level[3:0]
     - input
     - level 0 to 8, a level above 8 is clamped to 8
   * - sel[7:0]
     - output
     - registered element selects, to the DAC's sel pins
   * - overflow
     - output
     - held at 0, because with first-order shaping the one-bit state cannot
       overflow

Interface timing
----------------

The shaper samples level on the rising edge of clk and registers sel. The
latches are transparent while clk is low, so the output follows the level
sampled at a rising edge from the next falling edge on. The loop filter must
count its excess loop delay from the rising clk edge that samples level,
which is half a clock (6.25 ns) plus the full-scale settling in the
electrical characteristics. A quantizer that decides on the falling edge has
the half clock before the next rising edge for its decision and the shaper's
setup time. The flow constrains level to change no sooner than 6.25 ns and no
later than 8.75 ns after the rising edge. rst_n is not timed by the flow, so
its release must be synchronised to clk.

.. list-table::
   :header-rows: 1
   :widths: 42 22 36

   * - Quantity
     - Value
     - Source
   * - level sampled
     - rising clk edge
     - shaper RTL
   * - level setup time before the rising clk edge, ss_n40C_1v60 with a
       5 % derate
     - 3.45 ns
     - routed, flow run
   * - level hold time after the rising clk edge
     - 0.01 ns
     - routed, flow run
   * - sel valid after the rising edge
     - 0.5 ns to 5.5 ns
     - flow constraint, met in the routed shaper, sign-off run
   * - latch hold after the rising edge
     - 0.3 ns
     - requirement of the latch, not measured; the flow holds sel for 0.5 ns
       after the edge
   * - output moves
     - falling clk edge
     - latch circuit
   * - excess loop delay from the rising edge that samples level
     - 6.25 ns plus the full-scale settling
     - ext, sign-off run

Trim
----

The trim is unary. A pfet copy of Iref feeds a diode of 103 nfet_01v8 cells,
and the cells of a fixed part of 246 and of the legs that the code turns on
sum into a pfet diode, whose cascoded copy feeds the unit input branch. The
five pins drive a thermometer decode of kit cells, and code k turns on legs 1
to k, each of four cells. The unit current follows

    I_unit = Iref x (246 + 4k) / 308,   k = 0 to 31

so every step is one leg, 4/308 = 1.2987 % of the code-centre current on
paper, and the span is +/-20.13 % of it. The chain bends the law by 0.2 % to
0.4 % of its span, which takes the measured steps to 1.2970 % to 1.2972 % at
their largest and the span to about +/-20.07 % (trim bench). Production trim
measures Ip + In at level 4, 27 C and 1.8 V, bisects the five bits from the
MSB, and takes the nearer of the result and its upper neighbour.

Every cell is two nfet_01v8 devices of 0.8/20 in series under a 0.42/1
switch, 32 um2 of gate at gm/Id near 4. The cells take 493 x 32 um2 =
15,800 um2 of gate with the 20 cells of the cascode bias. The trim array is
not drawn yet, so its area with dummies and wiring is not known.

The production codes are found once for each process corner and listed in the
benches, so that every corner bench runs at the code that the trim procedure
gives its process.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Process corner
     - tt
     - ss
     - ff
   * - production code at 27 C, 1.8 V
     - 16
     - 27
     - 5
   * - full-scale error at that code (%), ext, sign-off run
     - +0.13
     - +0.55
     - +0.53
   * - largest and smallest of the 31 steps (%), ext, sign-off run
     - 1.2971, 1.2940
     - 1.2972, 1.2943
     - 1.2970, 1.2931
   * - full scale at codes 0 and 31 against the code-centre value (%), ext,
       sign-off run
     - -20.096, +20.072
     - -20.097, +20.075
     - -20.093, +20.063

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low

Every bench holds vref at 0.4 V through 1 kohm and loads each output with
100 ohm to vcm = 0.9 V and 1 pF. Clock and selects have 100 ps edges through
100 ohm.

Electrical characteristics
--------------------------

The figures come from the sign-off run unless the last column names another
run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 7 10 10 10 15

   * - Figure
     - Limit
     - View
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - full-scale settling to 1 % from the falling clk edge (ns)
     - at most 3.0 (stretch 2.0)
     - ext
     - 1.665
     - 2.148
     - 1.457
     -
   * - nine levels and ramp through the shaper, worst settled level error (% FS)
     - at most 0.1
     - ext
     - 0.0414
     - 0.0324
     - 0.0553
     -
   * - full-scale error after trim, 27 C, 1.8 V (%)
     - within +/-2
     - ext
     - -0.27
     - +0.35
     - +0.18
     -
   * - full-scale error at code 10000, 27 C, 1.8 V (%)
     - reported
     - ext
     - +1.04
     - -11.01
     - +18.36
     -
   * - reference current Iref (uA)
     -
     - ext
     - 49.97
     - 45.35
     - 55.04
     -
   * - unit-current mismatch sigma, 30 samples, Vth mismatch only (%)
     - at most 0.5
     - ext
     - 0.244
     - 0.354
     - 0.203
     - ss_cold and ff_hot from the sweep run
   * - MSB trim step, codes 15 to 16, nominal devices (% of nominal)
     - at most 1.3
     - ext
     - 1.306
     - 1.394
     - 1.379
     - trim bench, sign-off run of commit d45055c
   * - largest trim step, 30 mismatch samples, least to greatest (%)
     - at most 1.3
     - ext
     - 1.313 to 1.662
     -
     -
     - sweep run
   * - in-band error against ideal levels, -6 dBFS sine, samples 1 and 2
       (dBFS); 4.000 elements change a cycle in every run
     - at most -85 (stretch -92)
     - model
     - -92.2, -89.6
     - -90.9, -88.1
     - -92.2, -90.0
     -
   * - mean of q_rise + q_fall over the elements, samples 1 and 2 (fC)
     -
     - model
     - -0.335, 0.180
     - -0.424, 0.233
     - -0.219, 0.211
     -
   * - spread of q_rise + q_fall over the elements, samples 1 and 2 (fC rms)
     -
     - model
     - 1.36, 1.78
     - 2.04, 2.41
     - 1.16, 1.57
     -
   * - model settled level against the transistors, worst of the nine levels
       (% FS)
     - at most 0.25
     - model
     - 0.0032
     - 0.0028
     - 0.0031
     -
   * - mean b of the elements from their toggles, nominal devices (fC/V)
     -
     - model
     - 15.1
     - 13.6
     - 19.2
     -
   * - level coefficient b of the transition charge, charge bench (fC/V)
     - within +/-10
     - ext
     - **21.6**
     - **19.0**
     - **27.3**
     -
   * - level coefficient b, same bench (fC/V)
     -
     - sch
     - 10.9
     -
     -
     - schematic run
   * - q_rise + q_fall common to the elements, charge bench (fC)
     - reported
     - ext
     - -0.128
     - -0.203
     - -0.075
     -
   * - node X through the settle steps, lowest and highest (V)
     -
     - ext
     - 0.578, 0.717
     - 0.545, 0.697
     - 0.605, 0.723
     -
   * - least saturation margin of the cascode through the edges,
       Vds - vdsat (V)
     - at least 0
     - ext
     - 0.036
     - 0.046
     - 0.014
     -
   * - least saturation margin of either switch while it carries 5 uA or
       more, Vds - vdsat (V)
     - at least 0
     - ext
     - 0.058
     - 0.093
     - 0.024
     -
   * - dip of X below its settled value in an edge, worst unit (V)
     - at most 0.05
     - ext
     - 0.043
     - 0.042
     - 0.036
     -
   * - reference loop phase margin (deg)
     - at least 55
     - ext
     - 91.7
     - 93.7
     - 89.9
     -
   * - reference loop unity-gain frequency (MHz)
     -
     - ext
     - 1.83
     - 1.86
     - 1.74
     -
   * - switch-drive supply vhi at DC (V)
     -
     - ext
     - 1.367
     - 1.424
     - 1.265
     -
   * - switch-drive loop phase margin (deg)
     - at least 55
     - ext
     - 71.0
     - 91.0
     - 68.1
     -
   * - switch-drive loop unity-gain frequency (MHz)
     -
     - ext
     - 3.32
     - 2.83
     - 3.25
     -
   * - start-up after a 1 us and a 100 us supply ramp (us)
     - at most 10
     - ext
     - 1.20, 0
     - 1.02, 0
     - 1.10, 0
     -
   * - switch-drive start-up after a 1 us and a 100 us ramp (us)
     - at most 10
     - ext
     - 1.13, 0
     - 0.92, 0
     - 1.07, 0
     -
   * - power at 80 MHz, -6 dBFS modulator input, shaper excluded (mW)
     - at most 2.5
     - ext
     - 0.991
     -
     -
     -
   * - in-band output noise at level 4, 10 Hz to 1.25 MHz, estimate (dBFS)
     - reported
     - ext
     - -84.4
     - -83.7
     - -84.9
     - noise run
   * - in-band output noise at level 8, 10 Hz to 1.25 MHz, estimate (dBFS)
     - reported
     - ext
     - -71.2
     - -71.5
     - -70.5
     - noise run
   * - selection logic, failed cycles of 67206, and unknown bits after reset
     - 0
     - RTL
     - 0, 0
     -
     -
     -
   * - shaper setup and hold slack, worst of ss_n40C_1v60 and ff_n40C_1v95
       with a 5 % derate (ns)
     - at least 0
     - routed
     - 0.305, 0.134
     -
     -
     - flow run
   * - shaper routing violations
     - 0
     - routed
     - 0
     -
     -
     - flow run

Figures in bold miss their limit. A start-up of 0 means that full scale was
within 1 % before the ramp ended. Power is specified at tt alone. The
mismatch figures hold the threshold mismatch of the PDK alone, because the
PDK models no current-factor mismatch. The level error and the charge and
model benches are read on nominal devices, and the inband bench runs in two
fixed-seed mismatch samples at each corner. The mismatch figures at ss_cold
and ff_hot and the trim step in mismatch were read on the circuits of commit
84ab340, before the latch gained its write pull-ups, which do not touch the
bias path.

The switch drivers make before they break, so one switch conducts through
every edge. Node X dips by at most 43 mV in an edge, and the cascode and both
switches stay saturated through the edges at every corner. In the overlap
both switches conduct in saturation for about 0.5 ns, and their
drain-induced barrier lowering splits the current by Vp - Vn, which sets the
level coefficient b of the charge bench.

Real-number model
-----------------

The model describes each element i by its current I_i, the charge q_rise_i
that a rise of its select adds to Ip - In, the charge q_fall_i that a fall
adds, and a level coefficient b_i. The output of a clock cycle is the sum of
the steered currents, plus the charges of the elements that toggle at its
start divided by the clock period. The charge of a toggling element is
q_rise_i or q_fall_i, plus b_i times Vp - Vn, the output voltage of the cycle
before across the 100 ohm loads. The sum q_rise_i + q_fall_i is the charge
that one rise and one fall of an element leave together. Its mean over the
eight elements is added by every transition, so it would reach the signal
through the number of transitions in each cycle. The shaper keeps that number
at four in every cycle, so it does not.

The parameters are extracted from the ext view at each corner. The model
bench and the inband bench simulate the whole DAC, first with the eight
element currents at DC and then with every element toggled against the other
seven at outn and at outp, and fit q_rise, q_fall and b of each element by
least squares. The model bench does this on nominal devices and compares the
nine settled levels of the model with those of the transistors with each
thermometer code held. The inband bench does it in each mismatch sample and
runs the model in Icarus for 65536 cycles of the second-order test modulator
through the shaper, with a -6 dBFS sine at its input.

The in-band error is the power of y - (a + g v) in the fs/64 band (1.25 MHz),
where y is the model's output in each cycle, v the level, and a and g the
least-squares line. A Hann window is applied, the fundamental and three bins
on each side are left out, and the power is given against a full-scale sine
of 4 levels amplitude.

In-band error against input level
---------------------------------

The in-band error of the model depends on the input level, and the
specification's row holds it at -6 dBFS alone. ``make inband-curve`` runs the
model with the shaper's transition tie-break and, for comparison, with ties
to the lower index (tb/shaper_index_ties.sv), at inputs from -40 dBFS to
-1 dBFS. The element parameters are those that the sign-off run extracted for
the inband bench at tt sample 1 and ss_cold sample 1, copied from its run
folders.

.. image:: plots/inband_curve.png
   :width: 90 %

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Input (dBFS)
     - tt, transition ties
     - tt, index ties
     - ss_cold, transition ties
     - ss_cold, index ties
   * - -40
     - -89.4
     - -87.7
     - -86.7
     - **-82.9**
   * - -20
     - -92.0
     - -95.8
     - -90.2
     - -92.5
   * - -10
     - -92.9
     - -86.4
     - -91.1
     - **-84.5**
   * - -6
     - -92.7
     - **-83.4**
     - -91.3
     - **-82.4**
   * - -4
     - **-84.8**
     - **-80.3**
     - **-84.3**
     - **-79.6**
   * - -3
     - **-80.4**
     - **-78.9**
     - **-79.7**
     - **-78.4**
   * - -1
     - **-75.7**
     - **-75.3**
     - **-75.3**
     - **-75.0**

Figures in dBFS, in bold where they exceed -85 dBFS. With the transition
tie-break four elements change in every cycle up to -3 dBFS (3.3 at -1 dBFS),
and the error stays at or below -86.7 dBFS from -40 dBFS to -6 dBFS. With
index ties the count of transitions follows the signal (7.7 a cycle at
-40 dBFS, 5.4 at -6 dBFS) and the error exceeds the limit at -6 dBFS. Above
-6 dBFS neither rule holds -85 dBFS, and both reach about -75 dBFS at
-1 dBFS. The cause near full scale has not been analysed. The full table,
with the transitions, is doc/plots/inband_curve.txt, written by the same
target.

Plots
-----

``make datasheet-plots`` draws the plots below from the runs that their
captions name.

.. figure:: plots/settle.png

   Full-scale step of Ip - In, with sel switched from 0x00 to 0xff before the
   falling clk edge at 37.55 ns and back before the edge at 62.55 ns, at tt,
   ss_cold and ff_hot. Settle bench of the sign-off run, ext.

.. figure:: plots/levels.png

   The nine levels through the shaper (top) and their error from a
   least-squares line in % of full scale, 4 x the fitted step (bottom), each
   point one settled cycle of the levels bench. The corners are drawn side by
   side at each level. Levels bench of the sign-off run, ext.

.. figure:: plots/inband.png

   Spectrum of the error y - (a + g v) of the model in ss_cold sample 2, the
   worst of the six in-band runs at -88.1 dBFS, and in tt sample 2, the
   worse of the two runs at tt at -89.6 dBFS, in dBFS per bin against a
   full-scale sine, Hann window, 65536 cycles. The fs/64 band is shaded. The
   peak at the fundamental, 0.404 MHz, lies in the bins that the in-band
   figure leaves out. No harmonic of the fundamental stands above the shaped
   floor, which rises toward the band edge. Inband bench of the sign-off run,
   model.

.. figure:: plots/temperature.png

   Full-scale error at 1.8 V over temperature, each process corner at its own
   res and cap and at its 27 C production code. From the committed results of
   the sweep run (``make sweep``), ext, read on the circuits of commit
   84ab340, before the latch gained its write pull-ups, which do not touch
   the bias path.

.. figure:: plots/trim.png

   Full scale at each trim code (top) and the step between neighbouring codes
   in % of the full scale at weight 154 (bottom), tt, 27 C, 1.8 V, nominal
   devices. The MSB step, between codes 15 and 16, is the largest.
   Trim-curve run, ext.

.. figure:: plots/noise.png

   Output noise density of Ip - In at levels 4 and 8, tt, from .noise of the
   static circuit with clk held low. Noise run, ext.

.. figure:: array_layout.png

   The drawn array, 386.0 um x 79.5 um (30,673 um2), from the array sign-off
   run, drawn by ``make layout-plot``.

Output noise
------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The noise figures are therefore estimates from .noise of the static
circuit, with clk held low so that the latches are transparent, at levels 4
(sel = 0x0f) and 8 (sel = 0xff). They are not the noise of the clocked DAC.
The kit's MOSFET models carry thermal and flicker noise, and the res_high_po
resistors carry thermal noise with no flicker part. The reference input and
the loads are noiseless in the bench, because they stand for the reference
source and the loop filter's virtual grounds. The output is Ip - In, read
through 0 V sources in series with the outputs. The in-band figures integrate
the density from 10 Hz to fs/64 = 1.25 MHz. The lower bound of 10 Hz counts
more flicker noise than 100 Hz would, and the figures from 100 Hz are 0.16 dB
to 0.25 dB lower. dBFS is taken against a full-scale sine of 400 uA
amplitude (283 uA rms).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate, ext, noise run
     - tt
     - ss_cold
     - ff_hot
   * - level 4, in band (nA rms)
     - 17.05
     - 18.39
     - 16.03
   * - level 4, in band (dBFS)
     - -84.40
     - -83.74
     - -84.93
   * - level 4, density at 10 kHz (pA/rtHz)
     - 40.5
     - 46.3
     - 34.6
   * - level 4, density at 1 MHz (pA/rtHz)
     - 11.1
     - 11.2
     - 11.3
   * - level 8, in band (nA rms)
     - 78.15
     - 75.38
     - 84.21
   * - level 8, in band (dBFS)
     - -71.17
     - -71.49
     - -70.52
   * - level 8, density at 10 kHz (pA/rtHz)
     - 142.2
     - 153.7
     - 133.2
   * - level 8, density at 1 MHz (pA/rtHz)
     - 57.9
     - 53.2
     - 64.9

At level 4 four units steer to each output, so the noise of the bias chain
(reference, mirror and cascode bias) reaches both outputs equally and cancels
in Ip - In. What is left is the noise of the eight units. At level 8 every
unit steers to outp, and the bias chain's noise, common to the eight units,
reaches Ip - In in full. With a signal, the bias chain's noise is scaled by
the output level (2v - 8)/8, so it acts as a noise on the gain.

The share of each block in the noise power at level 8 comes from ngspice's
noise summary between 10 Hz and 1.2497 MHz, the last point of its grid below
the band edge.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Share of the noise power at level 8 (%), ext, noise run
     - tt
     - ss_cold
     - ff_hot
   * - reference
     - 51.6
     - 40.5
     - 62.2
   * - of which the reference's op-amp
     - 42.9
     - 30.6
     - 55.2
   * - mirror
     - 43.7
     - 53.5
     - 34.2
   * - array
     - 4.8
     - 6.0
     - 3.6
   * - every res_high_po resistor
     - 2.6
     - 2.6
     - 2.5
   * - flicker noise of every device
     - 32.9
     - 43.3
     - 22.7

The resistors make noise in these runs. With the 8 kohm reference resistor
made noiseless, the in-band noise at level 8 loses a part of 12.5 nA rms at tt
(11.9 nA at ss_cold and 13.0 nA at ff_hot), 2.5 % of its power. That part is
the resistor's thermal noise, carried to the output with the reference
current.

Power by block
--------------

The power-by-block bench builds the top level of the DAC with one supply for
each block and runs the test modulator at -6 dBFS through the shaper in
co-simulation, as the power bench does. The array's power includes what its
outputs take from vcm, vcm x (Ip + In), as the power bench counts it. The
latches, with their write pull-ups, are part of the array. vhi is supplied by
the drive block, so the current of the latch drivers' pull-ups is counted
there.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Block, tt, 80 MHz, ext, power-by-block run
     - Power (mW)
     - Share (%)
   * - reference
     - 0.1545
     - 15.7
   * - mirror
     - 0.1347
     - 13.7
   * - drive, with the latch drivers' pull-ups
     - 0.2003
     - 20.4
   * - array, with vcm x (Ip + In)
     - 0.4321
     - 44.0
   * - of which vcm x (Ip + In)
     - 0.3590
     - 36.5
   * - sel buffers of the kit
     - 0.0204
     - 2.1
   * - clock buffer of the kit
     - 0.0410
     - 4.2
   * - total
     - 0.9829
     - 100

The record holds the 128 whole clock cycles after reset, as the power bench's
does, and both benches take time steps of at most 100 ps. The total is within
0.002 % of the 0.983 mW of the power bench in the sign-off run. The shares
are rounded, so they do not add up to exactly 100 %.

Trim step in mismatch
---------------------

The nominal step of the trim law, 2/154 = 1.299 %, lies just under the 1.3 %
of the specification. On nominal devices the measured MSB step, between codes
15 and 16, is 1.306 % at tt (trim-curve run, ext), and the trim bench reads
1.394 % at ss_cold and 1.379 % at ff_hot, because the 32-finger leg and the
smaller legs do not carry the same current a finger. The sweep run trimmed 30 fixed-seed mismatch samples at tt,
each from its own 32 measured codes, on the circuits of commit 84ab340,
before the latch gained its write pull-ups, which do not touch the bias path.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, tt, ext, sweep run
     - Mean
     - Sigma
     - Least
     - Greatest
   * - full-scale error after trim (%)
     - +0.111
     - 0.351
     - -0.659
     - +0.672
   * - largest step between neighbouring codes (%)
     - +1.474
     - 0.104
     - +1.313
     - +1.662

All 30 of the 30 samples have a step above 1.3 %, the worst by 0.362 points.
The 1.3 % step is met by design only, not in measured parts.

Crossings of the specification's ranges
---------------------------------------

The sweep run also ran the shortest bench of each block at seven crossings of
process, supply, temperature and res and cap that the three sign-off corners
leave out, each at the code that the trim procedure finds there at 27 C and
1.8 V. It ran on the circuits of commit 84ab340, before the latch gained its
write pull-ups, which do not touch the bias path. The pull-ups change the
edges of the switch drive, and the settling and b columns below have not been
read again on the current circuits, so they can differ there.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 11 11 11 11

   * - Crossing
     - Process
     - vdd (V)
     - Temp. (C)
     - Res, cap
     - Settling (ns)
     - Level error (% FS)
     - b (fC/V)
     - Start-up (us)
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
     - 1.850
     - 0.0191
     - 19.6
     - 2.02
   * - ff_hot_1v62
     - ff
     - 1.62
     - 125
     - low
     - 1.357
     - 0.0239
     - 20.0
     - 1.52
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 1.163
     - 0.0179
     - 12.7
     - 0.42
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - 2.001
     - 0.0201
     - 23.3
     - 0.84
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 125
     - high
     - 1.121
     - 0.0143
     - 11.7
     - 1.57
   * - sf
     - sf
     - 1.8
     - 27
     - nominal
     - 1.377
     - 0.0166
     - 11.7
     - 1.08
   * - fs
     - fs
     - 1.8
     - 27
     - nominal
     - 1.370
     - 0.0213
     - 16.4
     - 1.26

Every crossing meets its full-scale error after trim (-0.72 % to +0.49 %), both
phase margins (65.9 deg or more), start-up, settling to 3 ns and the level
error. On those circuits ss_cold_rc_low missed the 2.0 ns stretch of settling
by 0.001 ns, and b missed its 10 fC/V at every crossing. The start-up column
is the 1 us ramp.

Full scale over temperature
---------------------------

The reference current is vref / R, with R a res_high_po resistor, so full
scale moves with 1/R. With the kit's tc1 and tc2 about tnom = 30 C, 1/R moves
by +2.9 % at -40 C and by -5.8 % at 125 C against 27 C (Design review,
Findings on the plan, No. 10). The sweep run measured full scale at 1.8 V at
each process corner's 27 C code, on the circuits of commit 84ab340, before
the latch gained its write pull-ups, which do not touch the bias path.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Change of full scale against 27 C (%), ext, sweep run
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - measured
     - +2.66
     - -4.63
     - +2.56
     - -5.12
     - +2.37
     - -0.82
   * - resistor alone, 1/R
     - +2.9
     - -5.8
     - +2.9
     - -5.8
     - +2.9
     - -5.8
   * - not resistor, measured over resistor
     - -0.2
     - +1.2
     - -0.3
     - +0.7
     - -0.5
     - +5.3

The measured changes are taken from the full-scale currents of the sweep
run, 409.53 uA, 398.91 uA and 380.45 uA at tt, 411.66 uA, 401.39 uA and
380.85 uA at ss and 410.2 uA, 400.7 uA and 397.4 uA at ff, at -40 C, 27 C and
125 C.

An ADC whose input resistors are res_high_po converts the input current
Vin / R_in. Its loop gain, full scale against input current, goes with
R / R_in, so the resistors' temperature coefficient cancels to first order
when R and R_in are of the same kind and at the same temperature. The drift
left to such an ADC is the part that is not resistor, -0.2 % to +1.2 % at tt
between -40 C and 125 C, and up to +5.3 % at the ff corner at 125 C, with vref
held at 0.4 V. The cause of the larger part at ff has not been analysed.

What is not signed off
----------------------

The sign-off run ended in SIGNOFF OPEN: every row that it missed is on the
pending list, and the items below are not signed off.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - level coefficient b of the transition charge
     - Missed at every corner on the extracted array, 21.6 fC/V at tt, 19.0
       at ss_cold and 27.3 at ff_hot, against +/-10 fC/V. The
       make-before-break drivers keep both switches conducting in
       saturation for about 0.5 ns of each edge, and the switches' barrier
       lowering splits the current by Vp - Vn in that time. With the
       transition tie-break of the shaper b no longer follows the signal to
       first order, and the in-band row is met. The attempts are listed in
       Design notes, Switch drive.
   * - trim step
     - 1.306 %, 1.394 % and 1.379 % at tt, ss_cold and ff_hot on nominal
       devices, and 1.313 % to 1.662 % in all 30 mismatch samples at tt
       (sweep run), over 1.3 %. The law's own ratio of 1.299 % leaves no room
       for the legs' differences.
   * - settling stretch
     - 2.148 ns at ss_cold against the 2.0 ns stretch, which gates nothing.
       The 3.0 ns row is met at every corner.
   * - in-band stretch
     - -88.1 dBFS to -92.2 dBFS in the six runs against the -92 dBFS
       stretch, which gates nothing. The -85 dBFS row is met in every run.
   * - in-band error near full scale
     - No row of the specification holds it. At -3 dBFS input the model
       gives about -79 dBFS at tt sample 1 with either tie rule (see the
       in-band curve below).
   * - output noise
     - Not a row of the specification, and not in the model. The figures are
       estimates from .noise of the static circuit. At level 8 the estimate
       is about -71 dBFS in band (-71.2 dBFS at tt, -71.5 at ss_cold and
       -70.5 at ff_hot), which no row of the specification holds.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Command and conditions
   * - sign-off run
     - ``signoff run signoff/elvane.toml`` on commit 45646a6 on 2026-12-20,
       signoff 1.6c, SIGNOFF OPEN. Its circuits, RTL and benches are those of
       this datasheet. The flow of that run placed the shaper at the
       platform's density of 0.60 (setup slack 0.399 ns, hold 0.144 ns, no
       routing violation).
   * - flow run
     - ``bash flow/run.sh`` at placement density 0.45 on the RTL of commit
       e52fe7c on 2026-12-20, which is that of this datasheet.
   * - schematic run
     - ``signoff sim signoff/elvane.toml charge --corner tt --schematic`` on
       the circuits of this datasheet on 2026-12-20.
   * - array sign-off run
     - ``signoff run signoff/array.toml`` on the circuits of commit eda5332
       on 2026-12-20, SIGNOFF PASS, which gives the area of the drawn array.
   * - sweep run
     - ``make sweep`` and ``make trim-spread`` at commit 995ccf8 with
       uncommitted changes on 2026-12-20, signoff 1.6c. The circuits of that
       commit are those of commit 84ab340, before the latch gained its write
       pull-ups. Its tables are the sweep results.
   * - trim-curve run
     - ``make trim-curve`` on the circuits of commit eda5332 on 2026-12-20,
       the sweep's trim spread bench on nominal devices at tt. The bias path
       has not changed since.
   * - noise run
     - ``make datasheet-noise`` on the circuits of commit eda5332 on
       2026-12-20, the noise bench at the three corners, with the latch
       drivers before make-before-break. It was not repeated on the present
       drivers, which the static .noise circuit holds in one state.
   * - power-by-block run
     - ``make power-blocks`` on the circuits of commit eda5332 on
       2026-12-20, the power-by-block bench at tt over 128 cycles, 65 s,
       with the earlier drivers and shaper. It was not repeated; the whole
       power at tt is now 0.991 mW against 0.983 mW then.
