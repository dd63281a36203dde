elvane transition charge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/elvane.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4
.param period=12.5n edge=100p
* klu runs a fifth faster than sparse on the same matrices
.option reltol=1e-5 klu

* supplies and reference
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* clock from 100 ps edges through 100 ohm, falling 50 % points on multiples of the period
vclk clks 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clks clk 100

* selects change 1 ns after a rising edge, in swaps that keep the level, so that
* every element rises and falls once at each of levels 4, 2 and 6:
* 0x0F 0xF0 0x0F, then 0x03 0x0C 0x30 0xC0 0x03, then 0xFC 0xF3 0xCF 0x3F 0xFC
* each code is held four cycles, and the first code of a level eight
vsel0 sels0 0 pwl(0 {vdd} 94.75n {vdd} 94.85n 0 144.75n 0 144.85n {vdd} 294.75n {vdd} 294.85n 0 444.75n 0 444.85n {vdd} 494.75n {vdd} 494.85n 0 594.75n 0 594.85n {vdd} 744.75n {vdd} 744.85n 0)
vsel1 sels1 0 pwl(0 {vdd} 94.75n {vdd} 94.85n 0 144.75n 0 144.85n {vdd} 294.75n {vdd} 294.85n 0 444.75n 0 444.85n {vdd} 494.75n {vdd} 494.85n 0 594.75n 0 594.85n {vdd} 744.75n {vdd} 744.85n 0)
vsel2 sels2 0 pwl(0 {vdd} 94.75n {vdd} 94.85n 0 144.75n 0 144.85n {vdd} 194.75n {vdd} 194.85n 0 294.75n 0 294.85n {vdd} 344.75n {vdd} 344.85n 0 494.75n 0 494.85n {vdd} 594.75n {vdd} 594.85n 0 644.75n 0 644.85n {vdd})
vsel3 sels3 0 pwl(0 {vdd} 94.75n {vdd} 94.85n 0 144.75n 0 144.85n {vdd} 194.75n {vdd} 194.85n 0 294.75n 0 294.85n {vdd} 344.75n {vdd} 344.85n 0 494.75n 0 494.85n {vdd} 594.75n {vdd} 594.85n 0 644.75n 0 644.85n {vdd})
vsel4 sels4 0 pwl(0 0 94.75n 0 94.85n {vdd} 144.75n {vdd} 144.85n 0 344.75n 0 344.85n {vdd} 394.75n {vdd} 394.85n 0 494.75n 0 494.85n {vdd} 644.75n {vdd} 644.85n 0 694.75n 0 694.85n {vdd})
vsel5 sels5 0 pwl(0 0 94.75n 0 94.85n {vdd} 144.75n {vdd} 144.85n 0 344.75n 0 344.85n {vdd} 394.75n {vdd} 394.85n 0 494.75n 0 494.85n {vdd} 644.75n {vdd} 644.85n 0 694.75n 0 694.85n {vdd})
vsel6 sels6 0 pwl(0 0 94.75n 0 94.85n {vdd} 144.75n {vdd} 144.85n 0 394.75n 0 394.85n {vdd} 444.75n {vdd} 444.85n 0 494.75n 0 494.85n {vdd} 694.75n {vdd} 694.85n 0 744.75n 0 744.85n {vdd})
vsel7 sels7 0 pwl(0 0 94.75n 0 94.85n {vdd} 144.75n {vdd} 144.85n 0 394.75n 0 394.85n {vdd} 444.75n {vdd} 444.85n 0 494.75n 0 494.85n {vdd} 694.75n {vdd} 694.85n 0 744.75n 0 744.85n {vdd})
rsel0 sels0 sel0 100
rsel1 sels1 sel1 100
rsel2 sels2 sel2 100
rsel3 sels3 sel3 100
rsel4 sels4 sel4 100
rsel5 sels5 sel5 100
rsel6 sels6 sel6 100
rsel7 sels7 sel7 100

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
save clk outp outn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcmp#branch vcmn#branch
* with klu, b at tt came within 0.3 % of its value with sparse and a 50 ps ceiling; a 1 ns
* ceiling moved it by 2 %
tran 50p 790n 0 250p
let ip = -i(vcmp)
let in = -i(vcmn)
wrdata charge.dat v(clk) ip in v(outp) v(outn) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
.endc
.end
