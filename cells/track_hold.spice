.subckt track_hold vdd vss vinp vinn track holdp holdn

* SWITCHES
* No dummy: the pedestal is about -15 mV of common mode, and its differential
* part a linear gain error near 0.6% that calibration removes.
XSp vinp track holdp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.5 kohm at tt
XSn vinn track holdn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD CAPACITORS
XCp holdp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1  $ 100 fF, kT/C about 0.14 LSB with the V/I gates
XCn holdn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
.ends track_hold
