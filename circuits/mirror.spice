* elvane bias mirror and trim

.subckt mirror vdd vss vbp vbn vbc trim0 trim1 trim2 trim3 trim4

* fixed leg and binary trim legs on vbp
* every pfet on vbp is made of fingers of w=0.5 l=4, like the 154 of mp0, so
* the legs keep the ratio over corners; l=4 holds the drain-voltage error of
* these weak-inversion devices to about 0.5 % at tt
xmpf vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=61.5 l=4 nf=123 ad=8.99 as=8.99 pd=97.96 ps=97.96 $ 123 fingers, the fixed part of the trim law
xmp0 l0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 2 fingers, one trim step of 2/154
xmp1 l1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ 4 fingers
xmp2 l2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9 $ 8 fingers
xmp3 l3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22 $ 16 fingers
xmp4 l4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86 $ 32 fingers, the msb

* trim inverters
xin0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static logic, minimum size
xip0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt pfet
xin1 tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xin0
xip1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xip0
xin2 tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xin0
xip2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xip0
xin3 tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xin0
xip3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xip0
xin4 tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xin0
xip4 tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xip0

* trim switches in the leg drains, where their drop costs nothing
* pfets with the full supply as gate drive, because nfets with their sources
* at vbn barely turn on at ss_cold
xms0 vbn tb0 l0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA, drop of a few mv
xms1 vbn tb1 l1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 uA
xms2 vbn tb2 l2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.6 uA
xms3 vbn tb3 l3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.2 uA
xms4 vbn tb4 l4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10.4 uA, leg kept in saturation at ss_cold

* wide-swing input branch, a replica of one unit
xmci vbn vbc si vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=4.58 ps=10.74 $ as the unit cascode
xmsi1 si vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as the unit source segments
xmsi2 si vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xmsi1
xmsi3 si vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xmsi1
xmsi4 si vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xmsi1

* cascode bias
* a replica cascode at the same current density stands on rb, a resistor of
* the same kind as r, so the source vds (about 0.42 v) follows vref and not
* the resistor corner
xmpc vbc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38.5 l=4 nf=77 ad=5.655 as=5.655 pd=61.62 ps=61.62 $ 77 fingers, half of iref
xmcc vbc vbc sc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=2.29 ps=6.16 $ half the cascode width at half its current
xrb sc vss vss sky130_fd_pr__res_high_po w=0.69 l=36 $ about 17 kohm at 25 ua; s near 0.42 v leaves mns 0.1 v over vdsat at ff_hot and opens the window for x

* decoupling
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pf holds vbn against the unit gate kick
xcc vbc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pf, as xcn

.ends mirror
