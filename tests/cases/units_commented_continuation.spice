XM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 $ four units
+ mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 $ three units
+ m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
