* Foretune cascoded mirror

.subckt foretune_mirror vdd vss en iref i1 ib s1 s2 vbn

* Enable inversion
Xinven en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1 $ light load on en
Xbufen enb vss vss vdd vdd enk sky130_fd_sc_hd__inv_1 $ keeps the RC off the en pin

* Cascode gate bias
* An L=0.22 cascode's Vsg plus the room the units need is more than the
* unit Vsg, so the cascode gates sit on their own line vc below iref. Pv at
* four times the unit density sets vc and holds the units 0.25 to 0.39 V
* from vdd across the corners. Ns gets its own copy of the reference,
* because the bias output devices on iref would leave saturation at vc.
XPk nk iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a unit, about 15 uA
XNk nk nk vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode for Ns
XNs vc nk vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Nk copy, 0.1 V Vdsat at ss and 0 C
XPv vc vc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.9 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit L so vc tracks the unit threshold
XCcas vc vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, grounds vc at the carrier

* PMOS units, interdigitated
* Each unit is two fingers around one drain stripe, and the cascodes of a
* branch share their stripes in a row of their own. Both keep junction
* capacitance off x1 and i1.
XPmin x0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ input unit
XPcin iref vc x0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input cascode
XPm1_1 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit, 18 um2 at gm/Id 9, 17 units for 510 uA, 306 um2 a branch
XPc1_1 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, L=0.22 gives the most gm*ro for its Vsg
XPm1_2 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_2 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_3 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_3 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_4 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_4 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_5 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_5 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_6 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_6 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_13 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_13 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_7 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_7 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_8 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_8 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_9 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_9 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_10 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_10 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_11 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_11 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_12 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_12 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_14 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_14 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_15 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_15 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_16 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_16 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode
XPm1_17 x1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ i1 unit
XPc1_17 i1 vc x1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ i1 cascode

* Stage-current hop
* Every stage copy differs from i1 by this branch and the NMOS diode, so
* each is 16 units as four strings of four, 0.3 % sigma where one unit gave
* 1.3 %. A string carries less than its equivalent single device, the
* PMOS string by 8 % and the NMOS one by 18 %, so the id units are
* narrowed until the source copies land at one unit each at tt. Each
* string unit is one finger, which keeps the string's inner nodes small.
XPmd1_1 xd1_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit, W=19 puts 26 uA through the diode so its copies carry 30 uA
XPmd1_2 xd1_2 iref xd1_1 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd1_3 xd1_3 iref xd1_2 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd1_4 xd iref xd1_3 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd2_1 xd2_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd2_2 xd2_2 iref xd2_1 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd2_3 xd2_3 iref xd2_2 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd2_4 xd iref xd2_3 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd3_1 xd3_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd3_2 xd3_2 iref xd3_1 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd3_3 xd3_3 iref xd3_2 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd3_4 xd iref xd3_3 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd4_1 xd4_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd4_2 xd4_2 iref xd4_1 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd4_3 xd4_3 iref xd4_2 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPmd4_4 xd iref xd4_3 vdd sky130_fd_pr__pfet_01v8 w=19 l=0.9 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ id unit
XPcd vbn vc xd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ id cascode

* Gate bias chain current
* Four strings of four like the hop, its units 22.5 um wide to give back
* what a string of one-finger units loses against the two-finger input
* unit, and left without a cascode so that ib keeps 0.2 V of room at 1.62 V.
XPmb1_1 xb1_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit, 30 uA for the gate bias chain
XPmb1_2 xb1_2 iref xb1_1 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb1_3 xb1_3 iref xb1_2 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb1_4 ib iref xb1_3 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb2_1 xb2_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb2_2 xb2_2 iref xb2_1 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb2_3 xb2_3 iref xb2_2 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb2_4 ib iref xb2_3 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb3_1 xb3_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb3_2 xb3_2 iref xb3_1 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb3_3 xb3_3 iref xb3_2 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb3_4 ib iref xb3_3 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb4_1 xb4_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb4_2 xb4_2 iref xb4_1 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb4_3 xb4_3 iref xb4_2 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit
XPmb4_4 ib iref xb4_3 vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.9 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ib unit

* Park while disabled
XPpark iref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate line only
XPvpark vc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate line only
XNkpark nk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate line only

* Start boost
* The input diode alone would charge the 7 pF on iref with a time constant
* near 30 ns. For 15 to 25 ns after en rises, replica diodes are tied to iref
* and vc and pulled down hard, so both lines land near their working
* voltages and the input diode and Pv settle the rest. A supply ramp gives
* no pulse and needs none.
XRd enk td vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 56 kohm, with Cd sets the pulse
XCd td vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, long enough to move the 7 pF on iref
Xtdi td vss vss vdd vdd tdb sky130_fd_sc_hd__inv_1 $ minimum
Xbsn en tdb vss vss vdd vdd bstb sky130_fd_sc_hd__nand2_1 $ minimum
Xbsi bstb vss vss vdd vdd bst sky130_fd_sc_hd__inv_2 $ drives the switch and pull-down gates
XPr1 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L lands iref near the unit Vsg
XPr2 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr3 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr4 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr5 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr6 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr7 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr8 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr9 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr10 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr11 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr12 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr13 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr14 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr15 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XPr16 rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.9 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica diode, unit L
XNsw rep bst iref vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.1 to 0.4 kohm, so that the 7 pF on iref follows the replica within the pulse
XNbs rep bst vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 860 uA at tt, near 32 units of 30 uA
XPrpark rep bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parks the replica node
XPrc repc repc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight Pv in one, replica of vc
XNsc repc bst vc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Nsw copy for vc
XNbc repc bst vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 320 uA at tt, lands vc a little low
XPrcpark repc bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parks the vc replica

* Stage current sources
* Both stages copy one diode, so only their own 160 to 240 um2 sets the
* stage-to-stage mismatch. s1 and s2 sit near 0.3 V, 0.1 V above the edge
* of saturation. The diode is 16 source units as four strings of four.
XNd1_1 nd1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit, the string carries id at the sink gate voltage
XNd1_2 nd1_2 vbn nd1_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd1_3 nd1_3 vbn nd1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd1_4 vbn vbn nd1_3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd2_1 nd2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd2_2 nd2_2 vbn nd2_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd2_3 nd2_3 vbn nd2_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd2_4 vbn vbn nd2_3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd3_1 nd3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd3_2 nd3_2 vbn nd3_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd3_3 nd3_3 vbn nd3_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd3_4 vbn vbn nd3_3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd4_1 nd4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd4_2 nd4_2 vbn nd4_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd4_3 nd4_3 vbn nd4_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNd4_4 vbn vbn nd4_3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source unit
XNs1_0 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit, 16 give 480 uA
XNs2_0 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit, 24 give 720 uA
XNs1_1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_1 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_2 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_3 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_3 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_4 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_4 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_5 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_5 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_6 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_6 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_7 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_7 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_8 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_8 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_9 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_9 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_10 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_10 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_11 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_11 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_12 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_12 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_13 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_13 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_14 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_14 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs1_15 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-1 unit
XNs2_15 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_16 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_17 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_18 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_19 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_20 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_21 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_22 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNs2_23 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stage-2 unit
XNbpark vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate line only
XNbst x1 bst vbn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the i1 units charge the 4.5 pF of source gates during the boost, from x1 so that the switch keeps its junction off i1

.ends foretune_mirror
