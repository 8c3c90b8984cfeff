.subckt stage vdd vss inp inn outp outn track sensep sensen steerp steerpb steern steernb vpb vpc vnb vnc

* INPUT DIODES
XM1p dm1p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 units at 9 uA, LVT so the switch passes its gate at ss_cold
XM1n dm1n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1p inp vnc dm1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds M1 at the vds of M2
XMc1n inn vnc dm1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD SWITCHES AND CAPACITORS
XSp inp track g2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.61 kohm at ss_hot with the diode at I_B, 0.23/gm1
XSn inn track g2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDp g2p trackb g2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half-size dummy takes back the switch's charge
XDn g2n trackb g2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XChp g2p vss sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0  $ 0.13 pF, as much as settling at ss_hot allows with the drawn wiring
XChn g2n vss sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
XIp trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives only the two dummies
XIn trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* HELD MIRRORS, OUTPUTS CROSSED
XM2p dm2p g2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units against 5, gain 1.6
XM2n dm2n g2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2p outn vnc dm2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same density as the input cascode
XMc2n outp vnc dm2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE COPIES
XMcp dcp g2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 0.2 of each input side
XMcn dcn g2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMccp gcm vnc dcp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMccn gcm vnc dcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd dpd gcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.4 CM_in into two units
XPdc gcm vpc dpd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the vds of the output units

* COMPARATOR COPIES
XMsp dsp g2p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=4.4 m=4 mult=4 ad=0.39 as=0.39 pd=3.28 ps=3.28  $ 23.8 um2 on each hold gate, 7.4 uA at tt in fast mode
XMsn dsn g2n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=4.4 m=4 mult=4 ad=0.39 as=0.39 pd=3.28 ps=3.28
XMscp sensep vnc dsp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ keeps the sense swing off the hold gate
XMscn sensen vnc dsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SOURCES
XPfp spp vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fixed 1.4 I_B
XPfn spn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcmp spp gcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 x 0.4 CM_in, cancels the 1.6 CM_in drawn by M2
XPcmn spn gcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcp outp vpc spp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 15 units at 9 uA
XPcn outn vpc spn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE STEP
* Two halves of I_ref, each with a complementary switch pair. In reset half a goes to outp and
* half b to outn, so the next diodes never starve; a decision sends both halves to one side.
XMra dra vnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of I_ref, 0.4 I_B in 2 units
XMrb drb vnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrca cra vnc dra vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ standard threshold: an LVT cascode left the sink 0.18 V spare and itself none at ss_hot
XMrcb crb vnc drb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSap outp steerp cra vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ 18 uA with a few mV across
XSan outn steerpb cra vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSbn outn steern crb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSbp outp steernb crb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends stage
