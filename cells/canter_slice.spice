* canter_slice top level, written by tools/top_netlist.py: blocks and estimated wire loads only
.subckt canter_slice vdd vss vinp vinn clk iref speed b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 resp resn

* SUPPLY MONITORS
* Zero-volt sources give each group of blocks its own supply current.
Vsup_clock vdd vdd_clock 0
Vsup_bias vdd vdd_bias 0
Vsup_track_hold vdd vdd_track_hold 0
Vsup_transconductor vdd vdd_transconductor 0
Vsup_stages vdd vdd_stages 0
Vsup_comparators vdd vdd_comparators 0

* CLOCKS AND BIAS
Xclock vdd_clock vss clk track_th track_odd track_even latch_odd latch_even clock_phases
Xbias vdd_bias vss iref speed vpb vpc vnb vnc bias

* FRONT END
Xth vdd_track_hold vss vinp vinn track_th holdp holdn track_hold
Xvi vdd_transconductor vss holdp holdn r1p_w r1n_w speed vpb transconductor
Vmon1p r1p_w r1p 0
Vmon1n r1n_w r1n 0

* PIPELINE
* Zero-volt monitors on each stage input let the benches read the residue currents.
Xstage1 vdd_stages vss r1p r1n r2p_w r2n_w track_odd sense1p sense1n steer1p steer1pb steer1n steer1nb vpb vpc vnb vnc stage
Xcomp1 vdd_comparators vss sense1p sense1n latch_odd speed steer1p steer1pb steer1n steer1nb b13 b13_b comparator
Vmon2p r2p_w r2p 0
Vmon2n r2n_w r2n 0
Xstage2 vdd_stages vss r2p r2n r3p_w r3n_w track_even sense2p sense2n steer2p steer2pb steer2n steer2nb vpb vpc vnb vnc stage
Xcomp2 vdd_comparators vss sense2p sense2n latch_even speed steer2p steer2pb steer2n steer2nb b12 b12_b comparator
Vmon3p r3p_w r3p 0
Vmon3n r3n_w r3n 0
Xstage3 vdd_stages vss r3p r3n r4p_w r4n_w track_odd sense3p sense3n steer3p steer3pb steer3n steer3nb vpb vpc vnb vnc stage
Xcomp3 vdd_comparators vss sense3p sense3n latch_odd speed steer3p steer3pb steer3n steer3nb b11 b11_b comparator
Vmon4p r4p_w r4p 0
Vmon4n r4n_w r4n 0
Xstage4 vdd_stages vss r4p r4n r5p_w r5n_w track_even sense4p sense4n steer4p steer4pb steer4n steer4nb vpb vpc vnb vnc stage
Xcomp4 vdd_comparators vss sense4p sense4n latch_even speed steer4p steer4pb steer4n steer4nb b10 b10_b comparator
Vmon5p r5p_w r5p 0
Vmon5n r5n_w r5n 0
Xstage5 vdd_stages vss r5p r5n r6p_w r6n_w track_odd sense5p sense5n steer5p steer5pb steer5n steer5nb vpb vpc vnb vnc stage
Xcomp5 vdd_comparators vss sense5p sense5n latch_odd speed steer5p steer5pb steer5n steer5nb b9 b9_b comparator
Vmon6p r6p_w r6p 0
Vmon6n r6n_w r6n 0
Xstage6 vdd_stages vss r6p r6n r7p_w r7n_w track_even sense6p sense6n steer6p steer6pb steer6n steer6nb vpb vpc vnb vnc stage
Xcomp6 vdd_comparators vss sense6p sense6n latch_even speed steer6p steer6pb steer6n steer6nb b8 b8_b comparator
Vmon7p r7p_w r7p 0
Vmon7n r7n_w r7n 0
Xstage7 vdd_stages vss r7p r7n r8p_w r8n_w track_odd sense7p sense7n steer7p steer7pb steer7n steer7nb vpb vpc vnb vnc stage
Xcomp7 vdd_comparators vss sense7p sense7n latch_odd speed steer7p steer7pb steer7n steer7nb b7 b7_b comparator
Vmon8p r8p_w r8p 0
Vmon8n r8n_w r8n 0
Xstage8 vdd_stages vss r8p r8n r9p_w r9n_w track_even sense8p sense8n steer8p steer8pb steer8n steer8nb vpb vpc vnb vnc stage
Xcomp8 vdd_comparators vss sense8p sense8n latch_even speed steer8p steer8pb steer8n steer8nb b6 b6_b comparator
Vmon9p r9p_w r9p 0
Vmon9n r9n_w r9n 0
Xstage9 vdd_stages vss r9p r9n r10p_w r10n_w track_odd sense9p sense9n steer9p steer9pb steer9n steer9nb vpb vpc vnb vnc stage
Xcomp9 vdd_comparators vss sense9p sense9n latch_odd speed steer9p steer9pb steer9n steer9nb b5 b5_b comparator
Vmon10p r10p_w r10p 0
Vmon10n r10n_w r10n 0
Xstage10 vdd_stages vss r10p r10n r11p_w r11n_w track_even sense10p sense10n steer10p steer10pb steer10n steer10nb vpb vpc vnb vnc stage
Xcomp10 vdd_comparators vss sense10p sense10n latch_even speed steer10p steer10pb steer10n steer10nb b4 b4_b comparator
Vmon11p r11p_w r11p 0
Vmon11n r11n_w r11n 0
Xstage11 vdd_stages vss r11p r11n r12p_w r12n_w track_odd sense11p sense11n steer11p steer11pb steer11n steer11nb vpb vpc vnb vnc stage
Xcomp11 vdd_comparators vss sense11p sense11n latch_odd speed steer11p steer11pb steer11n steer11nb b3 b3_b comparator
Vmon12p r12p_w r12p 0
Vmon12n r12n_w r12n 0
Xstage12 vdd_stages vss r12p r12n r13p_w r13n_w track_even sense12p sense12n steer12p steer12pb steer12n steer12nb vpb vpc vnb vnc stage
Xcomp12 vdd_comparators vss sense12p sense12n latch_even speed steer12p steer12pb steer12n steer12nb b2 b2_b comparator
Vmon13p r13p_w r13p 0
Vmon13n r13n_w r13n 0
Xstage13 vdd_stages vss r13p r13n r14p_w r14n_w track_odd sense13p sense13n steer13p steer13pb steer13n steer13nb vpb vpc vnb vnc stage
Xcomp13 vdd_comparators vss sense13p sense13n latch_odd speed steer13p steer13pb steer13n steer13nb b1 b1_b comparator
Vmon14p r14p_w r14p 0
Vmon14n r14n_w r14n 0
Xstage14 vdd_stages vss r14p r14n resp resn track_even sense14p sense14n steer14p steer14pb steer14n steer14nb vpb vpc vnb vnc stage
Xcomp14 vdd_comparators vss sense14p sense14n latch_even speed steer14p steer14pb steer14n steer14nb b0 b0_b comparator

* WIRE LOADS
Cw_track_th track_th vss 100f
Cw_track_odd track_odd vss 100f
Cw_track_even track_even vss 100f
Cw_latch_odd latch_odd vss 100f
Cw_latch_even latch_even vss 100f
Cw_vpb vpb vss 100f
Cw_vpc vpc vss 100f
Cw_vnb vnb vss 100f
Cw_vnc vnc vss 100f
Cw_speed speed vss 100f
Cw_b13 b13 vss 3f
Cw_b12 b12 vss 3f
Cw_b11 b11 vss 3f
Cw_b10 b10 vss 3f
Cw_b9 b9 vss 3f
Cw_b8 b8 vss 3f
Cw_b7 b7 vss 3f
Cw_b6 b6 vss 3f
Cw_b5 b5 vss 3f
Cw_b4 b4 vss 3f
Cw_b3 b3 vss 3f
Cw_b2 b2 vss 3f
Cw_b1 b1 vss 3f
Cw_b0 b0 vss 3f
* Hold nets, 40 um estimated
Cw_holdp holdp vss 4.0f
Cw_holdn holdn vss 4.0f
* V/I to stage 1, 50 um estimated
Cw_r1p r1p_w vss 5.0f
Cw_r1n r1n_w vss 5.0f
.ends canter_slice
