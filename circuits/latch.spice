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

* skewed drivers, so the gates cross high and one switch stays on
* The pull-ups run from vhi so that the on switch stays saturated. A gate at
* vdd is above their source and turns them off, so no level shifter is needed.
xdpp gp qb vhi vhi sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ narrow, so the gates cross below vhi and x does not rise in the overlap; n-well on vhi
xdpn gp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall, about 0.3 ns
xdnp gn q vhi vhi sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ the mirror image of xdpp
xdnn gn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the mirror image of xdpn

.ends latch
