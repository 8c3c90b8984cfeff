count: three buffers and one inverter
.include count_cells.spice
Vdd vdd 0 1.8
Xa vdd 0 in one buffer
Xb vdd 0 one two buffer
Xc vdd 0 two three buffer
Xd vdd 0 three four inverter
XMload four four 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.end
