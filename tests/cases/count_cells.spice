.subckt inverter vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inverter
.subckt buffer vdd vss a y
X1 vdd vss a mid inverter
X2 vdd vss mid y inverter
XM3 y
+ y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4
XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends buffer
