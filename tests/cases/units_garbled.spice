XM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=five mult=5
