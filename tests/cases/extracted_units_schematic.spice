.subckt other in out
XMn out in out out sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends other
.subckt cell vdd vss in out
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XX4 in vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cell
