elvane power by block with the test modulator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/reference.spice
.include ../circuits/mirror.spice
.include ../circuits/drive.spice
.include ../circuits/array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vcm=0.9 vref=0.4
.param period=12.5n edge=100p cycles=128
* cycles leads the expression, because signoff only sees a parameter used there
.param stop={(cycles + 1)*period + 25n}
.csparam stop={stop}

* The top level of circuits/elvane.spice, with a supply of its own for each
* block so that each block's current can be read. vhi comes from the drive
* block, so the latch drivers' pull-up current is counted there.

* supplies, one a block, and the bench's own for the trim pins
vdd vdd 0 {vdd}
vddref vdd_reference 0 {vdd}
vddmir vdd_mirror 0 {vdd}
vdddrv vdd_drive 0 {vdd}
vddarr vdd_array 0 {vdd}
vddsel vdd_sel 0 {vdd}
vddck vdd_clock 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* clock, reset for two cycles
vclk clks 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clks clk 100
vrst rst_n 0 pwl(0 0 24.95n 0 25.05n {vdd})

* second-order modulator and shaper in verilator, as in the power bench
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

* bias
xref vdd_reference 0 vref vbp ng ng reference
xmir vdd_mirror 0 vbp vbn vbc trim0 trim1 trim2 trim3 trim4 mirror
xdrv vdd_drive 0 vbp vbn vbc vhi vhi drive

* kit buffers on the digital inputs
xbs0 sel0 0 0 vdd_sel vdd_sel d0 sky130_fd_sc_hd__buf_2
xbs1 sel1 0 0 vdd_sel vdd_sel d1 sky130_fd_sc_hd__buf_2
xbs2 sel2 0 0 vdd_sel vdd_sel d2 sky130_fd_sc_hd__buf_2
xbs3 sel3 0 0 vdd_sel vdd_sel d3 sky130_fd_sc_hd__buf_2
xbs4 sel4 0 0 vdd_sel vdd_sel d4 sky130_fd_sc_hd__buf_2
xbs5 sel5 0 0 vdd_sel vdd_sel d5 sky130_fd_sc_hd__buf_2
xbs6 sel6 0 0 vdd_sel vdd_sel d6 sky130_fd_sc_hd__buf_2
xbs7 sel7 0 0 vdd_sel vdd_sel d7 sky130_fd_sc_hd__buf_2
xbck clk 0 0 vdd_clock vdd_clock ck sky130_fd_sc_hd__clkbuf_4

xarr vdd_array 0 vhi vbn vbc ck d0 d1 d2 d3 d4 d5 d6 d7 outp outn array

* estimated wire loads
cws0 d0 0 10f
cws1 d1 0 10f
cws2 d2 0 10f
cws3 d3 0 10f
cws4 d4 0 10f
cws5 d5 0 10f
cws6 d6 0 10f
cws7 d7 0 10f
cwck ck 0 25f
cwbp vbp 0 40f
cwbn vbn 0 40f
cwbc vbc 0 40f

* loads, 100 ohm to vcm and 1 pf
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100
clp outp 0 1p
cln outn 0 1p

* The record is the power bench's 128 whole cycles after reset unless cycles is
* given. Without its own ceiling the time step would be held to the 10 ps print
* step, at four times the run time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&stop 25n 100p
let ip = -i(vcmp)
let in = -i(vcmn)
let i_reference = -i(vddref)
let i_mirror = -i(vddmir)
let i_drive = -i(vdddrv)
let i_array = -i(vddarr)
let i_sel = -i(vddsel)
let i_clock = -i(vddck)
wrdata power_blocks.dat v(clk) v(vdd) ip in i_reference i_mirror i_drive i_array i_sel i_clock
.endc
.end
