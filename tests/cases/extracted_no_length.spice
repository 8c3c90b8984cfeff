* cell, extracted by Magic
.subckt cell vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2
.ends cell
