.subckt transconductor vdd vss holdp holdn outp outn speed vpb

* SPEED INVERTER
XIp speedb speed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
XIn speedb speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* TAILS
XTp sp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 bias units, 45 uA fast
XTn sn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 bias units, 45 uA fast

* PAIR, DRAINS CROSSED
* Raising holdp cuts the current of XPp, so its drain goes to outn.
* The wells sit on vdd. The body effect lifts the threshold most where the source sits
* lowest, which keeps the pair in saturation against stage 1's input diode, and
* L = 0.9 um adds to it. The width then sets the tails' headroom at ss_cold.
XPp outn holdp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.9 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ balances the drain margin at fs_highv_hot against the tails at ss_cold
XPn outp holdn sn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.9 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEGENERATION
XRlow sp sn vss sky130_fd_pr__res_high_po_0p69 l=80  $ 38 kohm, alone in low power
XRfp sp fp vss sky130_fd_pr__res_high_po_0p69 l=9  $ 4.8 kohm, fast branch half, Gm 152 uS at tt
XRfn sn fn vss sky130_fd_pr__res_high_po_0p69 l=9

* FAST-MODE SWITCH
* Two halves with a shared well on the mid node: no body effect while on,
* and back-to-back well junctions while off.
XSfp fp speedb fm fm sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.4 kohm for the pair at tt
XSfn fn speedb fm fm sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.4 kohm for the pair at tt
.ends transconductor
