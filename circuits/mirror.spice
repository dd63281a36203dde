* elvane bias mirror and trim

.subckt mirror vdd vss vbp vbn vbc trim0 trim1 trim2 trim3 trim4

* unary trim, i_unit = iref x (246 + 4k) / 308
* Every cell is two nfet_01v8 of 0.8/20 in series under a 0.42/1 switch,
* 32 um2 at gm/id near 4, so a cell's current sigma is about 0.3 % at tt.
* The diode, the fixed part and the 31 legs of four cells are all the same
* cell, and the switches of the diode and the fixed part are held on.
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

* trim legs, four cells each, leg j on for a code of j or more
xsw1 vsum t1 c1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu1 c1d vtn c1m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl1 c1m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw2 vsum t2 c2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu2 c2d vtn c2m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl2 c2m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw3 vsum t3 c3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu3 c3d vtn c3m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl3 c3m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw4 vsum t4 c4d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu4 c4d vtn c4m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl4 c4m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw5 vsum t5 c5d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu5 c5d vtn c5m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl5 c5m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw6 vsum t6 c6d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu6 c6d vtn c6m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl6 c6m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw7 vsum t7 c7d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu7 c7d vtn c7m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl7 c7m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw8 vsum t8 c8d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu8 c8d vtn c8m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl8 c8m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw9 vsum t9 c9d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu9 c9d vtn c9m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl9 c9m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw10 vsum t10 c10d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu10 c10d vtn c10m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl10 c10m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw11 vsum t11 c11d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu11 c11d vtn c11m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl11 c11m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw12 vsum t12 c12d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu12 c12d vtn c12m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl12 c12m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw13 vsum t13 c13d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu13 c13d vtn c13m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl13 c13m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw14 vsum t14 c14d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu14 c14d vtn c14m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl14 c14m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw15 vsum t15 c15d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu15 c15d vtn c15m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl15 c15m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw16 vsum t16 c16d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu16 c16d vtn c16m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl16 c16m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw17 vsum t17 c17d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu17 c17d vtn c17m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl17 c17m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw18 vsum t18 c18d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu18 c18d vtn c18m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl18 c18m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw19 vsum t19 c19d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu19 c19d vtn c19m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl19 c19m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw20 vsum t20 c20d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu20 c20d vtn c20m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl20 c20m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw21 vsum t21 c21d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu21 c21d vtn c21m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl21 c21m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw22 vsum t22 c22d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu22 c22d vtn c22m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl22 c22m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw23 vsum t23 c23d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu23 c23d vtn c23m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl23 c23m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw24 vsum t24 c24d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu24 c24d vtn c24m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl24 c24m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw25 vsum t25 c25d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu25 c25d vtn c25m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl25 c25m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw26 vsum t26 c26d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu26 c26d vtn c26m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl26 c26m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw27 vsum t27 c27d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu27 c27d vtn c27m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl27 c27m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw28 vsum t28 c28d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu28 c28d vtn c28m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl28 c28m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw29 vsum t29 c29d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu29 c29d vtn c29m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl29 c29m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw30 vsum t30 c30d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu30 c30d vtn c30m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl30 c30m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw31 vsum t31 c31d vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcu31 c31d vtn c31m vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcl31 c31m vtn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18

* thermometer decode of the pins
* Leg 8a + b + 1 is on when a < code[4:3], or when a = code[4:3] and
* b < code[2:0], so each output is one o21ai of a row and a column term.
xrow0 trim4 trim3 vss vss vdd vdd ngt0 sky130_fd_sc_hd__nor2_1
xrow1 ngt0 vss vss vdd vdd t8 sky130_fd_sc_hd__inv_1
xrow2 trim4 vss vss vdd vdd ngt1 sky130_fd_sc_hd__inv_1
xrow3 ngt1 vss vss vdd vdd t16 sky130_fd_sc_hd__inv_1
xrow4 ngt1 trim3 vss vss vdd vdd neq1 sky130_fd_sc_hd__nand2_1
xrow5 trim3 vss vss vdd vdd na0 sky130_fd_sc_hd__inv_1
xrow6 trim4 na0 vss vss vdd vdd neq2 sky130_fd_sc_hd__nand2_1
xrow7 trim4 trim3 vss vss vdd vdd ngt2 sky130_fd_sc_hd__nand2_1
xrow8 ngt2 vss vss vdd vdd t24 sky130_fd_sc_hd__inv_1
xcol0 trim2 trim1 trim0 vss vss vdd vdd le0 sky130_fd_sc_hd__nor3_1
xcol1 trim2 trim1 vss vss vdd vdd le1 sky130_fd_sc_hd__nor2_1
xcol2 trim1 trim0 trim2 vss vss vdd vdd le2 sky130_fd_sc_hd__a21oi_1
xcol3 trim2 vss vss vdd vdd le3 sky130_fd_sc_hd__inv_1
xcol4 trim1 trim0 trim2 vss vss vdd vdd le4 sky130_fd_sc_hd__o21ai_1
xcol5 trim2 trim1 vss vss vdd vdd le5 sky130_fd_sc_hd__nand2_1
xcol6 trim2 trim1 trim0 vss vss vdd vdd le6 sky130_fd_sc_hd__nand3_1
xt1 t8 le0 ngt0 vss vss vdd vdd t1 sky130_fd_sc_hd__o21ai_1
xt2 t8 le1 ngt0 vss vss vdd vdd t2 sky130_fd_sc_hd__o21ai_1
xt3 t8 le2 ngt0 vss vss vdd vdd t3 sky130_fd_sc_hd__o21ai_1
xt4 t8 le3 ngt0 vss vss vdd vdd t4 sky130_fd_sc_hd__o21ai_1
xt5 t8 le4 ngt0 vss vss vdd vdd t5 sky130_fd_sc_hd__o21ai_1
xt6 t8 le5 ngt0 vss vss vdd vdd t6 sky130_fd_sc_hd__o21ai_1
xt7 t8 le6 ngt0 vss vss vdd vdd t7 sky130_fd_sc_hd__o21ai_1
xt9 neq1 le0 ngt1 vss vss vdd vdd t9 sky130_fd_sc_hd__o21ai_1
xt10 neq1 le1 ngt1 vss vss vdd vdd t10 sky130_fd_sc_hd__o21ai_1
xt11 neq1 le2 ngt1 vss vss vdd vdd t11 sky130_fd_sc_hd__o21ai_1
xt12 neq1 le3 ngt1 vss vss vdd vdd t12 sky130_fd_sc_hd__o21ai_1
xt13 neq1 le4 ngt1 vss vss vdd vdd t13 sky130_fd_sc_hd__o21ai_1
xt14 neq1 le5 ngt1 vss vss vdd vdd t14 sky130_fd_sc_hd__o21ai_1
xt15 neq1 le6 ngt1 vss vss vdd vdd t15 sky130_fd_sc_hd__o21ai_1
xt17 neq2 le0 ngt2 vss vss vdd vdd t17 sky130_fd_sc_hd__o21ai_1
xt18 neq2 le1 ngt2 vss vss vdd vdd t18 sky130_fd_sc_hd__o21ai_1
xt19 neq2 le2 ngt2 vss vss vdd vdd t19 sky130_fd_sc_hd__o21ai_1
xt20 neq2 le3 ngt2 vss vss vdd vdd t20 sky130_fd_sc_hd__o21ai_1
xt21 neq2 le4 ngt2 vss vss vdd vdd t21 sky130_fd_sc_hd__o21ai_1
xt22 neq2 le5 ngt2 vss vss vdd vdd t22 sky130_fd_sc_hd__o21ai_1
xt23 neq2 le6 ngt2 vss vss vdd vdd t23 sky130_fd_sc_hd__o21ai_1
xt25 ngt2 le0 vss vss vdd vdd t25 sky130_fd_sc_hd__nor2_1
xt26 ngt2 le1 vss vss vdd vdd t26 sky130_fd_sc_hd__nor2_1
xt27 ngt2 le2 vss vss vdd vdd t27 sky130_fd_sc_hd__nor2_1
xt28 ngt2 le3 vss vss vdd vdd t28 sky130_fd_sc_hd__nor2_1
xt29 ngt2 le4 vss vss vdd vdd t29 sky130_fd_sc_hd__nor2_1
xt30 ngt2 le5 vss vss vdd vdd t30 sky130_fd_sc_hd__nor2_1
xt31 ngt2 le6 vss vss vdd vdd t31 sky130_fd_sc_hd__nor2_1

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
