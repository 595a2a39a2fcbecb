* Bench loads on the carrier outputs

* Clock input of the divide-by-1.5's first stage, transistor level, with wire estimate
* Stands in for the divider until it is built
.subckt div_input clk vdd vss
X1p q1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X1n q1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2p q2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X2n q2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cq1 q1 vss 3f
Cq2 q2 vss 3f
Cwire clk vss 5f
.ends div_input
