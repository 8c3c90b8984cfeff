.subckt cell vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 ad=0.686667 pd=5.38667 as=0.486667 ps=3.72
X4 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
X6 in vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 vdd out vss sky130_fd_pr__res_high_po_0p69 l=53
Cw0 in vss 1.5e-15
Cw1 in out 2e-16
.ends
