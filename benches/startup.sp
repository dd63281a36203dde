elvane start-up after a supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/elvane.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4 ramp_us=1

* supply ramp from zero; the clock stays low, so the latches are transparent
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vrefs vrefs 0 {vref}
rref vrefs vref 1k
rclk 0 clk 100

* level 4 (0x0f) from the ramping supply
rsel0 vdd sel0 100
rsel1 vdd sel1 100
rsel2 vdd sel2 100
rsel3 vdd sel3 100
rsel4 0 sel4 100
rsel5 0 sel5 100
rsel6 0 sel6 100
rsel7 0 sel7 100

* trim at the production code of this corner, from the ramping supply
.include trim_pins.spice

xdut vdd 0 vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn elvane

vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100
clp outp 0 1p
cln outn 0 1p

* the step ceiling grows with the ramp, so a slow ramp is not held to 10 ns steps; 50 ns at
* the 100 us ramp still places a start-up to a half percent of the 10 us limit
.tran 10n {ramp_us*1u + 20u} 0 {max(10n, ramp_us*0.5n)} uic

.control
set wr_singlescale
set wr_vecnames
run
let isum = -i(vcmp) - i(vcmn)
let vhi = v(xdut.vhi)
wrdata startup.dat isum vhi
.endc
.end
