.subckt pair vdd vss a b
XM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mult=8 in a comment only
XP1 a vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ m=4 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4
XM3 b b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends pair
