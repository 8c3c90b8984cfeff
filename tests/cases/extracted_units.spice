* cell, extracted by Magic
.subckt cell vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.9 ps=7
+ w=2 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=12.5 ps=90 w=2 l=1
X4 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X6 in vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 vdd out vss sky130_fd_pr__res_high_po_0p69 l=53
Cw0 in vss 1.5e-15
Cw1 in out 2e-16
.ends cell
