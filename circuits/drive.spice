* elvane switch-drive supply

.subckt drive vdd vss vbp vbn vbc vhi vfb

* output level and x target from iref, so both follow vref and not the resistor corner
xmpr g vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=24 ad=1.74 as=1.89 pd=18.96 ps=20.54 $ 24 fingers like the mirror legs, 7.8 uA
xmfd g g vor vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the follower's density at 7.8 uA, so vor is its source level
xr1 vor vxt vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 0.23 v above the x target
xr2 vxt vss vss sky130_fd_pr__res_high_po w=0.35 l=85 $ x target near 0.65 v, mid-window at every corner

* replica column, its switch drain held near the output level
xmf vhi g dr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six diodes wide for the replica current
xms1 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as a unit source segment
xms2 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms3 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms4 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xmc rx vbc rs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=4.58 ps=10.74 $ as the unit cascode
xswon dr vfb rx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.18 as=1.45 pd=11.16 ps=5.58 $ as the unit switch, gate on vhi through vfb
xswoff dr vss rx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.18 as=1.45 pd=11.16 ps=5.58 $ the off switch, for the same load on rx

* error amplifier, pfet pair for input room near 0.65 v at ss_cold
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.5 l=4 nf=31 ad=2.25 as=2.4 pd=24.49 ps=26.07 $ 31 fingers, 10 uA
xm1 d1 rx tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gm, 8 um2 for about 2 mv of offset
xm2 d2 vxt tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm1
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode loads keep the gain low, so vhi is the one slow pole
xmd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmd1

* pass device, ten times the xmd1 current
xmo pg d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the xm1 current
xmpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the pass device room to saturate at ss_cold
xmpass vhi pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=11.16 ps=17.32 $ ten of xmpd; in triode it takes vhi to vdd

* holds vhi through the driver edges
xcv vhi vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=4 $ 12.8 pf, 65 fc of one full edge droops vhi by 5 mv

.ends drive
