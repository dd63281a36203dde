elvane unit-current mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../circuits/reference.spice
.include ../circuits/mirror.spice
.include ../circuits/drive.spice
.include ../circuits/array.spice
.param vdd=1.8 vcm=0.9 vref=0.4

* newton must settle the currents far below the 0.3 % being measured
.option reltol=1e-6

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* array first, as in the top level, so that its draws do not move with the bias blocks
xarr vdd 0 vhi vbn vbc clk d0 d1 d2 d3 d4 d5 d6 d7 outp outn array
xref vdd 0 vref vbp ng ng reference
xmir vdd 0 vbp vbn vbc trim0 trim1 trim2 trim3 trim4 mirror
xdrv vdd 0 vbp vbn vbc vhi vhi drive
* untrimmed, code 10000, as the row asks
vtrimh trimh 0 {vdd}
rtrim4 trimh trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* one element at a time to outp, the other seven to outn, clock low
vselh selh 0 {vdd}
rclk 0 clk 100
rup0 selh d0 1g
rdn0 0 d0 100
rup1 selh d1 1g
rdn1 0 d1 100
rup2 selh d2 1g
rdn2 0 d2 100
rup3 selh d3 1g
rdn3 0 d3 100
rup4 selh d4 1g
rdn4 0 d4 100
rup5 selh d5 1g
rdn5 0 d5 100
rup6 selh d6 1g
rdn6 0 d6 100
rup7 selh d7 1g
rdn7 0 d7 100

vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100

.control
foreach index 0 1 2 3 4 5 6 7
  foreach other 0 1 2 3 4 5 6 7
    alter rup{$other} = 1g
    alter rdn{$other} = 100
  end
  alter rup{$index} = 100
  alter rdn{$index} = 1g
  op
  let unit{$index} = -i(vcmp)
  print unit{$index}
end
.endc
.end
