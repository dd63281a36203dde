* elvane unit current cell

.subckt unit vss vbn vbc gp gn outp outn

* source, four segments of the common-centroid matrix
xms1 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ 89 um2 in all for sigma(i)/i near 0.25 %, gm/id 6.6 at tt
xms2 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms3 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1
xms4 s vbn vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=4.25 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ as xms1

xmc x vbc s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps vbc low, narrow keeps node x small

* switch pair, lvt because their sources sit near 0.8 v
xswp outp gp x vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=0.73 pd=11.16 ps=5.58 $ x stays above 0.70 v at ss_cold trimmed; two fingers share the source on x
xswn outn gn x vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=0.73 pd=11.16 ps=5.58 $ the mirror image of xswp

.ends unit
