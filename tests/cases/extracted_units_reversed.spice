* cell, extracted by Magic
.subckt cell vdd vss in out
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.9 ps=7 w=2 l=1
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends cell
