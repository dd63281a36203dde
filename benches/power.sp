elvane power with the test modulator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/elvane.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4
.param period=12.5n edge=100p

* supplies and reference
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* clock, reset for two cycles
vclk clks 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clks clk 100
vrst rst_n 0 pwl(0 0 24.95n 0 25.05n {vdd})

* second-order modulator and shaper in verilator; sel settles 1.0 ns after the rising clk edge
abridge_in [clks rst_n] [d_clk d_rst_n] cosim_in
.model cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
amodulator [d_clk d_rst_n] [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] modulator_lib
.model modulator_lib d_cosim(simulation="$ROOT/build/cosim/modulator_cosim.so" delay=850p)
abridge_out [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] [s7 s6 s5 s4 s3 s2 s1 s0] cosim_out
.model cosim_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rsel0 s0 sel0 100
rsel1 s1 sel1 100
rsel2 s2 sel2 100
rsel3 s3 sel3 100
rsel4 s4 sel4 100
rsel5 s5 sel5 100
rsel6 s6 sel6 100
rsel7 s7 sel7 100

* trim at the production code of this corner
.include trim_pins.spice

xdut vdd 0 vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn elvane

* loads, 100 ohm to vcm and 1 pf
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100
clp outp 0 1p
cln outn 0 1p

.control
set wr_singlescale
set wr_vecnames
* without its own ceiling the step would be held to the 10 ps print step; 1 ns read the power
* of a 100 ps ceiling to 0.03 %
tran 10p 1637.5n 25n 1n
let ip = -i(vcmp)
let in = -i(vcmn)
let ivdd = -i(vdd)
wrdata power.dat v(clk) ivdd v(vdd) ip in
.endc
.end
