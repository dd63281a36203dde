.subckt opamp vdd vss inp inn out vbp

* input stage
* The pair's bulk is on vdd. The body effect then raises its threshold by
* 0.28 V at ff_hot, where the tail sits lowest, and keeps the pair saturated
* above the low-gm/Id loads. At ss_cold the shift is only 0.11 V.
xmp5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=60 ad=4.35 as=4.495 pd=47.4 ps=48.98 $ 60 fingers of the reference diode, 20 uA, for half the input thermal noise of 10 uA
xmp1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ weak inversion for gm, 512 um2 for low 1/f noise, leaves the tail 0.44 V at ss_cold
xmp2 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ matched to xmp1
xmn3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/Id near 8, half the pair's gm, so its noise current stays under the pair's
xmn4 x d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xmn3

* output stage
xmn6 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2.5 times xmn3 for 25 uA at the same density, so x sits at d1 and iref keeps its value
xmp7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=38.5 l=4 nf=77 ad=5.655 as=5.655 pd=61.62 ps=61.62 $ half the reference diode, 25 uA

* compensation
xrz x zc vss sky130_fd_pr__res_high_po w=0.69 l=16 $ 8.1 kohm, above 1/gm of xmn6 (5.6 kohm at ff_hot) so the zero is in the left half-plane
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=2 $ 6.4 pF against the doubled pair gm puts the loop crossing near 3 MHz

.ends opamp
