elvane array full-scale settling, the array alone
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/array.spice
.include ../circuits/drive.spice
.param vdd=1.8 vcm=0.9 vref=0.4
.param period=12.5n edge=100p
.param iunit={vref/8k}

vdd vdd 0 {vdd}

* unit biases from a replica of the mirror input branch at the nominal unit
* current, vref across 8 kohm
iunit vdd vbn {iunit}
xmci vbn vbc si 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=4.58 ps=10.74
xmsi1 si vbn 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08
xmsi2 si vbn 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08
xmsi3 si vbn 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08
xmsi4 si vbn 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08
icas vdd vbc {iunit/2}
xmcc vbc vbc sc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=2.29 ps=6.16
xrb sc 0 0 sky130_fd_pr__res_high_po w=0.69 l=36
cbn vbn 0 1.25p
cbc vbc 0 1.25p

* switch-drive supply from a copy of the drive block, its pfet bias from a
* diode like the reference's at the nominal reference current
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=77 l=4 nf=154 ad=11.165 as=11.31 pd=121.66 ps=123.24
iref vbp 0 {iunit}
xdrv vdd 0 vbp vbn vbc vhi vhi drive

* clock and data from 100 ps edges through 100 ohm
vclk clks 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clks clk 100
vsel sels 0 pwl(0 0 32.25n 0 {32.25n+edge} {vdd} 57.25n {vdd} {57.25n+edge} 0)
rsel0 sels d0 100
rsel1 sels d1 100
rsel2 sels d2 100
rsel3 sels d3 100
rsel4 sels d4 100
rsel5 sels d5 100
rsel6 sels d6 100
rsel7 sels d7 100

xdut vdd 0 vhi vbn vbc clk d0 d1 d2 d3 d4 d5 d6 d7 outp outn array

* loads as in the settle bench, 100 ohm to vcm and 1 pf
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
rlp cmp outp 100
rln cmn outn 100
clp outp 0 1p
cln outn 0 1p

* saturation probes, copies of each unit's cascode and switches held at the
* unit's own node voltages by sensing sources
ecs0 cs0 0 xdut.xu0.s 0 1
ecx0 cx0 0 xdut.xu0.x 0 1
epg0 pg0 0 xdut.gp0 0 1
eng0 ng0 0 xdut.gn0 0 1
epd0 pd0 0 outp 0 1
end0 nd0 0 outn 0 1
xpc0 cx0 vbc cs0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp0 pd0 pg0 cx0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn0 nd0 ng0 cx0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs1 cs1 0 xdut.xu1.s 0 1
ecx1 cx1 0 xdut.xu1.x 0 1
epg1 pg1 0 xdut.gp1 0 1
eng1 ng1 0 xdut.gn1 0 1
epd1 pd1 0 outp 0 1
end1 nd1 0 outn 0 1
xpc1 cx1 vbc cs1 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp1 pd1 pg1 cx1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn1 nd1 ng1 cx1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs2 cs2 0 xdut.xu2.s 0 1
ecx2 cx2 0 xdut.xu2.x 0 1
epg2 pg2 0 xdut.gp2 0 1
eng2 ng2 0 xdut.gn2 0 1
epd2 pd2 0 outp 0 1
end2 nd2 0 outn 0 1
xpc2 cx2 vbc cs2 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp2 pd2 pg2 cx2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn2 nd2 ng2 cx2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs3 cs3 0 xdut.xu3.s 0 1
ecx3 cx3 0 xdut.xu3.x 0 1
epg3 pg3 0 xdut.gp3 0 1
eng3 ng3 0 xdut.gn3 0 1
epd3 pd3 0 outp 0 1
end3 nd3 0 outn 0 1
xpc3 cx3 vbc cs3 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp3 pd3 pg3 cx3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn3 nd3 ng3 cx3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs4 cs4 0 xdut.xu4.s 0 1
ecx4 cx4 0 xdut.xu4.x 0 1
epg4 pg4 0 xdut.gp4 0 1
eng4 ng4 0 xdut.gn4 0 1
epd4 pd4 0 outp 0 1
end4 nd4 0 outn 0 1
xpc4 cx4 vbc cs4 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp4 pd4 pg4 cx4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn4 nd4 ng4 cx4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs5 cs5 0 xdut.xu5.s 0 1
ecx5 cx5 0 xdut.xu5.x 0 1
epg5 pg5 0 xdut.gp5 0 1
eng5 ng5 0 xdut.gn5 0 1
epd5 pd5 0 outp 0 1
end5 nd5 0 outn 0 1
xpc5 cx5 vbc cs5 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp5 pd5 pg5 cx5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn5 nd5 ng5 cx5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs6 cs6 0 xdut.xu6.s 0 1
ecx6 cx6 0 xdut.xu6.x 0 1
epg6 pg6 0 xdut.gp6 0 1
eng6 ng6 0 xdut.gn6 0 1
epd6 pd6 0 outp 0 1
end6 nd6 0 outn 0 1
xpc6 cx6 vbc cs6 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp6 pd6 pg6 cx6 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn6 nd6 ng6 cx6 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
ecs7 cs7 0 xdut.xu7.s 0 1
ecx7 cx7 0 xdut.xu7.x 0 1
epg7 pg7 0 xdut.gp7 0 1
eng7 ng7 0 xdut.gn7 0 1
epd7 pd7 0 outp 0 1
end7 nd7 0 outn 0 1
xpc7 cx7 vbc cs7 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xpp7 pd7 pg7 cx7 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xpn7 nd7 ng7 cx7 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vcmp) i(vcmn) v(vhi) v(outp) v(outn) v(cx0) v(cs0) @m.xpc0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn0.msky130_fd_pr__nfet_01v8_lvt[id] v(cx1) v(cs1) @m.xpc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn1.msky130_fd_pr__nfet_01v8_lvt[id] v(cx2) v(cs2) @m.xpc2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn2.msky130_fd_pr__nfet_01v8_lvt[id] v(cx3) v(cs3) @m.xpc3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn3.msky130_fd_pr__nfet_01v8_lvt[id] v(cx4) v(cs4) @m.xpc4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn4.msky130_fd_pr__nfet_01v8_lvt[id] v(cx5) v(cs5) @m.xpc5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn5.msky130_fd_pr__nfet_01v8_lvt[id] v(cx6) v(cs6) @m.xpc6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn6.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn6.msky130_fd_pr__nfet_01v8_lvt[id] v(cx7) v(cs7) @m.xpc7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpn7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpp7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpn7.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 75n 20n
let ip = -i(vcmp)
let in = -i(vcmn)
let vhi = v(vhi)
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
