* Foretune carrier squarer

.subckt foretune_squarer vdd vss en in clk

* Enable inversion
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control, minimum size
Xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet, static

* Input coupling and self-bias
XCin in gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 76 fF, about three times the inverter's input capacitance
XRfb gate out1 vss sky130_fd_pr__res_high_po w=0.35 l=215 ; about 200 kohm, holds the input at the switching point and keeps its Miller loss off res

* Self-biased inverter
Xhead hv enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; header, wide so that its drop leaves the switching point near the buffer's; at ss, 0 C with 0.21 V of carrier an 8 um header gave clk 78 % of the supply, this one 101 %
X1p out1 gate hv vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet to centre the switching point
X1n out1 gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the quiescent current near 200 uA
Xpark out1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; parks the chain low while disabled

* Buffer
X2p out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; restores full swing
X2n out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the pfet, centred threshold
X3p clk out2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives the divider input with sharp edges
X3n clk out2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half the pfet, equal edges into the divider

.ends foretune_squarer
