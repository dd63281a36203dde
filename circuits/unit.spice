* elvane unit current cell

.subckt unit vss vbn vbc gp gn outp outn

* source, four segments of the common-centroid matrix
xms1 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ 89 um2 in all for sigma(i)/i near 0.25 %, gm/id 6.6 at tt
xms2 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms3 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms4 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1

xmc x vbc s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=4.58 ps=10.74 $ wide for a low vdsat, so x has room above s at ff_hot; drains on x are the two inner strips

* switch pair, lvt because their sources sit near 0.65 v
xswp outp gp x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.18 as=1.45 pd=11.16 ps=5.58 $ wide for a low vdsat, so the on switch stays saturated at 0.86 v out; sources on x are the two inner strips
xswn outn gn x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.18 as=1.45 pd=11.16 ps=5.58 $ the mirror image of xswp

.ends unit
