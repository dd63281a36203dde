elvane levels through the selection logic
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

* levels 0 to 8 for four cycles each, then 0 to 8 to 0 one a cycle, set on falling edges
vl0 level0 0 pwl(0 0 75.0n 0 75.1n {vdd} 125.0n {vdd} 125.1n 0 175.0n 0 175.1n {vdd} 225.0n {vdd} 225.1n 0 275.0n 0 275.1n {vdd} 325.0n {vdd} 325.1n 0 375.0n 0 375.1n {vdd} 425.0n {vdd} 425.1n 0 487.5n 0 487.6n {vdd} 500.0n {vdd} 500.1n 0 512.5n 0 512.6n {vdd} 525.0n {vdd} 525.1n 0 537.5n 0 537.6n {vdd} 550.0n {vdd} 550.1n 0 562.5n 0 562.6n {vdd} 575.0n {vdd} 575.1n 0 587.5n 0 587.6n {vdd} 600.0n {vdd} 600.1n 0 612.5n 0 612.6n {vdd} 625.0n {vdd} 625.1n 0 637.5n 0 637.6n {vdd} 650.0n {vdd} 650.1n 0 662.5n 0 662.6n {vdd} 675.0n {vdd} 675.1n 0)
vl1 level1 0 pwl(0 0 125.0n 0 125.1n {vdd} 225.0n {vdd} 225.1n 0 325.0n 0 325.1n {vdd} 425.0n {vdd} 425.1n 0 500.0n 0 500.1n {vdd} 525.0n {vdd} 525.1n 0 550.0n 0 550.1n {vdd} 575.0n {vdd} 575.1n 0 587.5n 0 587.6n {vdd} 612.5n {vdd} 612.6n 0 637.5n 0 637.6n {vdd} 662.5n {vdd} 662.6n 0)
vl2 level2 0 pwl(0 0 225.0n 0 225.1n {vdd} 425.0n {vdd} 425.1n 0 525.0n 0 525.1n {vdd} 575.0n {vdd} 575.1n 0 587.5n 0 587.6n {vdd} 637.5n {vdd} 637.6n 0)
vl3 level3 0 pwl(0 0 425.0n 0 425.1n {vdd} 475.0n {vdd} 475.1n 0 575.0n 0 575.1n {vdd} 587.5n {vdd} 587.6n 0)

* shaper in verilator; sel settles 1.0 ns after the rising clk edge
abridge_in [clks rst_n level3 level2 level1 level0] [d_clk d_rst_n d_level3 d_level2 d_level1 d_level0] cosim_in
.model cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ashaper [d_clk d_rst_n d_level3 d_level2 d_level1 d_level0] [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] shaper_lib
.model shaper_lib d_cosim(simulation="$ROOT/build/cosim/shaper_cosim.so" delay=850p)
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
* without its own ceiling the step would be held to the 10 ps print step; the reads fall in
* settled stretches, where 1 ns gave the inl of a 100 ps ceiling to 1e-4 % fs
tran 10p 706.25n 25n 1n
let ip = -i(vcmp)
let in = -i(vcmn)
let l0 = v(level0)
let l1 = v(level1)
let l2 = v(level2)
let l3 = v(level3)
wrdata levels.dat v(clk) ip in l0 l1 l2 l3
.endc
.end
