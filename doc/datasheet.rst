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
       the fingers of each device merged and the shorted dummies dropped,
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
     - 0.02 ns
     - routed, flow run
   * - sel valid after the rising edge
     - 0.5 ns to 5.5 ns
     - flow constraint, met in the routed shaper, flow run
   * - latch hold after the rising edge
     - at least the 0.5 ns that the flow holds sel
     - not measured; a hold of 0.3 ns fails at ss_cold, where the new code
       reaches the outputs before the falling edge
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
sum into a pfet diode, whose cascoded copy feeds the unit input branch. Code
k turns on legs 1 to k, each of four cells. Every leg has its own
series-parallel network of nfet switches gated by the five pins, which
conducts when the code is k or more, so the trim needs no logic and no logic
supply. The unit current follows

    I_unit = Iref x (246 + 4k) / 308,   k = 0 to 31

so every step is one leg, 4/308 = 1.2987 % of the code-centre current on
paper, and the span is +/-20.13 % of it. The chain bends the law by 0.2 % to
0.4 % of its span, which takes the measured steps to 1.2972 % to 1.2973 % at
their largest and the span to about -20.10 % and +20.07 % (trim bench,
sign-off run). Production trim measures Ip + In at level 4, 27 C and 1.8 V,
bisects the five bits from the MSB, and takes the nearer of the result and its
upper neighbour.

Every cell is two nfet_01v8 devices of 0.8/20 in series, 32 um2 of gate at
gm/Id near 4. The cells of the diode, the fixed part and the cascode bias sit
under 0.42/1 switches that are held on. A leg conducts through one to five
switches of 0.42/0.15 (m = 4) in series, and the networks of the 31 legs hold
129 switches. The cells take 493 x 32 um2 = 15,800 um2 of gate with the 20
cells of the cascode bias. The trim array is not drawn yet, so its area with
dummies and wiring is not known.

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
     - +0.56
     - +0.53
   * - largest and smallest of the 31 steps (%), ext, sign-off run
     - 1.2973, 1.2940
     - 1.2972, 1.2944
     - 1.2972, 1.2929
   * - full scale at codes 0 and 31 against the code-centre value (%), ext,
       sign-off run
     - -20.098, +20.073
     - -20.099, +20.077
     - -20.095, +20.062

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
     - 1.458
     -
   * - nine levels and ramp through the shaper, worst settled level error (% FS)
     - at most 0.1
     - ext
     - 0.0413
     - 0.0317
     - 0.0587
     -
   * - full-scale error after trim, 27 C, 1.8 V (%)
     - within +/-2
     - ext
     - +0.13
     - +0.56
     - +0.53
     -
   * - full-scale error at code 10000, 27 C, 1.8 V (%)
     - reported
     - ext
     - +0.13
     - -11.91
     - +17.12
     -
   * - reference current Iref (uA)
     -
     - ext
     - 49.98
     - 45.36
     - 55.07
     -
   * - unit-current mismatch sigma, 30 samples, Vth mismatch only (%)
     - at most 0.5
     - ext
     - 0.257
     - 0.354
     - 0.203
     - ss_cold and ff_hot from the sweep run of commit 84ab340
   * - largest of the 31 trim steps, nominal devices, 27 C, 1.8 V (% of
       the code-centre value)
     - at most 1.3
     - ext
     - 1.2973
     - 1.2972
     - 1.2972
     -
   * - full scale at codes 0 and 31 against the code-centre value, same runs
       (%)
     - at most -20, at least +20
     - ext
     - -20.098, +20.073
     - -20.099, +20.077
     - -20.095, +20.062
     -
   * - largest trim step of each of 30 mismatch samples, least to greatest
       (%)
     - reported
     - ext
     - 1.294 to 1.313
     -
     -
     - trim-spread run
   * - in-band error against ideal levels, -6 dBFS sine, samples 1 and 2
       (dBFS); 4.000 elements change a cycle in every run
     - at most -85 (stretch -92)
     - model
     - -91.0, -88.7
     - -88.9, -87.1
     - -91.4, -89.2
     -
   * - mean of q_rise + q_fall over the elements, samples 1 and 2 (fC)
     -
     - model
     - 0.394, -0.694
     - 0.518, -0.889
     - 0.344, -0.563
     -
   * - spread of q_rise + q_fall over the elements, samples 1 and 2 (fC rms)
     -
     - model
     - 2.07, 1.87
     - 3.03, 2.68
     - 1.70, 1.55
     -
   * - model settled level against the transistors, worst of the nine levels
       (% FS)
     - at most 0.25
     - model
     - 0.0032
     - 0.0028
     - 0.0029
     -
   * - in-band error of the nominal elements, -6 dBFS sine, where only their
       charges err (dBFS)
     - at most -85 at tt
     - model
     - -95.7
     - -95.7
     - -94.3
     -
   * - mean b of the elements from their toggles, nominal devices (fC/V)
     -
     - model
     - 17.3
     - 16.1
     - 20.9
     -
   * - level coefficient b of the transition charge, charge bench (fC/V)
     - within +/-10
     - ext
     - **21.6**
     - **18.9**
     - **28.2**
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
     - -0.204
     - -0.072
     -
   * - node X through the settle steps, lowest and highest (V)
     -
     - ext
     - 0.578, 0.718
     - 0.549, 0.701
     - 0.601, 0.720
     -
   * - least saturation margin of the cascode through the edges,
       Vds - vdsat (V)
     - at least 0
     - ext
     - 0.037
     - 0.049
     - 0.010
     -
   * - least saturation margin of either switch while it carries 5 uA or
       more, Vds - vdsat (V)
     - at least 0
     - ext
     - 0.058
     - 0.091
     - 0.028
     -
   * - dip of X below its settled value in an edge, worst unit (V)
     - at most 0.05
     - ext
     - 0.043
     - 0.043
     - 0.036
     -
   * - reference loop phase margin (deg)
     - at least 55
     - ext
     - 93.2
     - 106.2
     - 80.0
     -
   * - reference loop unity-gain frequency (MHz)
     -
     - ext
     - 3.21
     - 3.36
     - 3.10
     -
   * - switch-drive supply vhi at DC (V)
     -
     - ext
     - 1.367
     - 1.424
     - 1.261
     -
   * - switch-drive loop phase margin, broken at the replica switch's gate
       alone, where the path through the replica drain resistor stays closed
       (deg)
     - at least 55
     - ext
     - 71.0
     - 91.0
     - 68.2
     -
   * - switch-drive loop unity-gain frequency (MHz)
     -
     - ext
     - 3.33
     - 2.83
     - 3.16
     -
   * - start-up after a 1 us and a 100 us supply ramp (us)
     - at most 10
     - ext
     - 3.33, 0
     - 3.14, 0
     - 3.65, 0
     -
   * - switch-drive start-up after a 1 us and a 100 us ramp (us)
     - at most 10
     - ext
     - 2.10, 0
     - 2.08, 0
     - 2.37, 0
     -
   * - power at 80 MHz, -6 dBFS modulator input, shaper excluded (mW)
     - at most 2.5
     - ext
     - 1.389
     -
     -
     -
   * - in-band output noise at level 4, 10 Hz to 1.25 MHz, estimate (dBFS)
     - stretch -90
     - ext
     - -84.4
     - -83.7
     - -85.0
     -
   * - in-band output noise at level 8, 10 Hz to 1.25 MHz, estimate (dBFS)
     - stretch -85
     - ext
     - -73.3
     - -72.8
     - -73.8
     -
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
     - 0.301, 0.130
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
fixed-seed mismatch samples at each corner. The in-band error of the nominal
elements is held at tt alone, as a check of the extracted charges, and is
printed at the other corners. The mismatch figures at ss_cold and ff_hot were
read on the circuits of commit 84ab340, before the latch gained its write
pull-ups and before the unary trim, and are not rerun. The trim step in
mismatch comes from the trim-spread run, whose trim was decoded by kit cells,
and was not run again on the switch networks. The sign-off run is the CI run
of commit 0275324 on 2026-12-21.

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
bench and the inband bench simulate the whole DAC, first at DC with each code
of the toggle schedule held, and then in a transient that moves all eight
elements once and pulses every element for one cycle against the other seven
at outn and at outp, with a quiet cycle after each pulse. The charge of each
edge is read over its own cycle against the DC levels, less the transient's
slow departure from DC that the quiet cycles show, and q_rise, q_fall and b
of each element are fitted to its four edges by least squares. The model
bench does this on nominal devices and compares the nine settled levels of
the model with those of the transistors with each thermometer code held. It
then runs the model of the nominal elements through the modulator and the
shaper as the inband bench does, for the in-band error that their charges
alone leave. The inband bench does it in each mismatch sample and runs the
model in Verilator for 65536 cycles of the second-order test modulator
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
-1 dBFS. The element parameters are those that the sign-off run extracted
for the inband bench at tt sample 1 and ss_cold sample 1.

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
     - **-84.2**
     - -87.5
     - **-81.0**
     - **-83.9**
   * - -20
     - -91.2
     - -92.8
     - -89.3
     - -89.2
   * - -10
     - -90.5
     - -85.4
     - -88.6
     - **-82.8**
   * - -6
     - -91.3
     - **-82.5**
     - -89.1
     - **-81.3**
   * - -4
     - **-83.2**
     - **-79.7**
     - **-82.0**
     - **-78.7**
   * - -3
     - **-79.2**
     - **-77.8**
     - **-78.1**
     - **-76.9**
   * - -1
     - **-75.2**
     - **-74.4**
     - **-74.5**
     - **-73.8**

Figures in dBFS from the model, in bold where they exceed -85 dBFS. With the
transition tie-break 4.00 elements change a cycle from -10 dBFS to -3 dBFS,
4.06 at -40 dBFS and -20 dBFS, and 3.3 at -1 dBFS. The error stays at or below
-88.6 dBFS from -20 dBFS to -6 dBFS, but at -40 dBFS it rises to -84.2 dBFS at
tt and -81.0 dBFS at ss_cold, above the limit, where index ties give
-87.5 dBFS and -83.9 dBFS. On the parameters of the sign-off run of commit
45646a6 the transition tie-break gave -89.4 dBFS and -86.7 dBFS at -40 dBFS.
With index ties the count of transitions follows the signal (7.7 a cycle at
-40 dBFS, 5.4 at -6 dBFS), and the error exceeds the limit at -6 dBFS at both
corners, and at ss_cold also at -10 dBFS and -40 dBFS. Above -6 dBFS neither
rule holds -85 dBFS, and both reach -73.8 dBFS to -75.2 dBFS at -1 dBFS. The
causes at -40 dBFS and near full scale have not been analysed.

The -6 dBFS point of the curve is a sine of 2.005 levels amplitude, against
exactly 2 levels in the inband bench, so the curve gives -91.3 dBFS at tt
sample 1 where the bench gives -91.0 dBFS, and -89.1 dBFS at ss_cold sample 1
where the bench gives -88.9 dBFS. The full table, with the transitions and the
-2 dBFS point, is doc/plots/inband_curve.txt, written by the same target.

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
   worst of the six in-band runs at -87.1 dBFS, and in tt sample 2, the
   worse of the two runs at tt at -88.7 dBFS, in dBFS per bin against a
   full-scale sine, Hann window, 65536 cycles. The fs/64 band is shaded. The
   peak at the fundamental, 0.404 MHz, lies in the bins that the in-band
   figure leaves out. The second and third harmonics, at 0.808 MHz and
   1.212 MHz, stand more than 20 dB above the shaped floor around them,
   which rises toward the band edge. Over seven bins each they hold
   -92.0 dBFS and -95.1 dBFS in ss_cold sample 2 and -93.7 dBFS and
   -95.7 dBFS in tt sample 2, and without them the two in-band figures would
   be -89.9 dBFS and -91.8 dBFS. The second harmonic lies between -92.0 dBFS
   and -98.6 dBFS in the six runs, and its cause has not been analysed.
   Inband bench of the sign-off run, model.

.. figure:: plots/temperature.png

   Full-scale error at 1.8 V over temperature, each process corner at its own
   res and cap and at its 27 C production code. From the committed results of
   the sweep run (``make sweep``), ext, read on the unary trim at commit
   be562f6 with uncommitted changes, with the kit-cell decode of the trim.

.. figure:: plots/trim.png

   Full scale at each trim code (top) and the step between neighbouring codes
   in % of the code-centre value (bottom), tt, 27 C, 1.8 V, nominal devices.
   The steps shrink slowly with the code as the chain bends the law.
   Trim-curve run, on the kit-cell decode of the trim, ext.

.. figure:: plots/noise.png

   Output noise density of Ip - In at levels 4 and 8, tt, from .noise of the
   static circuit with clk held low. Noise run, ext.

.. figure:: array_layout.png

   The drawn array, 478.2 um x 82.4 um (39,384 um2), from the array sign-off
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
more flicker noise than 100 Hz would, and the figures from 100 Hz are 0.14 dB
to 0.25 dB lower. dBFS is taken against a full-scale sine of 400 uA
amplitude (283 uA rms).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate, ext, sign-off run
     - tt
     - ss_cold
     - ff_hot
   * - level 4, in band (nA rms)
     - 17.08
     - 18.40
     - 15.84
   * - level 4, in band (dBFS)
     - -84.38
     - -83.74
     - -85.04
   * - level 4, density at 10 kHz (pA/rtHz)
     - 40.6
     - 46.3
     - 34.0
   * - level 4, density at 1 MHz (pA/rtHz)
     - 11.1
     - 11.2
     - 11.2
   * - level 8, in band (nA rms)
     - 61.04
     - 64.72
     - 57.48
   * - level 8, in band (dBFS)
     - -73.32
     - -72.81
     - -73.84
   * - level 8, density at 10 kHz (pA/rtHz)
     - 131.7
     - 148.5
     - 112.7
   * - level 8, density at 1 MHz (pA/rtHz)
     - 40.0
     - 40.2
     - 40.2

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

   * - Share of the noise power at level 8 (%), ext, sign-off run
     - tt
     - ss_cold
     - ff_hot
   * - reference
     - 9.2
     - 8.5
     - 9.6
   * - of which the reference's op-amp
     - 3.8
     - 2.9
     - 4.8
   * - mirror
     - 83.0
     - 83.4
     - 82.8
   * - of which the unit input branch (segments and cascode)
     - 62.4
     - 64.6
     - 60.3
   * - of which the trim chain (copy of Iref, cells and their switches,
       summing diode and copy)
     - 20.6
     - 18.9
     - 22.5
   * - array
     - 7.8
     - 8.1
     - 7.6
   * - every res_high_po resistor
     - 1.6
     - 1.4
     - 1.7
   * - flicker noise of every device
     - 45.8
     - 53.7
     - 35.1

The op-amp's share fell from 43 % at tt, when its input pair was 16/2 on
10 uA with loads at gm/Id near 16, to 4 %. The trim chain runs in strong
inversion, at gm/Id of 4 to 6 at tt. What dominates now is the unit input
branch, whose noise reaches the output eight times over because the eight
units copy it. A branch of four times the current and area would take about
3 dB off the level-8 figure for about 0.27 mW, and the level-4 figure is
set by the units of the array, so neither stretch aim can be met by the
bias chain alone.

The resistors make noise in these runs. With the 8 kohm reference resistor
made noiseless, the in-band noise at level 8 loses a part of 7.6 nA rms at tt
(7.5 nA at ss_cold and 7.4 nA at ff_hot), 1.3 % to 1.7 % of its power. That
part is the resistor's thermal noise, carried to the output with the
reference current.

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
     - 0.1720
     - 12.4
   * - mirror, with the trim array and its switch networks
     - 0.5127
     - 36.9
   * - drive, with the latch drivers' pull-ups
     - 0.2077
     - 15.0
   * - array, with vcm x (Ip + In)
     - 0.4351
     - 31.3
   * - of which vcm x (Ip + In)
     - 0.3604
     - 25.9
   * - sel buffers of the kit
     - 0.0148
     - 1.1
   * - clock buffer of the kit
     - 0.0468
     - 3.4
   * - total
     - 1.3891
     - 100

The record holds the 128 whole clock cycles after reset, as the power bench's
does, and both benches take time steps of at most 100 ps. The total equals
the 1.389 mW of the power bench in the sign-off run to four figures. The
mirror takes 0.38 mW more than with the binary trim, because the cell diode
(50 uA), the summed cells (150 uA at the centre) and the cascode bias of the
turnaround (10 uA) are added. The shares are rounded, so they do not add up
to exactly 100 %.

Trim step in mismatch
---------------------

The law's own step is 4/308 = 1.2987 %, and the chain bends it to 1.2972 % to
1.2973 % at its largest on nominal devices (trim bench, sign-off run). The
trim-spread run trimmed 30 fixed-seed mismatch samples at tt, each from its
own 32 measured codes, on the circuits of commit 9918317, whose trim legs
were switched by a decode of kit cells. It was not run again on the switch
networks, which moved the largest nominal step at tt from 1.2971 % to
1.2973 %.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, tt, ext, trim-spread run
     - Mean
     - Sigma
     - Least
     - Greatest
   * - full-scale error after trim (%)
     - +0.016
     - 0.328
     - -0.624
     - +0.632
   * - largest step between neighbouring codes (%)
     - +1.304
     - 0.004
     - +1.294
     - +1.313

27 of the 30 samples have a step over 1.3 %, the worst at 1.313 %. In these
runs a leg of four cells carries the spread of a single cell, because the kit
gives the copies of an instance with m = 4 one draw and does not scale it, so
the spread of each step is about twice that of four independent cells. With
independent cells the margin of 0.0027 % between the largest nominal step and
the limit is still only about 1.5 standard deviations of a step, so most parts
would have at least one of their 31 steps over 1.3 %. The binary trim before
gave 1.313 % to 1.662 % in every sample. The span at code 0 runs from
-20.25 % to -19.98 % and at code 31 from +19.95 % to +20.23 % over the
samples, and 4 of the 30 span less than +/-20 % on one side, again with the
fixed part and the legs drawn as single cells.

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
phase margins (65.9 deg or more; the switch-drive loop broken at the replica
switch's gate alone, where the path through the replica drain resistor stays
closed), start-up, settling to 3 ns and the level error. On those circuits
ss_cold_rc_low missed the 2.0 ns stretch of settling by 0.001 ns, and b
missed its 10 fC/V at every crossing. The start-up column is the 1 us ramp.

Full scale over temperature
---------------------------

The reference current is vref / R, with R a res_high_po resistor, so full
scale moves with 1/R. With the kit's tc1 and tc2 about tnom = 30 C, 1/R moves
by +2.9 % at -40 C and by -5.8 % at 125 C against 27 C (Design review,
Findings on the plan, No. 10). The sweep run measured full scale at 1.8 V on
the unary trim, at commit be562f6 with uncommitted changes on 2026-12-21,
with the kit-cell decode of the trim, at each process corner's locked res
and cap and at the code that the trim procedure finds there at 27 C: code 16
at tt, 27 at ss with res and cap high and 5 at ff with res and cap low.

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
     - +2.68
     - -5.26
     - +2.59
     - -5.26
     - +2.73
     - -5.10
   * - resistor alone, 1/R
     - +2.9
     - -5.8
     - +2.9
     - -5.8
     - +2.9
     - -5.8
   * - not resistor, measured over resistor
     - -0.2
     - +0.6
     - -0.3
     - +0.6
     - -0.2
     - +0.7

The measured changes are taken from the full-scale currents of that run,
411.22 uA, 400.50 uA and 379.45 uA at tt, 412.61 uA, 402.19 uA and 381.02 uA
at ss and 413.09 uA, 402.12 uA and 381.63 uA at ff, at -40 C, 27 C and
125 C.

An ADC whose input resistors are res_high_po converts the input current
Vin / R_in. Its loop gain, full scale against input current, goes with
R / R_in, so the resistors' temperature coefficient cancels to first order
when R and R_in are of the same kind and at the same temperature. The drift
left to such an ADC is the part that is not resistor, -0.3 % to +0.7 % at
every process corner between -40 C and 125 C, with vref held at 0.4 V.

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
     - Missed at every corner on the extracted array, 21.6 fC/V at tt, 18.9
       at ss_cold and 28.2 at ff_hot, against +/-10 fC/V. The
       make-before-break drivers keep both switches conducting in
       saturation for about 0.5 ns of each edge, and the switches' barrier
       lowering splits the current by Vp - Vn in that time. With the
       transition tie-break of the shaper b no longer follows the signal to
       first order, and the in-band row is met. The attempts are listed in
       Design notes, Switch drive.
   * - trim step in mismatch
     - Met on nominal devices at every corner (1.2972 % to 1.2973 %), but 27
       of 30 mismatch samples at tt have a step over 1.3 % (1.294 % to
       1.313 %), and 4 of them span less than +/-20 % on one side, in the
       trim-spread run on the kit-cell decode of the trim. The law steps by
       1.2987 % to absorb the bend of the chain, which leaves little room
       for the legs' mismatch. No row holds the spread.
   * - settling stretch
     - 2.148 ns at ss_cold against the 2.0 ns stretch, which gates nothing.
       The 3.0 ns row is met at every corner.
   * - in-band stretch
     - -87.1 dBFS to -91.4 dBFS in the six runs against the -92 dBFS
       stretch, which gates nothing. The -85 dBFS row is met in every run.
       Another set of mismatch draws, taken with the bias blocks placed
       before the array, gave -83.7 dBFS at ss_cold sample 2 (Design notes,
       Simulation), so the two samples a corner do not bound every part.
   * - in-band error at other input levels
     - No row of the specification holds it. At -3 dBFS input the model
       gives -79.2 dBFS at tt sample 1 with the transition tie-break and
       -77.8 dBFS with index ties. At -40 dBFS the transition tie-break gives
       -84.2 dBFS at tt and -81.0 dBFS at ss_cold, over the -85 dBFS of the
       -6 dBFS row (see In-band error against input level).
   * - output noise
     - Not a row of the specification, and not in the model. The figures are
       estimates from .noise of the static circuit. At level 8 the estimate
       is -73.3 dBFS at tt, -72.8 at ss_cold and -73.8 at ff_hot, and at
       level 4 -84.4, -83.7 and -85.0 dBFS, which miss the stretch rows of
       -85 and -90 dBFS.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Command and conditions
   * - sign-off run
     - ``signoff run signoff/elvane.toml`` in the CI run of commit 0275324
       on 2026-12-21 (fresh clone, empty HOME, pinned to six cores), signoff
       1.6c, SIGNOFF OPEN with only ``charge_b`` pending. Its circuits, RTL
       and benches are those of this datasheet.
   * - flow run
     - ``signoff sim signoff/elvane.toml flow`` on 2026-12-21, pinned to two
       cores, with the flow settings and RTL of this datasheet (those of
       commit 0275324). It ran in 574 s of wall time and 947 CPU-seconds. The
       CI run of commit 0275324 gave the same slacks.
   * - schematic run
     - ``signoff sim signoff/elvane.toml charge --corner tt --schematic`` on
       the circuits of commit 45646a6 on 2026-12-20, whose array and drivers
       are those of this datasheet.
   * - array sign-off run
     - ``signoff run signoff/array.toml`` in the CI run of commit 207993d on
       2026-12-21 (six cores), SIGNOFF PASS, which gives the area of the drawn
       array. The array is that of commit 0275324, whose own CI run ended in
       SIGNOFF FAIL for the array only because the build of its planted
       layout fault also built the merged netlist and stopped at LVS.
   * - sweep run
     - ``make sweep`` at commit 995ccf8 with uncommitted changes on
       2026-12-20, signoff 1.6c, on the circuits of commit 84ab340 before the
       latch gained its write pull-ups and before the unary trim. The table
       of full scale over temperature was run again on the unary trim (see
       the sweep results). Its tables are the sweep results.
   * - trim-spread run
     - ``make trim-spread`` at commit be562f6 on 2026-12-21, whose circuits
       are those of 9918317 with the kit-cell decode of the trim, 30
       fixed-seed samples at tt. It was not run again on the switch
       networks.
   * - trim-curve run
     - ``make trim-curve`` on the circuits of commit 9918317 on 2026-12-21,
       with the kit-cell decode of the trim, the sweep's trim spread bench on
       nominal devices at tt. It was not run again on the switch networks.
   * - noise run
     - ``make datasheet-noise`` on the circuits of commit 9918317 on
       2026-12-21, the noise bench at the three corners. Its figures equal
       those of the CI run of commit 9918317. At tt, the corner of the noise
       plot, they equal those of the sign-off run to the digits of the noise
       tables, and at ss_cold and ff_hot they differ from them by at most
       one in the last digit.
   * - power-by-block run
     - ``make power-blocks`` on the circuits of commit fb01458 on
       2026-12-21, the power-by-block bench at tt over 128 cycles, 780 s
       beside other runs. The run on the circuits of 9918317, with the
       kit-cell decode of the trim, gave the same figures to the fourth
       decimal.
