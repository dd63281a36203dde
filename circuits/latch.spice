* elvane retiming latch and switch drivers

.subckt latch vdd vss vhi clk d gp gn

* local clock and data inverters
xien en clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ en is high while clk is low
xiep en clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xidn db d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as xien
xidp db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ as xiep

* write pull-downs, transparent while en is high
xwq1 q db wq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series overpower the weak pull-up
xwq2 wq en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xwq1
xwb1 qb d wb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the mirror image of xwq1
xwb2 wb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the mirror image of xwq2

* write pull-ups, transparent while clk is low
* Without them the rising output was pulled up by the weak cross-coupled pfet
* alone, and mismatch of that slow edge set q_rise + q_fall of the element.
xuq1 q db uq vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the write pull-down, for equal edges
xuq2 uq clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ as xuq1
xub1 qb d ub vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ the mirror image of xuq1
xub2 ub clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ the mirror image of xuq2

* cross-coupled pair
xcqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the state
xcqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long so the writes win
xcbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the mirror image of xcqn
xcbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the mirror image of xcqp

* make-before-break drivers
* The pull-ups run from vhi so that the on switch stays saturated. A gate at
* vdd is above their source and turns them off, so no level shifter is needed.
* The pull-down of each gate waits, through xdpr or xdnr, for the other gate to
* rise, and the keeper holds the falling gate at vhi until the rising one is
* within a pfet threshold of vhi, so one switch conducts through every edge
* without a delay that drifts with the corner. The pull-ups wait for nothing,
* so the gate that should be high follows vhi as it comes up.
xdpp gp qb vhi vhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the current moves only once gp nears vhi, so a fast rise sets the settling; wider kicks x up in the edge and takes the on switch toward triode at ff_hot; n-well on vhi
xdpk gp gn vhi vhi sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ keeper, holds gp at vhi against the pull-down and the coupled q edge until gn rises
xdpn gp qb rp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so it loses to the keeper until gn nears vhi; shorter hands over faster, which lowers b but lets x dip
xdpr rp gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ releases gp once gn is above an nfet threshold; long here slowed the handover and raised b
xdnp gn q vhi vhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the mirror image of xdpp
xdnk gn gp vhi vhi sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ the mirror image of xdpk
xdnn gn q rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the mirror image of xdpn
xdnr rn gp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the mirror image of xdpr

.ends latch
