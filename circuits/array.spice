* elvane unit array, latches, clock spine and dummies

.include unit.spice
.include latch.spice

.subckt array vdd vss vhi vbn vbc clk d0 d1 d2 d3 d4 d5 d6 d7 outp outn

* latches and units, element i steers to outp when d<i> is high
xl0 vdd vss vhi clk d0 gp0 gn0 latch
xu0 vss vbn vbc gp0 gn0 outp outn unit
xl1 vdd vss vhi clk d1 gp1 gn1 latch
xu1 vss vbn vbc gp1 gn1 outp outn unit
xl2 vdd vss vhi clk d2 gp2 gn2 latch
xu2 vss vbn vbc gp2 gn2 outp outn unit
xl3 vdd vss vhi clk d3 gp3 gn3 latch
xu3 vss vbn vbc gp3 gn3 outp outn unit
xl4 vdd vss vhi clk d4 gp4 gn4 latch
xu4 vss vbn vbc gp4 gn4 outp outn unit
xl5 vdd vss vhi clk d5 gp5 gn5 latch
xu5 vss vbn vbc gp5 gn5 outp outn unit
xl6 vdd vss vhi clk d6 gp6 gn6 latch
xu6 vss vbn vbc gp6 gn6 outp outn unit
xl7 vdd vss vhi clk d7 gp7 gn7 latch
xu7 vss vbn vbc gp7 gn7 outp outn unit

* dummy ring around the source matrix
xdum0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum8 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum11 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum12 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum13 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum14 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum15 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum16 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum17 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum18 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum19 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum20 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum21 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum22 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum23 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum24 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum25 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum26 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment
xdum27 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a source segment

.ends array
