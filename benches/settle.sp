elvane full-scale settling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/elvane.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4
.param period=12.5n edge=100p

* supplies and reference
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* clock and selects from 100 ps edges through 100 ohm
vclk clks 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clks clk 100
vsel sels 0 pwl(0 0 32.25n 0 {32.25n+edge} {vdd} 57.25n {vdd} {57.25n+edge} 0)
rsel0 sels sel0 100
rsel1 sels sel1 100
rsel2 sels sel2 100
rsel3 sels sel3 100
rsel4 sels sel4 100
rsel5 sels sel5 100
rsel6 sels sel6 100
rsel7 sels sel7 100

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
tran 10p 75n 20n
let ip = -i(vcmp)
let in = -i(vcmn)
let x0 = v(xdut.xarr.xu0.x)
let x1 = v(xdut.xarr.xu1.x)
let x2 = v(xdut.xarr.xu2.x)
let x3 = v(xdut.xarr.xu3.x)
let x4 = v(xdut.xarr.xu4.x)
let x5 = v(xdut.xarr.xu5.x)
let x6 = v(xdut.xarr.xu6.x)
let x7 = v(xdut.xarr.xu7.x)
wrdata settle.dat v(clk) ip in x0 x1 x2 x3 x4 x5 x6 x7
.endc
.end
