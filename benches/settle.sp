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

* saturation probes: copies of each unit's cascode and switches, held at the
* unit's own node voltages by sensing sources, so that their vdsat and drain
* current can be read in the transient without naming devices inside the dut.
* The unit nodes carry the extracted array's names (xu0_x for xu0/x), since
* sign-off simulates the layout.
ecg0 cg0 0 xdut.vbc 0 1
ecs0 cs0 0 xdut.xarr.xu0_s 0 1
ecx0 cx0 0 xdut.xarr.xu0_x 0 1
epg0 pg0 0 xdut.xarr.gp0 0 1
eng0 ng0 0 xdut.xarr.gn0 0 1
epd0 pd0 0 outp 0 1
end0 nd0 0 outn 0 1
xpc0 cx0 cg0 cs0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp0 pd0 pg0 cx0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn0 nd0 ng0 cx0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg1 cg1 0 xdut.vbc 0 1
ecs1 cs1 0 xdut.xarr.xu1_s 0 1
ecx1 cx1 0 xdut.xarr.xu1_x 0 1
epg1 pg1 0 xdut.xarr.gp1 0 1
eng1 ng1 0 xdut.xarr.gn1 0 1
epd1 pd1 0 outp 0 1
end1 nd1 0 outn 0 1
xpc1 cx1 cg1 cs1 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp1 pd1 pg1 cx1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn1 nd1 ng1 cx1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg2 cg2 0 xdut.vbc 0 1
ecs2 cs2 0 xdut.xarr.xu2_s 0 1
ecx2 cx2 0 xdut.xarr.xu2_x 0 1
epg2 pg2 0 xdut.xarr.gp2 0 1
eng2 ng2 0 xdut.xarr.gn2 0 1
epd2 pd2 0 outp 0 1
end2 nd2 0 outn 0 1
xpc2 cx2 cg2 cs2 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp2 pd2 pg2 cx2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn2 nd2 ng2 cx2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg3 cg3 0 xdut.vbc 0 1
ecs3 cs3 0 xdut.xarr.xu3_s 0 1
ecx3 cx3 0 xdut.xarr.xu3_x 0 1
epg3 pg3 0 xdut.xarr.gp3 0 1
eng3 ng3 0 xdut.xarr.gn3 0 1
epd3 pd3 0 outp 0 1
end3 nd3 0 outn 0 1
xpc3 cx3 cg3 cs3 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp3 pd3 pg3 cx3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn3 nd3 ng3 cx3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg4 cg4 0 xdut.vbc 0 1
ecs4 cs4 0 xdut.xarr.xu4_s 0 1
ecx4 cx4 0 xdut.xarr.xu4_x 0 1
epg4 pg4 0 xdut.xarr.gp4 0 1
eng4 ng4 0 xdut.xarr.gn4 0 1
epd4 pd4 0 outp 0 1
end4 nd4 0 outn 0 1
xpc4 cx4 cg4 cs4 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp4 pd4 pg4 cx4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn4 nd4 ng4 cx4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg5 cg5 0 xdut.vbc 0 1
ecs5 cs5 0 xdut.xarr.xu5_s 0 1
ecx5 cx5 0 xdut.xarr.xu5_x 0 1
epg5 pg5 0 xdut.xarr.gp5 0 1
eng5 ng5 0 xdut.xarr.gn5 0 1
epd5 pd5 0 outp 0 1
end5 nd5 0 outn 0 1
xpc5 cx5 cg5 cs5 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp5 pd5 pg5 cx5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn5 nd5 ng5 cx5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg6 cg6 0 xdut.vbc 0 1
ecs6 cs6 0 xdut.xarr.xu6_s 0 1
ecx6 cx6 0 xdut.xarr.xu6_x 0 1
epg6 pg6 0 xdut.xarr.gp6 0 1
eng6 ng6 0 xdut.xarr.gn6 0 1
epd6 pd6 0 outp 0 1
end6 nd6 0 outn 0 1
xpc6 cx6 cg6 cs6 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp6 pd6 pg6 cx6 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn6 nd6 ng6 cx6 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecg7 cg7 0 xdut.vbc 0 1
ecs7 cs7 0 xdut.xarr.xu7_s 0 1
ecx7 cx7 0 xdut.xarr.xu7_x 0 1
epg7 pg7 0 xdut.xarr.gp7 0 1
eng7 ng7 0 xdut.xarr.gn7 0 1
epd7 pd7 0 outp 0 1
end7 nd7 0 outn 0 1
xpc7 cx7 cg7 cs7 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp7 pd7 pg7 cx7 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn7 nd7 ng7 cx7 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vcmp) i(vcmn) v(xdut.vhi) v(outp) v(outn) v(cx0) v(cs0) @m.xpc0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn0.msky130_fd_pr__nfet_01v8_lvt[id] v(cx1) v(cs1) @m.xpc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn1.msky130_fd_pr__nfet_01v8_lvt[id] v(cx2) v(cs2) @m.xpc2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn2.msky130_fd_pr__nfet_01v8_lvt[id] v(cx3) v(cs3) @m.xpc3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn3.msky130_fd_pr__nfet_01v8_lvt[id] v(cx4) v(cs4) @m.xpc4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn4.msky130_fd_pr__nfet_01v8_lvt[id] v(cx5) v(cs5) @m.xpc5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn5.msky130_fd_pr__nfet_01v8_lvt[id] v(cx6) v(cs6) @m.xpc6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn6.msky130_fd_pr__nfet_01v8_lvt[id] v(cx7) v(cs7) @m.xpc7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn7.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 75n 20n
let ip = -i(vcmp)
let in = -i(vcmn)
let vhi = v(xdut.vhi)
let outp_v = v(outp)
let outn_v = v(outn)
let x0 = v(cx0)
let cascode_margin0 = v(cx0) - v(cs0) - @m.xpc0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin0 = v(outp) - v(cx0) - @m.xpp0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin0 = v(outn) - v(cx0) - @m.xpn0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current0 = @m.xpp0.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current0 = @m.xpn0.msky130_fd_pr__nfet_01v8_lvt[id]
let x1 = v(cx1)
let cascode_margin1 = v(cx1) - v(cs1) - @m.xpc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin1 = v(outp) - v(cx1) - @m.xpp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin1 = v(outn) - v(cx1) - @m.xpn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current1 = @m.xpp1.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current1 = @m.xpn1.msky130_fd_pr__nfet_01v8_lvt[id]
let x2 = v(cx2)
let cascode_margin2 = v(cx2) - v(cs2) - @m.xpc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin2 = v(outp) - v(cx2) - @m.xpp2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin2 = v(outn) - v(cx2) - @m.xpn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current2 = @m.xpp2.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current2 = @m.xpn2.msky130_fd_pr__nfet_01v8_lvt[id]
let x3 = v(cx3)
let cascode_margin3 = v(cx3) - v(cs3) - @m.xpc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin3 = v(outp) - v(cx3) - @m.xpp3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin3 = v(outn) - v(cx3) - @m.xpn3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current3 = @m.xpp3.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current3 = @m.xpn3.msky130_fd_pr__nfet_01v8_lvt[id]
let x4 = v(cx4)
let cascode_margin4 = v(cx4) - v(cs4) - @m.xpc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin4 = v(outp) - v(cx4) - @m.xpp4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin4 = v(outn) - v(cx4) - @m.xpn4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current4 = @m.xpp4.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current4 = @m.xpn4.msky130_fd_pr__nfet_01v8_lvt[id]
let x5 = v(cx5)
let cascode_margin5 = v(cx5) - v(cs5) - @m.xpc5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin5 = v(outp) - v(cx5) - @m.xpp5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin5 = v(outn) - v(cx5) - @m.xpn5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current5 = @m.xpp5.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current5 = @m.xpn5.msky130_fd_pr__nfet_01v8_lvt[id]
let x6 = v(cx6)
let cascode_margin6 = v(cx6) - v(cs6) - @m.xpc6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin6 = v(outp) - v(cx6) - @m.xpp6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin6 = v(outn) - v(cx6) - @m.xpn6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current6 = @m.xpp6.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current6 = @m.xpn6.msky130_fd_pr__nfet_01v8_lvt[id]
let x7 = v(cx7)
let cascode_margin7 = v(cx7) - v(cs7) - @m.xpc7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_margin7 = v(outp) - v(cx7) - @m.xpp7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_margin7 = v(outn) - v(cx7) - @m.xpn7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_current7 = @m.xpp7.msky130_fd_pr__nfet_01v8_lvt[id]
let n_current7 = @m.xpn7.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata settle.dat v(clk) ip in vhi outp_v outn_v x0 cascode_margin0 p_margin0 n_margin0 p_current0 n_current0 x1 cascode_margin1 p_margin1 n_margin1 p_current1 n_current1 x2 cascode_margin2 p_margin2 n_margin2 p_current2 n_current2 x3 cascode_margin3 p_margin3 n_margin3 p_current3 n_current3 x4 cascode_margin4 p_margin4 n_margin4 p_current4 n_current4 x5 cascode_margin5 p_margin5 n_margin5 p_current5 n_current5 x6 cascode_margin6 p_margin6 n_margin6 p_current6 n_current6 x7 cascode_margin7 p_margin7 n_margin7 p_current7 n_current7
.endc
.end
