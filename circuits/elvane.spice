* elvane feedback dac, top level

.include reference.spice
.include mirror.spice
.include drive.spice
.include array.spice

.subckt elvane vdd vss vref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 outp outn

* array first, so that its mismatch draws do not move with the bias blocks
xarr vdd vss vhi vbn vbc ck d0 d1 d2 d3 d4 d5 d6 d7 outp outn array

* bias
xref vdd vss vref vbp ng ng reference
xmir vdd vss vbp vbn vbc trim0 trim1 trim2 trim3 trim4 mirror
xdrv vdd vss vbp vbn vbc vhi vhi drive

* kit buffers on the digital inputs
xbs0 sel0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbs1 sel1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbs2 sel2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbs3 sel3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbs4 sel4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbs5 sel5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbs6 sel6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xbs7 sel7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xbck clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* estimated wire loads
cws0 d0 vss 10f
cws1 d1 vss 10f
cws2 d2 vss 10f
cws3 d3 vss 10f
cws4 d4 vss 10f
cws5 d5 vss 10f
cws6 d6 vss 10f
cws7 d7 vss 10f
cwck ck vss 25f
cwbp vbp vss 40f
cwbn vbn vss 40f
cwbc vbc vss 40f

.ends elvane
