.include opamp.spice

.subckt reference vdd vss vref vbp oa ng

* loop
xoa vdd vss vref fb oa vbpf opamp
xmn0 vbp ng fb vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide to keep its gate below vdd - 0.25 V
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=77 l=4 nf=154 ad=11.165 as=11.31 pd=121.66 ps=123.24 $ 154 fingers like the mirror legs, lvt for xmn0 drain headroom
xr0 fb vss vss sky130_fd_pr__res_high_po w=2.85 l=69 $ 8 kohm, wide for matching and low 1/f noise

* op-amp bias filter
* The op-amp takes its bias from the loop current, so a rise at ng would raise
* the second-stage current and feed back positively. The filter corner sits
* near 50 kHz, well below a tenth of the loop crossing.
xrf vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm in the narrowest width
xcf vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF to vdd, so the gate-source voltage is held

* start-up
* xms1 copies the filtered bias, so kick keeps pulling vbpf down until the
* op-amp is biased and the loop current flows, then turns off.
xms1 sense vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 nf=15 ad=1.16 as=1.16 pd=12.64 ps=12.64 $ a tenth of the reference diode, 5 uA
xms2a sense vdd sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series sink about 1 uA, a fifth of xms1
xms2b sd1 vdd sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split because l=20 fails the ss model check
xms2c sd2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xms2b
xms5 kick sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small inverter, lvt like every pfet of the bias, off once started
xms6 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xms7 vbpf kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA, pulls the filter cap down in about 0.1 us

.ends reference
