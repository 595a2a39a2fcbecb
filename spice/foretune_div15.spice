* Foretune divide-by-1.5

.subckt foretune_div15 vdd vss en clk div_out

* Rising-edge counter, first flip-flop
* TSPC flip-flops keep clk on four small devices each and need no inverted clock.
* The first stage is a NAND of both counter outputs, so q1b = NAND(q1b, q2b) at each
* rising edge. The legal states of (q1b, q2b) run 11, 01, 10 and the illegal 00 goes to 10.
Xa1p1 a1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the low phase leaves 200 ps to charge x1
Xa1p2 a1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as above
Xa1pc x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on the clock
Xa1n1 x1 q1b b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x1 has a whole cycle to fall
Xa1n2 b1 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as above
Xb1pc y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum precharge, on the clock
Xb1n1 y1 x1 c1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; wider than q1b's pull-down, so y1 falls before q1b dips
Xb1nc c1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as above, on the clock
Xc1p q1b y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; minimum, q1b has a whole cycle to rise
Xc1nc q1b clk d1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; minimum, on the clock
Xc1n d1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; minimum, keeps y1's load small

* Rising-edge counter, second flip-flop
* An inverting first stage makes q2 the sampled q1, and q2b is its static copy.
Xa2p a2 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xa2pc x2 clk a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on the clock
Xa2n x2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xb2pc y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum precharge, on the clock
Xb2n1 y2 x2 c2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; wider than q2's pull-down, so y2 falls before q2 dips
Xb2nc c2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as above, on the clock
Xc2p q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; minimum
Xc2nc q2 clk d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on the clock
Xc2n d2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xq2bp q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, switches at a third of the clock
Xq2bn q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Falling-edge retiming latch
* Open while clk is low, so r takes q2 at the falling edge, 1.5 input periods after q1.
Xa3p a3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xa3pc x3 clk a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, on the clock
Xa3n x3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; minimum
Xb3p b3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
Xb3pc r clk b3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, on the clock
Xb3n r x3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum

* Static copies for the XOR
Xq1p q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; minimum, also filters q1b's dip
Xq1n q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; minimum
Xq1np q1n q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xq1nn q1n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xrbp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xrbn rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Delay trim on q1
* At ss the falling-edge path reached the XOR about 40 ps late against the
* rising-edge path (periods of 1.40 and 1.60). Two gates on q1 slow it to match,
* and the error then stays within 0.05 input periods at tt, ss and ff.
Xtn vss q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.6 fF of gate, on whichever rail q1 leaves
Xtp vdd q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; its pfet twin, so the load holds over the swing

* XOR of q1 and r as three NANDs
* Every rising edge of x is a fall of n1 or n2 and then a single pfet, so both edges
* that set the output period pass the same kind of stage.
Xn1p1 n1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; n1 must rise within the half-period gap between the two high times
Xn1p2 n1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as above
Xn1n1 n1 q1 g1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series match one 0.64 um pfet into x's NAND
Xn1n2 g1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as above
Xn2p1 n2 q1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as n1
Xn2p2 n2 r vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as n1
Xn2n1 n2 r g2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as n1
Xn2n2 g2 q1n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as n1
Xxp1 x n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only the first buffer
Xxp2 x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above
Xxn1 x n1 h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, a little weaker than one pfet
Xxn2 h1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as above

* Output buffer into the amplifier's 20 fF
* The XOR stays small, because the 22 fF behind a NAND slowed its edges past the 0.5-period low time at ss.
Xbp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fan-out of about four into the last stage
Xbn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet
Xop div_out xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; rises through 22 fF in about 50 ps at ss
Xon div_out xb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; half the pfet

* Defined state while disabled
* The squarer parks clk low with en low, which leaves q1b and q2 floating. Pull both
* high so that every static gate has a rail on its input and the counter starts from 10.
Xe1 q1b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only leakage to beat
Xe2 q2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only leakage to beat

* Wiring, estimate
Cclk clk vss 3f $ about 25 um of metal1 along the clocked devices
Cq1b q1b vss 0.5f
Cq2 q2 vss 0.5f
Cq2b q2b vss 0.5f
Cr r vss 0.5f
Cn1 n1 vss 0.5f
Cn2 n2 vss 0.5f
Cx x vss 0.5f
Cout div_out vss 2f $ about 15 um of metal2 to the cell edge
.ends foretune_div15
