* Foretune tuning bank

* Unit cell
.subckt foretune_bank_unit top gate lift vdd vss
XC top plate sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF typical, sized for span at cap-low once the plate's 2 fF of drawn parasitics are counted
XS plate gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 230 ohm at ss 85 C 1.62 V, Ron w C 0.036 at cap-high, over the plan's 0.03 because an off switch's fF costs 10 ppm of span at cap-low; one shared drain
XL vdd lift plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower on the inverted gate, off while the switch is on, lifts a released plate within a few hundred ns and then sits in weak inversion far below 2 uS
.ends foretune_bank_unit

* Gate driver, code AND en
* The last nfet keeps a bit's off gates at AC ground at fp, because their overlap
* capacitance turns any resistance left in the gate line into tank loss.
.subckt foretune_bank_driver code en gate lift vdd vss wna=0.42 wpa=0.84 wnb=0.42 wpb=0.84 wn=2 wp=1 nf=2
XNP1 nand code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives stage A, at most 10 fF
XNP2 nand en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNP1
XNN1 nand code mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ series pair, as strong as XNP1
XNN2 mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 $ as XNN1
XAN na nand vss vss sky130_fd_pr__nfet_01v8 w={wna} l=0.15 ad={wna*0.29} as={wna*0.29} pd={2*wna+0.58} ps={2*wna+0.58} $ sized for stage B's input
XAP na nand vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*wpa+0.58} ps={2*wpa+0.58} $ twice the nfet, equal edges
XBN lift na vss vss sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 ad={wnb*0.29} as={wnb*0.29} pd={2*wnb+0.58} ps={2*wnb+0.58} $ a quarter to an eighth of the last stage
XBP lift na vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*wpb+0.58} ps={2*wpb+0.58} $ twice the nfet, equal edges
XFN gate lift vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={wn*0.145} as={wn*0.145+wn*0.29/nf} pd={wn+0.29*nf} ps={wn+0.29*nf+2*wn/nf+0.58} $ about 600 ohm times the bit's unit count at ss 85 C
XFP gate lift vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={wp*0.145} as={wp*0.145+wp*0.29/nf} pd={wp+0.29*nf} ps={wp+0.29*nf+2*wp/nf+0.58} $ sets only the turn-on edge, under 0.2 ns
.ends foretune_bank_driver

.subckt foretune_bank vdd vss en top code0 code1 code2 code3 code4 code5

* Bit drivers
XD0 code0 en gate0 lift0 vdd vss foretune_bank_driver wn=2 wp=1 nf=1 $ one gate
XD1 code1 en gate1 lift1 vdd vss foretune_bank_driver wnb=0.5 wpb=1 wn=4 wp=2 nf=1 $ two gates
XD2 code2 en gate2 lift2 vdd vss foretune_bank_driver wnb=1 wpb=2 wn=8 wp=4 nf=1 $ four gates
XD3 code3 en gate3 lift3 vdd vss foretune_bank_driver wnb=2 wpb=4 wn=16 wp=8 nf=2 $ eight gates
XD4 code4 en gate4 lift4 vdd vss foretune_bank_driver wna=1 wpa=2 wnb=4 wpb=8 wn=32 wp=16 nf=2 $ 16 gates
XD5 code5 en gate5 lift5 vdd vss foretune_bank_driver wna=2 wpa=4 wnb=8 wpb=16 wn=64 wp=32 nf=4 $ 32 gates

* bit 0, 1 unit
Xb0_0 top gate0 lift0 vdd vss foretune_bank_unit

* bit 1, 2 units
Xb1_0 top gate1 lift1 vdd vss foretune_bank_unit
Xb1_1 top gate1 lift1 vdd vss foretune_bank_unit

* bit 2, 4 units
Xb2_0 top gate2 lift2 vdd vss foretune_bank_unit
Xb2_1 top gate2 lift2 vdd vss foretune_bank_unit
Xb2_2 top gate2 lift2 vdd vss foretune_bank_unit
Xb2_3 top gate2 lift2 vdd vss foretune_bank_unit

* bit 3, 8 units
Xb3_0 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_1 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_2 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_3 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_4 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_5 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_6 top gate3 lift3 vdd vss foretune_bank_unit
Xb3_7 top gate3 lift3 vdd vss foretune_bank_unit

* bit 4, 16 units
Xb4_0 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_1 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_2 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_3 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_4 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_5 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_6 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_7 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_8 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_9 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_10 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_11 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_12 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_13 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_14 top gate4 lift4 vdd vss foretune_bank_unit
Xb4_15 top gate4 lift4 vdd vss foretune_bank_unit

* bit 5, 32 units
Xb5_0 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_1 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_2 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_3 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_4 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_5 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_6 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_7 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_8 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_9 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_10 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_11 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_12 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_13 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_14 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_15 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_16 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_17 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_18 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_19 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_20 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_21 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_22 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_23 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_24 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_25 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_26 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_27 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_28 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_29 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_30 top gate5 lift5 vdd vss foretune_bank_unit
Xb5_31 top gate5 lift5 vdd vss foretune_bank_unit

* Dummy unit for the common-centroid array
XCD vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches the units, tied off
XSD vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the switch, tied off
XLD vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the follower, tied off
.ends foretune_bank
