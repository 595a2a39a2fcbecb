* Foretune sustaining amplifier

.subckt foretune_amp vdd vss ready res fb_in fb_out ib s1 s2

* Each MIM has its gate side first, on the top plate, because the bottom
* plate carries the capacitance to the substrate.

* Stage 1, cascoded, drain on the resonator
* The current is set by the long source below s1 in the mirror, and the
* bypass on s1 holds the mean current when the gate swings hard.
XM1 dx g1 s1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=12.64 ps=14.22 ; 16 unit fingers at 30 uA, the reference density so gm follows 1/R
XMC res ib dx vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=12.64 ps=14.22 ; cascode keeps the stage-1 output resistance off the tank
XCs1 s1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=47.4 ps=50.3 ; 1 pF, bypasses s1 at fp and leaves gm a high-pass against the low-frequency crossing

* DC hold of res
* The trim sinks what i1 delivers beyond stage 1, about 30 uA, and so sets
* res near 0.9 V. Its gate sees res through a low-pass corner near
* 250 MHz, which keeps the servo stable and leaves it almost reactive at fp.
XMtrim res gt vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; long, so its drain conductance stays off the tank, and narrow, so res sits near 0.9 V with room for the carrier below
XRt res gt vss sky130_fd_pr__res_high_po w=0.35 l=105 ; about 100 kohm, light load on the tank

* Stage 2, AC-coupled from res
XCc2 g2 res sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF, about three times the stage-2 gate with Miller
XRg2 g2 nb vss sky130_fd_pr__res_high_po w=0.35 l=54 ; about 50 kohm, corner near 15 MHz and 2 % of the code-63 tank
XM2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=18.96 ps=20.54 ; 24 unit fingers at 30 uA, stage 1 loads it with its gate
XMC2 fb_out ib d2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=18.96 ps=20.54 ; cascode takes the Miller load off res
XCs2 s2 vdd s2 vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=71.1 ps=74 ; 1.5 pF, scaled with the stage-2 current
XR2 vdd fb_out vss sky130_fd_pr__res_high_po w=1.41 l=2.5 ; about 810 ohm, 0.6 V drop at 720 uA

* Gate bias
* nb sits one unit VGS above sr, and sr carries ib through Rb, so s1 and s2
* land at ib*Rb. Both follow 1/R, which keeps that drop fixed.
XMr1 nb nb sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit finger at ib, the stage density
XRb sr vss vss sky130_fd_pr__res_high_po w=1 l=30.8 ; 10 kohm, 0.3 V at 30 uA
XRx ib nb vss sky130_fd_pr__res_high_po w=1 l=22.5 ; 7.3 kohm, lifts the cascode gate 0.22 V above nb
XCb vss nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=22.9 ps=31.6 ; about 1.4 pF, grounds the shunt ends at the low-frequency crossing and lets nb settle in 20 ns through Mr1 and Rb
XCcn vss ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=3 ad=5.8 as=5.8 pd=15.6 ps=13.2 ; about 1 pF, holds the cascode gate at fp and stays small so that ib settles soon after ready

* Coupling from fb_in to stage 1
XCc g1 fb_in sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, sets the loop gain at the low-frequency crossing
XRc g1 nb vss sky130_fd_pr__res_high_po w=1.41 l=1.97 ; about 900 ohm, high-pass corner near 0.9 GHz, for gain at fp; the low-frequency crossing reaches 0.56 at the locked corners and 0.60 at ss, 1.98 V

* Amplitude regulation
* Mq rests in weak inversion at half the Mqr diode's 2 uA, so its mean
* current grows steeply with the carrier on its gate while its rest current
* stays put over temperature. Px returns 50 times that current into s2,
* which takes it from M2 out of the fixed stage-2 current until the loop
* gain is one.
XCq gq res sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 ; 45 fF against about 20 fF of gate and wiring, passes two thirds of the swing
XRq gq gtap vss sky130_fd_pr__res_high_po w=0.35 l=215 ; about 200 kohm, DC bias only
XRq1 nb gtap vss sky130_fd_pr__res_high_po w=0.35 l=232 ; about 215 kohm, 2 uA into Mqr
XMqr gtap gtap s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.64 pd=13.16 ps=18.32 ; twice Mq, sets its rest current near 1 uA
XMq vp gq s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 ; wide and short, so it stays in weak inversion up to 0.2 V of carrier on its gate
XPq vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode at Px's density
XPx s2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3 nf=5 ad=6.96 as=8.7 pd=23.9 ps=28.9 ; 50 times Pq, 10 to 45 uA at rest, up to 650 uA into s2

* Pre-charge of the bias node while ready is low
Xpre res ready nb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lets i1 charge the bypass gates in tens of ns, and a pfet so that nb reaches res rather than a threshold below the gate

* Start-up kick on the ready edge
Xinv_n readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on ready
Xinv_p readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet, light load on ready
Xkick_n kick readyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; edge well under 100 ps into the kick capacitor
Xkick_p kick readyb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet, holds the kick node high before ready
XCk g1 kick sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; 11 fF, small against the coupling so the divider keeps its gain

.ends foretune_amp
