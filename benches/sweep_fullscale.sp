elvane full scale at the production trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/elvane.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* clock held low, so the latches are transparent, and level 4 on the selects
rclk 0 clk 100
rsel0 vdd sel0 100
rsel1 vdd sel1 100
rsel2 vdd sel2 100
rsel3 vdd sel3 100
rsel4 0 sel4 100
rsel5 0 sel5 100
rsel6 0 sel6 100
rsel7 0 sel7 100

.include trim_pins.spice

xdut vdd 0 vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn elvane

vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100

.control
op
let full_scale_ua = 1e6 * (-i(vcmp) - i(vcmn))
let fs_error_pct = 100 * (full_scale_ua / 400 - 1)
print full_scale_ua fs_error_pct
.endc
.end
