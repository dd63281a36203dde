# Elvane

Elvane is the 9-level current-steering feedback DAC of an 80 MHz continuous-time
delta-sigma ADC, built on the SkyWater SKY130 PDK (sky130A). Eight cascoded
50 uA nfet units steer their current to one of two outputs held near 0.9 V, so
the differential output is (2v - 8) x 50 uA for a level v from 0 to 8, with
400 uA full scale and NRZ timing. A V-to-I reference sets 50 uA from a 0.4 V
reference across a res_high_po resistor, a unary five-bit trim of 31 equal
legs of nfet cells and a wide-swing mirror carry it to the units, and
cross-coupled retiming latches switch every element on the falling clock
edge. The latch drivers swing the switch gates to
vhi, a supply that a replica of the unit column holds so that the on switch
stays saturated, and the output voltages then do not steer the current during
a transition. The drivers make before they break: the falling gate is held at
vhi until the rising one is close to vhi, so one switch always conducts. A
first-order vector-quantizer mismatch shaper in SystemVerilog chooses the
elements, and among elements of equal state it ranks by a count of their
transitions, so every element changes about every second cycle whatever the
signal.

```
vref 0.4 V --> reference --vbp--> mirror --vbn, vbc--> array --> outp, outn
                 |                  ^ trim[4:0]   |      ^ ^ d[7:0], clock
                 +-------vbp------> drive <-------+      | |
                                      +------vhi---------+ |
level[3:0] --> shaper --sel[7:0]--> kit buffers -----------+
clk ---------> shaper, kit clock buffer -------------------+
```

## Results

The table gives each figure with the view it was read on: the schematic
(sch), the extracted array within the schematic of the other blocks (ext), or
the real-number model with parameters extracted from the ext view (model).
Every block but the array is simulated as its schematic with junction areas
and the estimated wire loads of the top level. The runs that made the figures
are named under the table.

| Figure | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| full-scale settling to 1 % from the falling clk edge (ns) | at most 3.0 (stretch 2.0) | ext | 1.665 | 2.148 | 1.458 |
| dip of X below its settled value in an edge, worst unit (V) | at most 0.05 | ext | 0.0430 | 0.0425 | 0.0363 |
| least saturation margin of the cascode through the edges, Vds - vdsat (V) | at least 0 | ext | 0.037 | 0.049 | 0.010 |
| least saturation margin of either switch while it carries 5 uA or more, Vds - vdsat (V) | at least 0 | ext | 0.058 | 0.091 | 0.028 |
| node X through the settle steps, lowest and highest (V) | | ext | 0.578, 0.718 | 0.549, 0.701 | 0.601, 0.720 |
| level coefficient b of the transition charge, charge bench (fC/V) | within +/-10 | ext | **21.6** | **18.9** | **28.2** |
| q_rise + q_fall common to the elements, charge bench (fC) | reported | ext | -0.128 | -0.204 | -0.072 |
| in-band error, -6 dBFS sine, samples 1 and 2 (dBFS) | at most -85 (stretch -92) | model | -91.0, -88.7 | -88.9, -87.1 | -91.4, -89.2 |
| elements that change in a cycle, mean, both samples | | model | 4.000 | 4.000 | 4.000 |
| mean of q_rise + q_fall over the elements, samples 1 and 2 (fC) | | model | 0.394, -0.694 | 0.518, -0.889 | 0.344, -0.563 |
| spread of q_rise + q_fall over the elements, samples 1 and 2 (fC rms) | | model | 2.07, 1.87 | 3.03, 2.68 | 1.70, 1.55 |
| model against transistors, worst of the nine settled levels (% FS) | at most 0.25 | model | 0.0032 | 0.0028 | 0.0029 |
| in-band error of the nominal elements, -6 dBFS sine (dBFS) | at most -85 at tt | model | -95.7 | -95.7 | -94.3 |
| mean q_rise + q_fall and mean b of the elements, nominal devices (fC, fC/V) | | model | -0.123, 17.3 | -0.218, 16.1 | -0.075, 20.9 |
| switch-drive supply vhi at DC (V) | | ext | 1.367 | 1.424 | 1.261 |
| switch-drive loop phase margin, broken at the replica switch's gate alone, where the path through the replica drain resistor stays closed (deg) | at least 55 | ext | 71.0 | 91.0 | 68.2 |
| switch-drive loop unity-gain frequency (MHz) | | ext | 3.33 | 2.83 | 3.16 |
| switch-drive start-up after a 1 us and a 100 us ramp (us) | at most 10 | ext | 2.10, 0 | 2.08, 0 | 2.37, 0 |
| full-scale error after trim, 27 C, 1.8 V (%) | within +/-2 | ext | +0.13 | +0.56 | +0.53 |
| production trim code | | ext | 16 | 27 | 5 |
| full-scale error at code 10000, 27 C, 1.8 V (%) | reported | ext | +0.13 | -11.91 | +17.12 |
| nominal trim step of the law, 4/308 (% of the code-centre value) | | | 1.2987 | 1.2987 | 1.2987 |
| largest of the 31 measured trim steps, nominal devices, 27 C, 1.8 V (%) | at most 1.3 | ext | 1.2973 | 1.2972 | 1.2972 |
| smallest of the 31 measured trim steps, same runs (%) | | ext | 1.2940 | 1.2944 | 1.2929 |
| full scale at codes 0 and 31 against the code-centre value, same runs (%) | at most -20, at least +20 | ext | -20.098, +20.073 | -20.099, +20.077 | -20.095, +20.062 |
| largest trim step of each of 30 mismatch samples, least to greatest (%) | | ext | 1.294 to 1.313 | | |
| unit-current mismatch sigma, 30 samples (%) | at most 0.5 | ext | 0.257 | | |
| reference loop phase margin (deg) | at least 55 | ext | 93.2 | 106.2 | 80.0 |
| reference loop unity-gain frequency (MHz) | | ext | 3.21 | 3.36 | 3.10 |
| reference current Iref (uA) | | ext | 49.98 | 45.36 | 55.07 |
| power at 80 MHz, -6 dBFS modulator input (mW) | at most 2.5 | ext | 1.389 | | |
| nine levels and ramp, worst settled level error (% FS) | at most 0.1 | ext | 0.0413 | 0.0317 | 0.0587 |
| start-up after a 1 us and a 100 us supply ramp (us) | at most 10 | ext | 3.33, 0 | 3.14, 0 | 3.65, 0 |
| in-band output noise at level 4, 10 Hz to 1.25 MHz, estimate (dBFS) | stretch -90 | ext | -84.4 | -83.7 | -85.0 |
| in-band output noise at level 8, same band, estimate (dBFS) | stretch -85 | ext | -73.3 | -72.8 | -73.8 |
| selection logic, failed cycles of 67206, and unknown bits after reset | 0 | RTL | 0, 0 | | |
| selection logic, mean elements changing a cycle on random levels | | RTL | 4.02 | | |
| shaper after the stock flow, setup and hold slack at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate (ns) | at least 0 | routed | 0.301, 0.130 | | |
| shaper after the stock flow, routing violations | 0 | routed | 0 | | |

The ext, model, RTL and routed figures come from `signoff run
signoff/elvane.toml` in the CI run of commit 0275324 on 2026-12-21 (signoff
1.6c, pinned to six cores), which simulates the array from its extracted
layout, with the fingers merged and the shorted dummies dropped, and every
other block from its schematic. The circuits, RTL and benches of that commit
are those of this one. The trim spread comes from `make trim-spread` on the
circuits of commit be562f6, whose trim was decoded by kit cells, and was not
run again on the switch networks. 27 of its 30 samples have a step over
1.3 %, and the design notes say why the simulated spread of a leg is that of
one cell. A start-up of 0 means that full scale was within 1 % before the
ramp ended. The level error, the trim and the charge figures are read on
nominal devices. b misses its limit at every corner and stands in
`signoff/pending` after three attempts, which the design notes list. The
settling stretch of 2.0 ns is missed at ss_cold, and the noise figures,
which are estimates from .noise of the static circuit, miss their stretch
rows at every corner.

The model's figures come from the model and inband benches. Each simulates
the whole DAC with the extracted array at its corner (and, for inband, in its
mismatch sample): the levels of the schedule's codes at DC, then every
element pulsed for one cycle against the other seven at outn and at outp,
after one refresh of all eight, which gives q_rise, q_fall and b of each
element by least squares. The model bench compares the nine settled levels
of the model with those of the transistors with each thermometer code held,
and runs the model of the nominal elements for the in-band error that their
charges alone leave. The inband bench runs the model in Verilator for 65536
cycles of the second-order modulator through the shaper. In-band error is
the power of y - (a + g v) in the fs/64 band, Hann window, with the
fundamental and three bins on each side left out, against a full-scale sine.
The in-band row is met in all six runs, with -87.1 dBFS at worst, and the
-92 dBFS stretch in none. Because every element changes about every second
cycle, neither the mean of q_rise + q_fall nor b follows the signal to first
order. What remains comes from the spread of q_rise + q_fall over the
elements, 1.6 fC to 3.0 fC rms, which threshold mismatch in the latches and
drivers sets. The array is the first instance of the top level, so its
mismatch draws do not move with the bias blocks, but the draws follow the
order of the array's devices, and the merged netlist draws other samples
than Magic's. On Magic's netlist the same extraction gave -91.8 and
-90.2 dBFS at tt, -90.2 and -88.4 dBFS at ss_cold and -91.9 and -90.6 dBFS
at ff_hot. Four sets of draws have now been seen, and two samples a corner
do not bound the in-band error of every part.

The drawn array passes `signoff run signoff/array.toml` (SIGNOFF PASS): no
DRC error in KLayout's deck or Magic's rules, an LVS match, and the planted
layout fault caught by LVS, in the CI run of commit 207993d on 2026-12-21.
Its figures are below. The wiring capacitances were read on the layout before the
make-before-break drivers and were not read again.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full-scale settling of the array alone, biases from a bench replica (ns), extracted | 1.245 | 1.476 | 1.170 |

| Extracted figure | Value |
|---|---|
| area | 39,384 um2 |
| wiring capacitance on node X of each unit | 7.4 fF |
| wiring capacitance on outp and on outn | 95.0 fF each |
| wiring capacitance on q and on qb of each latch | 8.7 fF |
| distance of every unit's centroid from the matrix centre | 0.000 um |

![layout of the array](doc/array_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, and ground |
| vref | input | 0.4 V reference, a MOS gate |
| clk | input | 80 MHz clock; the outputs change on its falling edge |
| sel[7:0] | input | element selects; 1 steers an element to outp |
| trim[4:0] | input | static full-scale trim code, 10000 when untrimmed |
| outp, outn | output | current outputs that sink from nodes held near 0.9 V |

The shaper has clk, rst_n (asynchronous, active low), level[3:0], sel[7:0] and
overflow. A level above 8 is clamped to 8. overflow is held at 0, because
first-order shaping keeps every state at 0 or 1.

Each cycle the shaper selects the v elements with the largest state x_i, then
subtracts the selection and the new minimum, so every state is 0 or 1. Each
element also keeps a transition count y_i, which rises by one in a cycle where
the element changes, falls by one in a cycle where it does not, and saturates
at -15 and +15. Among equal states an element that was on ranks by +y_i and
one that was off by -y_i, then by the lower index. An element with surplus
transitions therefore stays as it was and one with a deficit changes, and the
logic bench counts 4.02 transitions a cycle on random levels. Reset clears x,
y and sel.

## Interface timing

The shaper samples level on the rising edge of clk and registers sel. The
latches are transparent while clk is low, so the output follows the level
sampled at a rising edge from the next falling edge on. The loop filter must
therefore count its excess loop delay from the rising clk edge that samples
level: half a clock (6.25 ns) plus the settling from the falling edge in the
results table. A quantizer that decides on the falling edge has the half
clock before the next rising edge for its decision and the shaper's setup
time. The flow constrains level to change no sooner than 6.25 ns and no later
than 8.75 ns after the rising edge, and rst_n must be released in step with
clk, since the flow does not time it.

| Quantity | Value |
|---|---|
| level sampled | rising clk edge |
| level setup time before the rising edge, ss_n40C_1v60 with a 5 % derate | 3.45 ns |
| level hold time after the rising edge | 0.02 ns |
| sel valid after the rising edge | 0.5 ns to 5.5 ns |
| latch hold after the rising edge | at least the 0.5 ns that the flow holds sel; not measured, and a hold of 0.3 ns fails at ss_cold, where the new code reaches the outputs before the falling edge |
| output moves | falling clk edge |
| trim full-scale law | I_unit = Iref x (246 + 4k) / 308, k = 0 to 31 |

## Trim

The trim is unary. A pfet copy of Iref feeds a diode of 103 nfet_01v8 cells,
and the five pins switch 31 legs of four cells beside a fixed part of 246.
Leg k conducts for a code of k or more, through its own series-parallel
network of nfet switches gated by the pins, so the trim has no logic. The
cells sum into a pfet diode whose cascoded copy feeds the unit input branch,
so

    I_unit = Iref x (246 + 4k) / 308,   k = 0 to 31

with a nominal step of 4/308 = 1.2987 % of the code-centre current and a
nominal span of +/-20.13 %. Every code adds one leg, so a step is one leg's
current and no step depends on the difference of two groups. The chain bends
the law by 0.2 % to 0.4 % of its span, which the law's margin takes up (see
the design notes).

Production trim measures Ip + In at level 4, 27 C and 1.8 V, bisects the five
bits from the MSB and takes the nearer of the result and its upper neighbour.
The trim bench measures all 32 codes in one dc sweep, runs the search on
those currents, and prints the largest and smallest step and the span at
codes 0 and 31 against the code-centre value, the mean of codes 15 and 16.
Every bench but the mismatch bench runs at the production code of its process
corner, listed in `benches/trim_codes.spice` and written by `make
trim-table`. The trim bench fails when the code it finds differs from that
list. Every corner bench prints the code that it ran at, and a corner
parameter `trim_code` overrides the code that the supply picks, which the
sweep uses at its crossings.

## Set-up and use

Two commands do all the set-up on a fresh machine and run the project.
`make typical` exits with 0 when every row at tt is met or listed in
`signoff/pending`, and with 1 when a bench did not run or a row missed that the
list does not hold, as the sign-off does.

| Command | What it does |
|---|---|
| `make typical` | builds the co-simulation libraries, the Python environment and the array layout, runs every bench of the whole DAC at the typical corner side by side, prints the table of its rows and then names each row that missed and whether `signoff/pending` lists it |
| `make test` | builds the Python environment and runs the tests of the measurement code |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off of the DAC (`signoff run signoff/elvane.toml`) |
| `make layout` | draws the array from `layout/array.tcl` into `build/layout/array.gds` |
| `make array-netlist` | extracts the drawn array with `signoff extract` and merges the fingers of each device into `build/layout/array_netlist.spice`, the netlist of the whole-DAC benches |
| `make layout-plot` | writes the picture of the layout, `doc/array_layout.png` |
| `make trim-table` | finds the production trim codes again after a change to the bias |
| `make sweep` | runs the shortest bench of each block at the crossings of the specification's ranges, full scale over temperature and mismatch at the extreme corners, and writes `sweep/results.md` |
| `make trim-spread` | runs the trim procedure on 30 mismatch samples and adds the spread to `sweep/results.md` |
| `make model` | compiles the real-number model's two benches in Icarus, and the in-band testbench in Verilator as well, into `build/model` |
| `make flow` | runs the stock OpenROAD flow (sky130hd) on the shaper and prints its slacks and routing violations |
| `make shaper-equivalence` | proves the shaper equal to a direct form of its rule from reset with SymbiYosys: k-induction, which covers every depth, and a bounded check of six cycles |
| `make inband-curve` | the model's in-band error against input level, with the transition tie-break and with index ties, on the element parameters of the last sign-off run at tt and ss_cold sample 1; writes `doc/plots/inband_curve.png` and its table |
| `make datasheet-plots` | writes the datasheet's plots in `doc/plots/` from the last sign-off run and the runs below |
| `make trim-curve`, `make datasheet-noise`, `make power-blocks` | the trim curve, the output noise estimate and the power by block for the datasheet |

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME`, SymbiYosys, Magic, Netgen, KLayout,
GNU make, Python 3 with venv, and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/elvane.toml` is the sign-off of this project,
and `signoff run signoff/array.toml` signs off the drawn array alone (DRC, LVS,
extraction and its settling). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.
The datasheet is `doc/datasheet.rst`.

### Time of CI

`.ci/run` installs what it needs, builds everything from source, runs the
tests and signs off both configurations. Clean runs on fresh clones with an
empty HOME, on this machine kind (Intel Xeon at 2.0 GHz), took:

| Commit | Cores | Wall time | CPU time, user + system |
|---|---|---|---|
| ee4a82f, the element toggles of 109 cycles, the in-band record in Icarus, every finger of Magic's extraction and the kit-cell decode (2026-12-20) | 8 | 48 min 13 s | 274 CPU-minutes |
| 207993d, the present sign-off (2026-12-21) | 6 (`taskset -c 2-7`) | 38 min 0 s | 169 CPU-minutes |
| 0275324, the same sign-off (2026-12-21) | 2 (`taskset -c 0,1`) | 1 h 26 min 1 s | 161 CPU-minutes |

The two runs of 2026-12-21 ran side by side on separate cores. The run on two
cores failed only at the array's planted fault, whose build then also built the
merged netlist and stopped at LVS; 207993d gives the netlist its own target,
and its array sign-off pinned to two cores passed (SIGNOFF PASS) in 2 min 39 s. The time of each
bench, summed over its runs from their run folders (wall time, with the other
benches beside it):

| Bench | Runs | ee4a82f (min) | 207993d (min) |
|---|---|---|---|
| inband | 6 | 90.5 | 54.2 |
| model | 3 | 43.1 | 22.2 |
| flow | 1 | 23.3 | 14.2 |
| charge | 3 | 20.0 | 12.8 |
| levels | 3 | 17.3 | 9.6 |
| power | 1 | 13.8 | 8.1 |
| mismatch | 30 | 13.4 | 7.2 |
| settle | 3 | 11.1 | 6.5 |
| startup | 6 | 6.8 | 3.7 |
| trim | 3 | 6.2 | 2.9 |
| noise | 3 | 4.9 | 2.7 |
| logic | 1 | 3.5 | 3.1 |
| pm | 3 | 1.7 | 1.0 |
| planted faults | 5, then 6 | 19.8 | 19.8 |

The sign-off is not yet within the 80 CPU-minutes that would leave room for
the return-to-split mode and the 17-level version on two cores. The design notes give what each change
saved and the next ones (Sign-off time on the pulsed extraction).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic script that draws the array, the script that merges the fingers of its extraction for the whole-DAC benches, and the script of its picture |
| rtl/, tb/ | the shaper, its testbenches, the test modulator, the d_cosim wrappers and the equivalence check |
| model/ | the real-number model of the DAC |
| flow/ | the configuration, constraints and script of the stock flow on the shaper |
| benches/ | ngspice decks, the trim procedure, the model's parameter extraction and the sweep |
| elvane/ | Python measurement code, the model runner and the in-band measurement, with their tests in tests/ |
| signoff/ | the configurations, the copied limits file and the pending list |
| sweep/ | the configuration of the crossings and the table of the last sweep |
| doc/ | datasheet with its plots and their generator, design review, design notes and the picture of the layout |
