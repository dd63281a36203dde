* elvane switch-drive supply

.subckt drive vdd vss vbp vbn vbc vhi vfb

* x target, iref through four copies of the reference resistor, so it follows vref
xmpr vxt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31 l=4 nf=62 ad=4.5 as=4.64 pd=49.3 ps=50.9 $ 62 fingers like the mirror legs, 20 uA
xrt1 vxt rt1 vss sky130_fd_pr__res_high_po w=2.85 l=69 $ as the reference resistor, so the ratio holds over corners
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=2.85 l=69 $ as xrt1
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=2.85 l=69 $ as xrt1
xrt4 rt3 vss vss sky130_fd_pr__res_high_po w=2.85 l=69 $ as xrt1, 0.4 v x 4 x 62/154 = 0.64 v

* replica column at the unit current
* The switch drain sits one resistor drop below vhi, near the output level. Its
* drain-induced barrier lowering moves x by less than 10 mv over that drop's spread.
xrd vhi dr vss sky130_fd_pr__res_high_po w=1.41 l=32 $ 7.4 kohm, 0.37 v at 50 ua
xms1 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a unit source segment
xms2 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms3 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms4 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xmc rx vbc rs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=4.58 ps=10.74 $ as the unit cascode
xswon dr vfb rx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.18 as=1.45 pd=11.16 ps=5.58 $ as the unit switch, gate on vhi through vfb
xswoff dr vss rx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.18 as=1.45 pd=11.16 ps=5.58 $ the off switch, for the same load on rx

* amplifier tail from a quarter of a unit, so it tracks the trimmed replica current
xmq qs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ one source segment, 12.5 ua
xmqc tq vbc qs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the unit cascode, so xmq sees the unit's drain voltage
xmtd tq tq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ diode of the tail mirror, wide for a low vdsat
xmt tail tq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ as xmtd, 12.5 ua with 0.2 v across it at ss_cold

* error amplifier, pfet pair for input room near 0.65 v at ss_cold
xm1 d1 rx tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion for gm and a low vsg, which leaves the tail room at ss_cold
xm2 d2 vxt tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to xm1
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode loads keep the gain low, so vhi is the one slow pole
xmd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmd1

* pass device, eight times the xm1 current
xmo pg d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the xm1 current, long so its drain voltage matters little
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ one eighth of the pass device, lvt and wide for room at ss_cold
xmpass vhi pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 m=8 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ eight copies of xmpd, since inner fingers carry less under the kit's stress model; in triode it takes vhi to vdd

* holds vhi through the driver edges
xcv vhi vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=4 $ 12.8 pf, 65 fc of one full edge droops vhi by 5 mv

.ends drive
