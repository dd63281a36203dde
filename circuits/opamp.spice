.subckt opamp vdd vss inp inn out vbp

* input stage
xmp5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 nf=30 ad=2.175 as=2.32 pd=23.7 ps=25.28 $ 30 fingers of the reference diode, 10 uA
xmp1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low overdrive leaves the tail 0.4 V at ss_cold
xmp2 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xmp1
xmn3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the pair drains low enough to saturate at ff_hot
xmn4 x d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmn3

* output stage
xmn6 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five times xmn3 for 25 uA at the same density
xmp7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38.5 l=4 nf=77 ad=5.655 as=5.655 pd=61.62 ps=61.62 $ half the reference diode, 25 uA

* compensation
xrz x zc vss sky130_fd_pr__res_high_po w=0.69 l=8 $ 4.3 kohm, above 1/gm of xmn6 so the zero is in the left half-plane
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF sets the loop crossing near 1.8 MHz

.ends opamp
