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

Each figure is from the schematic with junction areas and estimated wire loads.
No layout is drawn yet, so there is no extracted figure, and the real-number
model is not built, so there is no model figure. The run that made the
figures is named under the table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| full-scale settling to 1 % from the falling clk edge (ns) | at most 3.0 (stretch 2.0) | 1.011 | 1.345 | 0.897 |
| lowest node X during the settle steps (V) | at least 0.70 at ss_cold, by design | 0.826 | 0.729 | 0.836 |
| full-scale error after trim, 27 C, 1.8 V (%) | within +/-2 | -0.24 | +0.39 | +0.20 |
| production trim code | | 15 | 26 | 4 |
| full-scale error at code 10000, 27 C, 1.8 V (%) | reported | +1.07 | -10.98 | +18.39 |
| largest nominal trim step (% of nominal) | at most 1.3 | 1.299 | 1.299 | 1.299 |
| unit-current mismatch sigma, 30 samples, Vth mismatch only (%) | at most 0.5 | 0.287 | | |
| reference loop phase margin (deg) | at least 55 | 91.7 | 93.7 | 89.9 |
| reference loop unity-gain frequency (MHz) | | 1.83 | 1.86 | 1.74 |
| reference current Iref (uA) | | 49.97 | 45.35 | 55.04 |
| power at 80 MHz, -6 dBFS modulator input (mW) | at most 2.5 | 0.721 | | |
| nine levels and ramp, worst settled level error (% FS) | at most 0.1 | 0.0020 | 0.0004 | 0.0050 |
| start-up after a 1 us supply ramp (us) | at most 10 | 1.10 | 1.00 | 1.04 |
| start-up after a 100 us supply ramp (us) | at most 10 | 0 | 0 | 0 |
| selection logic, failed cycles of 65536, and unknown bits after reset | 0 | 0, 0 | | |
| in-band error on the model (dBFS) | at most -85 | not built | | |
| model against transistors (% FS) | at most 0.25 | not built | | |
| flow slack and routing of the shaper | no negative slack, no violation | not built | | |

The figures come from the `signoff run signoff/elvane.toml` of `.ci/run` on
2026-12-19 (signoff 1.6c, SIGNOFF OPEN), on the schematic of every block. A
start-up of 0 means that full scale was within 1 % before the ramp ended. The
mismatch figure holds the threshold mismatch of the PDK alone, because the
PDK models no current-factor mismatch. The level error is read on nominal
devices, so it holds no mismatch.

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
The nominal step is 2/154 = 1.299 % of full scale. It is met by design only,
because leg mismatch widens the MSB step in some parts. Every bench but the
mismatch bench runs at the production code of its process corner, listed in
`benches/trim_codes.spice` and written by `make trim-table`. The trim bench
fails when the code it finds differs from that list.

## Set-up and use

Two commands do all the set-up on a fresh machine and run the project:

| Command | What it does |
|---|---|
| `make typical` | builds the co-simulation libraries and the Python environment, runs every bench of the whole DAC at the typical corner, and prints the table of its rows |
| `make test` | builds the Python environment and runs the tests of the measurement code |

`make signoff` runs the whole sign-off, and `make trim-table` writes the
production trim codes again after a change to the bias.

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, GNU make,
Python 3 with venv, and the sky130A PDK under `$PDK_ROOT`. `signoff run
signoff/elvane.toml` is the sign-off of this project. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list in `signoff/pending`, and that list also holds every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/, tb/ | the shaper, its testbench, the test modulator and the d_cosim wrappers |
| benches/ | ngspice decks and the trim procedure |
| elvane/ | Python measurement code, with its tests in tests/ |
| signoff/ | the configuration, the copied limits file and the pending list |
| doc/ | design review and design notes |
