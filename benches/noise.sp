elvane output noise at levels 4 and 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/elvane.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4

* The noise is that of the static circuit with clk held low and the latches
* transparent. ngspice has no periodic noise analysis and its devices are silent
* in a transient, so these are estimates, not the noise of the clocked DAC.

* supplies and reference
* rref and the loads are noiseless, because they stand for the reference source
* and the loop filter's virtual grounds, whose noise is not the DAC's
vdd vdd 0 {vdd}
vrefs vrefs 0 dc {vref} ac 1
rref vrefs vref 1k noisy=0

* clock held low, so the latches are transparent and static
rclk 0 clk 100

* level 4 (0x0f); the upper four selects are moved to vdd by alter for level 8
vselh selh 0 {vdd}
rsel0 selh sel0 100
rsel1 selh sel1 100
rsel2 selh sel2 100
rsel3 selh sel3 100
rselh4 selh sel4 1g
rsell4 0 sel4 100
rselh5 selh sel5 1g
rsell5 0 sel5 100
rselh6 selh sel6 1g
rsell6 0 sel6 100
rselh7 selh sel7 1g
rsell7 0 sel7 100

* trim at the production code of this corner
.include trim_pins.spice

xdut vdd 0 vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn elvane

* output currents into the dut, read as volts across 1 ohm transresistances
vsensep loadp outp 0
vsensen loadn outn 0
hsensep nip 0 vsensep 1
hsensen nin 0 vsensen 1

* loads, 100 ohm to vcm and 1 pf
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp loadp 100 noisy=0
rln cmn loadn 100 noisy=0
clp loadp 0 1p
cln loadn 0 1p

* The sparse solver is the default here. ngspice refuses .noise with KLU, so KLU
* must not be selected in this deck or in the [spice] options.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* level 4
op
let ip4 = i(vsensep)
let in4 = i(vsensen)
print ip4 in4 > op4.txt
noise v(nip,nin) vrefs dec 20 1 1g
setplot noise1
wrdata noise4.dat onoise_spectrum

* level 8
foreach bit 4 5 6 7
  alter rselh{$bit} = 100
  alter rsell{$bit} = 1g
end
op
let ip8 = i(vsensep)
let in8 = i(vsensen)
print ip8 in8 > op8.txt
noise v(nip,nin) vrefs dec 20 1 1g
setplot noise3
wrdata noise8.dat onoise_spectrum

* level 8 contributions in the band
* ngspice integrates each noise generator over the analysis range, and only a
* fine grid puts its last point at the band edge (1.2497 MHz at 1000 a decade)
noise v(nip,nin) vrefs dec 1000 10 1.25meg 1
setplot noise6
print all > contributions8.txt

* level 8 with a noiseless reference resistor
alter @r.xdut.xref.xr0.rbody[noisy] = 0
alter @r.xdut.xref.xr0.rhead[noisy] = 0
noise v(nip,nin) vrefs dec 20 1 1g
setplot noise7
wrdata noise8_quiet_r0.dat onoise_spectrum
.endc
.end
