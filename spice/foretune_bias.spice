* Foretune bias reference

.subckt foretune_bias vdd vss en iref ready

* Enable inversion
Xinven en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1 $ light load on en

* PMOS mirror, 3:1
* Each finger sits under a short-L cascode on the same gate. Its threshold is
* about 0.3 V lower, which holds every finger's drain at the same voltage
* and keeps the supply out of the 3:1 ratio.
XP1a y1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA finger, L=0.5 keeps pb above 0.5 V at ss
XPC1a vcn pb y1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short L for the lower Vt
XP1b y1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
XPC1b vcn pb y1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same cascode
XP1c y1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
XPC1c vcn pb y1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same cascode
XP2 y2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
XPC2 pb pb y2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same cascode, diode

* Reference branch
* The drop on Rc lifts the cascode gate vcn so that M1 and M2 both sit near
* 0.23 V drain voltage. Their L=0.15 output conductance would otherwise move
* the current with the supply.
XRc vcn g vss sky130_fd_pr__res_high_po w=1.41 l=32 $ 30 uA x 7.7 kohm
XNC1 g vcn d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, longer L for low DIBL
XM1 d1 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger, the density reference

* Degenerated branch
* Eight fingers at a third of the current give a density ratio of 24. The
* wider ratio lowers the share of M1's own mismatch in the current.
XNC2a pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy, tracks M2 density
XM2a d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2b pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2b d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2c pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2c d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2d pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2d d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2e pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2e d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2f pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2f d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2g pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2g d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XNC2h pb vcn d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NC1 copy
XM2h d2 g sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit finger
XR sr vss vss sky130_fd_pr__res_high_po w=1.41 l=69.3 $ sets 30 uA at tt, 27 C

* Reference output
* The output is copied from the PMOS side into larger NMOS devices. A copy
* of M1 itself would add its 11 mV threshold sigma to every sample.
XP3 y3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger, 10 uA
XPC3 gr pb y3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same cascode
XNr gr gr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 9 um2, small enough to charge in 20 ns, W/L of 4 so the copies stay saturated with iref 0.2 V above ground
XNoa iref gr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Nr copy, three give one unit
XNob iref gr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Nr copy
XNoc iref gr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Nr copy

* Park while disabled
XPpark pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate line only
XNpark g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, vcn follows through Rc
XNrpark gr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate line only

* Start-up
* s is high only while vcn and g are both low, and then pulls pb down. The
* long Pst2 stays below threshold with vcn at its working level, so the
* branch draws no current once the reference runs.
XPst1 sx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, enable gate
XPst2 s vcn sx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak and high Vt
XNst s g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outpulls Pst2
XNsp s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parks s low
XMs pb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tens of uA is enough

* Ready timer
* A gate capacitor rather than MIM keeps the delay inside 60 to 100 ns,
* because the MIM corners would add +-20% on top of the reference spread.
XPrd rc pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eighth finger, about 1.3 uA
XCrd vss rc vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate capacitor, about 0.4 pF
XNrd rc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset
Xrd1 rc vss vss vdd vdd rd1 sky130_fd_sc_hd__inv_1 $ minimum load on rc
Xrd2 rd1 vss vss vdd vdd rd2 sky130_fd_sc_hd__inv_1 $ gain stage
Xrd3 rd2 vss vss vdd vdd rd3 sky130_fd_sc_hd__inv_1 $ gain stage
Xrd4 rd3 vss vss vdd vdd rd4 sky130_fd_sc_hd__inv_2 $ taper
Xrd5 rd4 vss vss vdd vdd rd5 sky130_fd_sc_hd__inv_4 $ taper
Xrd6 rd5 vss vss vdd vdd ready sky130_fd_sc_hd__inv_8 $ under 80 ps into 20 fF at ss

.ends foretune_bias
