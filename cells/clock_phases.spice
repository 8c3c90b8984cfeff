.subckt clock_phases vdd vss clk track_th track_odd track_even latch_odd latch_even

* CLOCK INPUT
XMp1 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fans out to three gates
XMn1 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fans out to three gates
XMp2 clk_buffered clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives one gate
XMn2 clk_buffered clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives one gate

* NON-OVERLAP CORE
* The feedback input sits on the pmos next to the output, since it arrives last.
XMp3 odd_stack clk_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair, slow rise widens the gap
XMp4 odd_set track_even odd_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long device widens the gap
XMn3 odd_set clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parallel pull-down, light load
XMn4 odd_set track_even vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parallel pull-down, light load
XMp5 even_stack clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair, slow rise widens the gap
XMp6 even_set track_odd even_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long device widens the gap
XMn5 even_set clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parallel pull-down, light load
XMn6 even_set track_odd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ parallel pull-down, light load

* ODD PHASE DRIVER
XMp7 odd_stage1 odd_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper step
XMn7 odd_stage1 odd_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ also starts the latch reset
XMp8 odd_stage2 odd_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slow rise delays track rise only
XMn8 odd_stage2 odd_stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ taper step
XMp9 odd_stage3 odd_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper step
XMn9 odd_stage3 odd_stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slow fall delays track rise only
XMp10 track_odd odd_stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 115 fF of wire and switch gates
XMn10 track_odd odd_stage3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 115 fF of wire and switch gates

* EVEN PHASE DRIVER
XMp11 even_stage1 even_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper step
XMn11 even_stage1 even_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ also starts the latch reset
XMp12 even_stage2 even_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slow rise delays track rise only
XMn12 even_stage2 even_stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ taper step
XMp13 even_stage3 even_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper step
XMn13 even_stage3 even_stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slow fall delays track rise only
XMp14 track_even even_stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 115 fF of wire and switch gates
XMn14 track_even even_stage3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 115 fF of wire and switch gates

* ODD LATCH ENABLE
* The rise waits for the delay pair. The fall follows odd_stage1, so it lands after track_even
* has fallen and one stage ahead of track_odd rising.
XMp15 odd_delay1 odd_stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ untimed edge
XMn15 odd_delay1 odd_stage3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ carries the track_th gate as well
XMp16 odd_delay2 odd_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ slow rise sets the latch delay
XMn16 odd_delay2 odd_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ untimed edge
XMp17 latch_odd_bar odd_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast reset edge
XMp18 latch_odd_bar odd_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ only holds the level
XMn17 latch_odd_bar odd_stage1 odd_latch_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair, sets the latch delay
XMn18 odd_latch_stack odd_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair, sets the latch delay
XMp19 latch_odd latch_odd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ seven comparators (about 6 fF each) and 100 fF of wire
XMn19 latch_odd latch_odd_bar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ fast reset of that load

* EVEN LATCH ENABLE
XMp20 even_delay1 even_stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ untimed edge
XMn20 even_delay1 even_stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ sets the latch delay
XMp21 even_delay2 even_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ slow rise sets the latch delay
XMn21 even_delay2 even_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ untimed edge
XMp22 latch_even_bar even_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast reset edge
XMp23 latch_even_bar even_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ only holds the level
XMn22 latch_even_bar even_stage1 even_latch_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair, sets the latch delay
XMn23 even_latch_stack even_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair, sets the latch delay
XMp24 latch_even latch_even_bar vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ seven comparators (about 6 fF each) and 100 fF of wire
XMn24 latch_even latch_even_bar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ fast reset of that load

* FRONT-END TRACK
* Gated by odd_delay1 so that tracking cannot start before track_odd is low.
XMp25 sample_stack clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, slow rise keeps track_odd ahead
XMp26 sample_set odd_delay1 sample_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, slow rise keeps track_odd ahead
XMn25 sample_set clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ starts the sampling edge
XMn26 sample_set odd_delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ untimed edge
XMp27 sample_bar sample_set vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ fast rise into the final stage
XMn27 sample_bar sample_set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ slow fall delays the track edge only
XMp28 track_th sample_bar vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ two 5u switches and wire, 115 fF
XMn28 track_th sample_bar vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ fall below 100 ps, it is the sampling edge

.ends clock_phases
