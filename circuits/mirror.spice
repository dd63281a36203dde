* elvane bias mirror and trim

.subckt mirror vdd vss vbp vbn vbc trim0 trim1 trim2 trim3 trim4

* unary trim, i_unit = iref x (246 + 4k) / 308
* Every cell is two nfet_01v8 of 0.8/20 in series, 32 um2 at gm/id near 4,
* so a cell's current sigma is about 0.3 % at tt. The diode, the fixed part
* and the 31 legs of four cells are all the same cell. The diode and the
* fixed part sit under 0.42/1 switches held on, and each leg under a network
* of switches gated by the pins.
* The law steps by 1.2987 % because the summing node and the copies bend it
* by 0.2 % to 0.4 % of the span, which the planned 4/309 step could not
* take and still span +/-20 %.

* copy of iref into the cell diode
xmpt vtn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=77 l=4 nf=154 ad=11.165 as=11.31 pd=121.66 ps=123.24 $ as mp0, 50 uA

* cell diode, 103 cells at 0.485 uA, so the cells sum to about three times iref at the centre
xswd vtn vdd cdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=103 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell switch, held on
xcud cdd vtn cdm vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=103 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ the longest device the models take
xcld cdm vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=103 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ two in series hold the cell in strong inversion at 0.5 uA

* fixed part, 246 cells
xswf vsum vdd cfd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=246 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held on
xcuf cfd vtn cfm vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=246 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as xcud
xclf cfm vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=246 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as xcld

* trim legs, four cells each, leg k on for a code of k or more
* A code of k or more is a monotone function of the pins, so each leg has
* its own series-parallel network of nfet switches gated by the pins, with
* no inverted input and no logic supply. From the msb down, a 1 in k puts
* that pin's switch in series with the rest of the network and a 0 puts it
* in parallel, ending at the lowest 1 of k. Leg k thus has 5 less the
* trailing zeros of k switches, 129 in all. The path of a leg changes with
* the code, from one switch to five in series. The switches are as narrow as
* the held-on switch, so that the leg drains sit near the fixed part's, and
* short, so that no path drops more than 70 mV at any corner. At ss_cold the
* upper device of a leg keeps at least 0.18 V over vdsat, 16 mV less than
* that of the fixed part.
xsw1b4 vsum trim4 c1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt, because lvt switches leak at ff_hot
xsw1b3 vsum trim3 c1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1b2 vsum trim2 c1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1b1 vsum trim1 c1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1b0 vsum trim0 c1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu1 c1d vtn c1m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl1 c1m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw2b4 vsum trim4 c2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2b3 vsum trim3 c2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2b2 vsum trim2 c2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2b1 vsum trim1 c2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu2 c2d vtn c2m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl2 c2m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw3b4 vsum trim4 c3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3b3 vsum trim3 c3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3b2 vsum trim2 c3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3b1 vsum trim1 c3s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3b0 c3s1 trim0 c3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu3 c3d vtn c3m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl3 c3m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw4b4 vsum trim4 c4d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4b3 vsum trim3 c4d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4b2 vsum trim2 c4d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu4 c4d vtn c4m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl4 c4m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw5b4 vsum trim4 c5d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5b3 vsum trim3 c5d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5b2 vsum trim2 c5s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5b1 c5s2 trim1 c5d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5b0 c5s2 trim0 c5d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu5 c5d vtn c5m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl5 c5m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw6b4 vsum trim4 c6d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw6b3 vsum trim3 c6d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw6b2 vsum trim2 c6s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw6b1 c6s2 trim1 c6d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu6 c6d vtn c6m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl6 c6m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw7b4 vsum trim4 c7d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw7b3 vsum trim3 c7d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw7b2 vsum trim2 c7s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw7b1 c7s2 trim1 c7s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw7b0 c7s1 trim0 c7d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu7 c7d vtn c7m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl7 c7m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw8b4 vsum trim4 c8d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw8b3 vsum trim3 c8d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu8 c8d vtn c8m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl8 c8m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw9b4 vsum trim4 c9d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw9b3 vsum trim3 c9s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw9b2 c9s3 trim2 c9d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw9b1 c9s3 trim1 c9d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw9b0 c9s3 trim0 c9d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu9 c9d vtn c9m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl9 c9m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw10b4 vsum trim4 c10d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw10b3 vsum trim3 c10s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw10b2 c10s3 trim2 c10d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw10b1 c10s3 trim1 c10d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu10 c10d vtn c10m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl10 c10m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw11b4 vsum trim4 c11d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw11b3 vsum trim3 c11s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw11b2 c11s3 trim2 c11d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw11b1 c11s3 trim1 c11s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw11b0 c11s1 trim0 c11d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu11 c11d vtn c11m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl11 c11m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw12b4 vsum trim4 c12d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw12b3 vsum trim3 c12s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw12b2 c12s3 trim2 c12d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu12 c12d vtn c12m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl12 c12m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw13b4 vsum trim4 c13d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13b3 vsum trim3 c13s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13b2 c13s3 trim2 c13s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13b1 c13s2 trim1 c13d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13b0 c13s2 trim0 c13d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu13 c13d vtn c13m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl13 c13m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw14b4 vsum trim4 c14d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw14b3 vsum trim3 c14s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw14b2 c14s3 trim2 c14s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw14b1 c14s2 trim1 c14d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu14 c14d vtn c14m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl14 c14m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw15b4 vsum trim4 c15d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw15b3 vsum trim3 c15s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw15b2 c15s3 trim2 c15s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw15b1 c15s2 trim1 c15s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw15b0 c15s1 trim0 c15d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu15 c15d vtn c15m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl15 c15m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw16b4 vsum trim4 c16d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu16 c16d vtn c16m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl16 c16m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw17b4 vsum trim4 c17s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw17b3 c17s4 trim3 c17d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw17b2 c17s4 trim2 c17d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw17b1 c17s4 trim1 c17d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw17b0 c17s4 trim0 c17d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu17 c17d vtn c17m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl17 c17m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw18b4 vsum trim4 c18s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw18b3 c18s4 trim3 c18d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw18b2 c18s4 trim2 c18d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw18b1 c18s4 trim1 c18d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu18 c18d vtn c18m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl18 c18m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw19b4 vsum trim4 c19s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw19b3 c19s4 trim3 c19d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw19b2 c19s4 trim2 c19d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw19b1 c19s4 trim1 c19s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw19b0 c19s1 trim0 c19d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu19 c19d vtn c19m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl19 c19m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw20b4 vsum trim4 c20s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw20b3 c20s4 trim3 c20d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw20b2 c20s4 trim2 c20d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu20 c20d vtn c20m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl20 c20m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw21b4 vsum trim4 c21s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw21b3 c21s4 trim3 c21d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw21b2 c21s4 trim2 c21s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw21b1 c21s2 trim1 c21d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw21b0 c21s2 trim0 c21d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu21 c21d vtn c21m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl21 c21m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw22b4 vsum trim4 c22s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw22b3 c22s4 trim3 c22d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw22b2 c22s4 trim2 c22s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw22b1 c22s2 trim1 c22d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu22 c22d vtn c22m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl22 c22m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw23b4 vsum trim4 c23s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw23b3 c23s4 trim3 c23d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw23b2 c23s4 trim2 c23s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw23b1 c23s2 trim1 c23s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw23b0 c23s1 trim0 c23d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu23 c23d vtn c23m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl23 c23m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw24b4 vsum trim4 c24s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw24b3 c24s4 trim3 c24d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu24 c24d vtn c24m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl24 c24m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw25b4 vsum trim4 c25s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw25b3 c25s4 trim3 c25s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw25b2 c25s3 trim2 c25d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw25b1 c25s3 trim1 c25d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw25b0 c25s3 trim0 c25d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu25 c25d vtn c25m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl25 c25m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw26b4 vsum trim4 c26s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw26b3 c26s4 trim3 c26s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw26b2 c26s3 trim2 c26d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw26b1 c26s3 trim1 c26d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu26 c26d vtn c26m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl26 c26m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw27b4 vsum trim4 c27s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw27b3 c27s4 trim3 c27s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw27b2 c27s3 trim2 c27d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw27b1 c27s3 trim1 c27s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw27b0 c27s1 trim0 c27d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu27 c27d vtn c27m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl27 c27m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw28b4 vsum trim4 c28s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw28b3 c28s4 trim3 c28s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw28b2 c28s3 trim2 c28d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu28 c28d vtn c28m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl28 c28m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw29b4 vsum trim4 c29s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw29b3 c29s4 trim3 c29s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw29b2 c29s3 trim2 c29s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw29b1 c29s2 trim1 c29d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw29b0 c29s2 trim0 c29d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu29 c29d vtn c29m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl29 c29m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw30b4 vsum trim4 c30s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw30b3 c30s4 trim3 c30s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw30b2 c30s3 trim2 c30s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw30b1 c30s2 trim1 c30d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu30 c30d vtn c30m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl30 c30m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw31b4 vsum trim4 c31s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw31b3 c31s4 trim3 c31s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw31b2 c31s3 trim2 c31s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw31b1 c31s2 trim1 c31s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw31b0 c31s1 trim0 c31d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu31 c31d vtn c31m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl31 c31m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18

* summing diode and its copy into the unit input branch, a wide-swing cascode
* The cascodes hold both main devices near the same drain voltage, because
* vsum moves by about 85 mv over the code and would bend the law.
xma pa vsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 m=3 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 150 uA at the centre, gm/id near 5, l=8 for a low drain conductance at ff_hot
xmca vsum vpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 m=3 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for a low vdsat, l=2 for gain at ff_hot
xmb pb vsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 m=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ a third of xma, 50 uA
xmcb vbn vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 m=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ a third of xmca

* cascode gate, about one overdrive below the diode's gate
xmpb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the density of xma at 10 uA, about one overdrive below vsum
xswb vpc vdd cbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20 cells, about 10 uA
xcub cbd vtn cbm vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as xcud
xclb cbm vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as xcld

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
