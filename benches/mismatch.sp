elvane unit-current mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../circuits/reference.spice
.include ../circuits/mirror.spice
.include ../circuits/array.spice
.param vdd=1.8 vcm=0.9 vref=0.4

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

xref vdd 0 vref vbp ng ng reference
xmir vdd 0 vbp vbn vbc trim0 trim1 trim2 trim3 trim4 mirror
vtrimh trimh 0 {vdd}
rtrim4 trimh trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* element 0 alone to outp, the other seven to outn, clock low
vselh selh 0 {vdd}
rclk 0 clk 100
rd0 selh d0 100
rd1 0 d1 100
rd2 0 d2 100
rd3 0 d3 100
rd4 0 d4 100
rd5 0 d5 100
rd6 0 d6 100
rd7 0 d7 100
xarr vdd 0 vbn vbc clk d0 d1 d2 d3 d4 d5 d6 d7 outp outn array

vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100

.control
op
let unit = -i(vcmp)
let others = -i(vcmn)/7
print unit others
if others > 37.5u
  if others < 62.5u
    let unit_error_pct = 100*sqrt(7/8)*(unit-others)/others
    print unit_error_pct
  end
end
.endc
.end
