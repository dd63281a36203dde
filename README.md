# Elvane

Elvane is the 9-level current-steering feedback DAC of an 80 MHz continuous-time
delta-sigma ADC, built on the SkyWater SKY130 PDK (sky130A). Eight cascoded
50 uA nfet units steer their current to one of two outputs held near 0.9 V, so
the differential output is (2v - 8) x 50 uA for a level v from 0 to 8, with
400 uA full scale and NRZ timing. A V-to-I reference sets 50 uA from a 0.4 V
reference across a res_high_po resistor, a wide-swing mirror with a five-bit
trim carries it to the units, and cross-coupled retiming latches switch every
element on the falling clock edge. The latch drivers swing the switch gates to
vhi, a supply that a replica of the unit column holds so that the on switch
stays saturated, and the output voltages then do not steer the current during
a transition. A first-order vector-quantizer mismatch shaper in SystemVerilog
chooses the elements.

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
the model, which is not built yet. Every block but the array is simulated as
its schematic with junction areas and the estimated wire loads of the top
level. The runs that made the figures are named under the table.

| Figure | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| full-scale settling to 1 % from the falling clk edge (ns) | at most 3.0 (stretch 2.0) | ext | 1.369 | 2.001 | 1.111 |
| full-scale settling, same bench (ns) | | sch | 0.924 | 1.190 | 0.799 |
| node X through the settle steps, lowest and highest (V) | | ext | 0.597, 0.670 | 0.573, 0.641 | 0.600, 0.710 |
| least saturation margin of the cascode, Vds - vdsat (V) | | ext | 0.055 | 0.072 | 0.010 |
| least saturation margin of the on switch, Vds - vdsat (V) | | ext | 0.109 | 0.156 | 0.041 |
| level coefficient b of the transition charge (fC/V) | within +/-10 | ext | 14.2 | 20.2 | 15.4 |
| level coefficient b, same bench (fC/V) | | sch | 7.1 | 6.7 | 10.4 |
| q_rise + q_fall common to the elements (fC) | reported | ext | -0.007 | -0.000 | -0.003 |
| q_rise + q_fall, same bench (fC) | | sch | 0.076 | 0.111 | 0.052 |
| switch-drive supply vhi at DC (V) | | ext | 1.367 | 1.424 | 1.268 |
| switch-drive loop phase margin (deg) | at least 55 | ext | 70.7 | 90.8 | 66.9 |
| switch-drive loop unity-gain frequency (MHz) | | ext | 3.36 | 2.86 | 3.29 |
| switch-drive start-up after a 1 us and a 100 us ramp (us) | at most 10 | ext | 1.04, 0 | 0.96, 0 | 1.00, 0 |
| full-scale error after trim, 27 C, 1.8 V (%) | within +/-2 | ext | -0.27 | +0.35 | +0.18 |
| production trim code | | ext | 15 | 26 | 4 |
| full-scale error at code 10000, 27 C, 1.8 V (%) | reported | ext | +1.04 | -11.01 | +18.36 |
| full scale at the corner's own supply and temperature, 27 C code (uA) | | ext | 398.9 | 409.0 | 400.0 |
| largest nominal trim step (% of nominal) | at most 1.3 | | 1.299 | 1.299 | 1.299 |
| largest measured trim step, nominal devices (% of nominal) | at most 1.3 | ext | 1.306 | | |
| largest measured trim step, 30 mismatch samples, least to greatest (%) | at most 1.3 | ext | 1.313 to 1.662 | | |
| unit-current mismatch sigma, 30 samples, Vth mismatch only (%) | at most 0.5 | ext | 0.277 | 0.354 | 0.203 |
| reference loop phase margin (deg) | at least 55 | ext | 91.7 | 93.7 | 89.9 |
| reference loop unity-gain frequency (MHz) | | ext | 1.83 | 1.86 | 1.74 |
| reference current Iref (uA) | | ext | 49.97 | 45.35 | 55.04 |
| power at 80 MHz, -6 dBFS modulator input (mW) | at most 2.5 | ext | 0.957 | | |
| nine levels and ramp, worst settled level error (% FS) | at most 0.1 | ext | 0.0190 | 0.0147 | 0.0237 |
| start-up after a 1 us and a 100 us supply ramp (us) | at most 10 | ext | 1.10, 0 | 1.07, 0 | 1.03, 0 |
| selection logic, failed cycles of 65536, and unknown bits after reset | 0 | | 0, 0 | | |
| in-band error on the model (dBFS) | at most -85 | model | not built | | |
| model against transistors (% FS) | at most 0.25 | model | not built | | |
| flow slack and routing of the shaper | no negative slack, no violation | | not built | | |

The ext figures come from `signoff run signoff/elvane.toml` at commit 995ccf8
on 2026-12-20 (signoff 1.6c, SIGNOFF OPEN), which simulates the array from its
extracted layout and every other block from its schematic. The sch figures
come from `signoff sim signoff/elvane.toml settle` and `charge` with
`--schematic` on the same circuit on the same day, where the settle deck's
probes took the schematic's dotted names. The full scale at each corner's own
conditions comes from the sweep's `fullscale` bench at the production code.
The mismatch figures at ss_cold and ff_hot come from `make sweep` (see
`sweep/results.md`). A start-up of 0 means that full scale was within 1 %
before the ramp ended. The mismatch figure holds the threshold mismatch of the
PDK alone, because the PDK models no current-factor mismatch. The level error
and the charge figures are read on nominal devices. b misses its limit at
every corner and stands in `signoff/pending`, and the design notes list the
attempts. The extracted array is slower than its schematic because of the
wiring inside the latches, so ss_cold misses the 2.0 ns stretch.

The drawn array passes `signoff run signoff/array.toml` (SIGNOFF PASS on
2026-12-20 at commit 995ccf8): no DRC error in KLayout's deck or Magic's rules,
an LVS match, and the planted layout fault caught by LVS. Its figures are below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full-scale settling of the array alone, biases from a bench replica (ns), extracted | 1.063 | 1.523 | 0.863 |

| Extracted figure | Value |
|---|---|
| area | 24,571 um2 (309.2 x 79.3 um) |
| wiring capacitance on node X of each unit | 7.4 fF |
| wiring capacitance on outp and on outn | 82.7 fF each |
| distance of every unit's centroid from the matrix centre | 0.000 um |

![layout of the array](doc/array_layout.png)

The measured largest step of the trim law is 1.306 % on nominal devices at tt
(the MSB step, between codes 15 and 16), over the 1.3 % of the specification,
and 1.31 % to 1.66 % in every one of 30 mismatch samples. It is listed in
`signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, and ground |
| vref | input | 0.4 V reference, a MOS gate |
| clk | input | 80 MHz clock; the outputs change on its falling edge |
| sel[7:0] | input | element selects; 1 steers an element to outp |
| trim[4:0] | input | static full-scale trim code, 10000 when untrimmed |
| outp, outn | output | current outputs that sink from nodes held near 0.9 V |

The shaper has clk, rst_n (asynchronous, active low), level[3:0] and sel[7:0].
A level above 8 is clamped to 8.

## Interface timing

The shaper samples level on the rising edge of clk and registers sel. The
latches are transparent while clk is low, so the output follows the level
sampled at a rising edge from the next falling edge on. The loop filter must
therefore count its excess loop delay from the rising clk edge that samples
level: half a clock (6.25 ns) plus the settling from the falling edge in the
results table. A quantizer that decides on the falling edge has the half clock
before the next rising edge for its decision and the shaper's setup time. That
setup time, and the input delay that the flow constrains on level, come with
the flow, which is not built yet.

| Quantity | Value |
|---|---|
| level sampled | rising clk edge |
| sel valid after the rising edge | 0.5 ns to 5.5 ns |
| latch hold after the rising edge | 0.3 ns |
| output moves | falling clk edge |
| trim full-scale law | I_unit = Iref x (123 + 2k) / 154, k = 0 to 31 |

## Trim

Production trim measures Ip + In at level 4, 27 C and 1.8 V, bisects the five
bits from the MSB and takes the nearer of the result and its upper neighbour.
The nominal step is 2/154 = 1.299 % of full scale. The measured MSB step is
1.306 % on nominal devices, a little over the ratio of the finger counts,
and leg mismatch widens it further, so the 1.3 % step is not met in measured
parts. Every bench but the mismatch
bench runs at the production code of its process corner, listed in
`benches/trim_codes.spice` and written by `make trim-table`. The trim bench
fails when the code it finds differs from that list. Every corner bench prints
the code that it ran at, and a corner parameter `trim_code` overrides the code
that the supply picks, which the sweep uses at its crossings.

## Set-up and use

Two commands do all the set-up on a fresh machine and run the project:

| Command | What it does |
|---|---|
| `make typical` | builds the co-simulation libraries, the Python environment and the array layout, runs every bench of the whole DAC at the typical corner side by side, and prints the table of its rows |
| `make test` | builds the Python environment and runs the tests of the measurement code |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off of the DAC (`signoff run signoff/elvane.toml`) |
| `make layout` | draws the array from `layout/array.tcl` into `build/layout/array.gds` |
| `make layout-plot` | writes the picture of the layout, `doc/array_layout.png` |
| `make trim-table` | finds the production trim codes again after a change to the bias |
| `make sweep` | runs the shortest bench of each block at the crossings of the specification's ranges, full scale over temperature and mismatch at the extreme corners, and writes `sweep/results.md` |
| `make trim-spread` | runs the trim procedure on 30 mismatch samples and adds the spread to `sweep/results.md` |

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Magic,
Netgen, KLayout, GNU make, Python 3 with venv, and the sky130A PDK under
`$PDK_ROOT`. `signoff run signoff/elvane.toml` is the sign-off of this project,
and `signoff run signoff/array.toml` signs off the drawn array alone (DRC, LVS,
extraction and its settling). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, and
that list also holds every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic script that draws the array, and the script of its picture |
| rtl/, tb/ | the shaper, its testbench, the test modulator and the d_cosim wrappers |
| benches/ | ngspice decks, the trim procedure and the sweep |
| elvane/ | Python measurement code, with its tests in tests/ |
| signoff/ | the configurations, the copied limits file and the pending list |
| sweep/ | the configuration of the crossings and the table of the last sweep |
| doc/ | design review, design notes and the picture of the layout |
