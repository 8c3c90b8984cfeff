.subckt bias vdd vss iref speed vpb vpc vnb vnc

* REFERENCE DIODE
XMref iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA a unit from the 10 uA iref
* The reference diode's noise reaches every stage at 4.5 times its current, and the steered
* reference sinks turn its part on vnb into a differential error, so iref and vnb carry large capacitors.
XCref iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  $ 1.8 pF

* MASTER CURRENT
XMlow vpb iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 9 uA, always on; 8 units, because its vds of 0.9 V gives each 12% more than the diode
XMhigh nhigh iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 27 uA more in fast mode
XSspeed vpb speed nhigh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so its drop is a few mV

* PMOS SOURCE GATE
* The diodes here are cascoded like the devices they feed, so each copy sees its own vds.
XPpb pbx vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 9 uA a unit in fast mode, as in the stages
XPpbc vpb vpc pbx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stage cascode unit
XCpb vpb vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1  $ holds vpb against kickback from 14 stages

* NMOS SINK GATE
XPnb pnx vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 36 uA copy
XPnbc vnb vpc pnx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbc vnb vnc nbx vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as the reference step cascode
XMnb nbx vnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same unit as the stage mirrors
XCnb vnb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  $ 1.8 pF, sets the sinks' share of bias noise and holds vnb against kickback

* NMOS CASCODE GATE
* Half of the diode's current comes from iref at both speeds. On a quartered current the
* diode would drop vnc by 0.15 V, while the cascodes' own gate-source voltage falls by about
* 0.06 V, and the held mirrors would leave saturation in low-power mode.
XMnk pnk iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 9 uA at both speeds
XPnk pnk pnk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPnk2 vnc pnk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4.5 uA fixed
XPnc vnc vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4.5 uA fast, 1.1 uA low power
XMnc vnc vnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ weak diode, 0.98 V at tt fast and 0.89 V low power
XCnc vnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1  $ cascode gates see the switching outputs

* PMOS CASCODE GATE
XMpc vpc vnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 9 uA
XPpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak diode, leaves about 0.4 V on the source units
XCpc vpc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1  $ cascode gates see the switching outputs
.ends bias
