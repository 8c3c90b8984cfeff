.subckt comparator vdd vss sensep sensen latch speed steerp steerpb steern steernb d db

* SENSE LOADS
* The copies carry a quarter of their current in low-power mode, so a resistor of three times
* the load is added in series there, and the sense nodes swing as far as in fast mode.
XRp xlp sensep vss sky130_fd_pr__res_high_po_0p35 l=64  $ 65 kohm, 0.48 V at the copies' 7.4 uA at tt in fast mode
XRn xln sensen vss sky130_fd_pr__res_high_po_0p35 l=64
XRlp vdd xlp vss sky130_fd_pr__res_high_po_0p35 l=193  $ three loads
XRln vdd xln vss sky130_fd_pr__res_high_po_0p35 l=193
XSlp xlp speedb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts the low-power resistor in fast mode
XSln xln speedb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsp speedb speed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIsn speedb speed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT SAMPLERS
* The latch inputs are sampled off the sense nodes before the tail fires, so the tail's kick
* stays on the latch's own balanced nodes and never reaches the sense wiring or the copies.
XSwp gatep latch sensep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ LVT, conducts at the 1.19 V sense level of ss_cold in fast mode
XSwn gaten latch sensen vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRE DELAY
XPf1 latchb latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNf1 latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPf2 fire latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNf2 fire latchb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* GATE LIFT
* The sampled gates follow the tail down when it fires and would starve the pair, so fire
* lifts them back by part of that step. More lift decides faster but leaves the pair less
* gain over the latch pair's offset, and the capacitance loads the sense nodes.
XCbp fire gatep fire vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS capacitor, since the vpp one has no layout in the kit; 0.5 um2 lifts the gates 135 mV at ss_hot and 154 mV at tt in fast mode
XCbn fire gaten fire vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM LATCH
XMt tail fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fires the latch, wide for a fast decision, two units to share the drain on the axis
XMip xp gaten tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2 only, since the sense nodes must settle with its gate; short for speed at low lift
XMin xn gatep tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNlp latchp latchn xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.4 um2, larger ones decide later
XNln latchn latchp xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPlp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPln latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
* Reset releases on latch, ahead of fire, so no reset current is left when the pair integrates.
XPrp latchp latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPrn latchn latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPrxp xp latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the last decision from the pair's drains
XPrxn xn latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEERING DRIVERS
* Strong pull-downs and second inverters keep the gap short between one steering switch opening
* and its partner closing, or the sink pulls its cascode out of saturation at ss_hot.
XPbp steerpb latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ light load on the latch nodes
XNbp steerpb latchn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPsp steerp steerpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNsp steerp steerpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPbn steernb latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbn steernb latchp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPsn steern steernb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNsn steern steernb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* SR LATCH
* Set and reset come from the buffered latch nodes, so both latch nodes carry one equal
* inverter load whatever state the SR latch holds.
XPd1 dn steerpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NOR of reset and db
XPd2 d db dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNd1 d steerpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNd2 d db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb1 bn steernb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NOR of set and d
XPb2 db d bn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNb1 db steernb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNb2 db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator
