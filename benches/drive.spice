* Bench drivers for en and code

* Kit inverter pair with 1 kohm series, as the pins are driven on chip
* The source edge is shaped by the first inverter to about 100 ps
.subckt pin_drive in out vdd vss
X1 in vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
X2 mid vss vss vdd vdd drv sky130_fd_sc_hd__inv_1
Rs drv out 1k
.ends pin_drive
