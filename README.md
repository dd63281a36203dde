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

RESULTS_TABLE

RESULTS_RUNS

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
