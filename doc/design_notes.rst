Design notes
============

We keep here every design failure met while bringing the slice up, with its
cause and its fix, and the places where the simulations moved a number of the
architecture. Figures name the run that made them.

Failures and fixes
------------------

Currents ring point to point in transient
   The first stage_gain runs showed the stage currents oscillating from one
   timepoint to the next by up to 10 uA. The cause is trapezoidal integration
   on the diode-loaded input nodes, whose own capacitance is small. A rerun of
   the same deck with ``method=gear`` gave clean steps, so every bench now runs
   with Gear integration (``[spice]`` in ``signoff/slice.toml``, and the
   header that command benches include).

Comparator decisions with hysteresis
   The first comparator fed its SR latch straight from the regenerative nodes.
   A NAND input loads its node differently in each state of the latch, so the
   decision threshold followed the previous bit and sat near +10 uA (22% of the
   stage range, stage_gain at tt). Both latch nodes now drive one equal
   inverter each, and the SR latch (NOR form) and the steering are fed from
   those inverters. stage_gain at tt then put the threshold within 3% of the
   stage range in both speeds.

Reference step not split while the stage tracks
   The first stage steered one I_ref sink through two switches with a common
   source. In reset both were on, and the current went to whichever output sat
   lower: 34.8 uA against 1 uA at tt in the frontend_noise set-up, instead of
   18 uA to each side. The next stage's diode could then starve on a sign
   reversal. I_ref is now two equal halves, each with a complementary switch
   pair. In reset half a goes to outp and half b to outn; a decision sends both
   halves to one side. The comparator supplies both polarities of its two
   steering signals for this, so the stage and comparator ports differ from the
   architecture's (steerp, steerpb, steern, steernb in place of d, db).

Bias currents 12 to 17% high
   The first bias tree gave I_ref = 42 uA and I_B = 50 uA in stage_gain at tt.
   Its diodes sat at a vds of 0.7 to 0.9 V while the stage devices they set
   sit at 0.3 to 0.4 V, and at L = 1 um the LVT devices' output conductance
   made up the difference. The PMOS source diode and the I_ref diode are now
   cascoded like the devices they feed. The master NMOS mirror, whose drain
   sits 0.4 V above its diode, has 8 and 24 units in place of 9 and 27.
   stage_gain at tt then read I_ref = 37.9 uA and an input common mode of
   45 uA.

Settling read from the comparator copies
   The first stage_settle read the load stage's comparator copies, which carry
   the latch's swings as capacitive spikes, and reported an overshoot of
   4600%. It now reads the load stage's own output current, which follows
   what the load tracks with a gain of -1.6. The load's switch closes about
   0.5 ns after the sampling edge and kicks that current for about 0.5 ns by
   charge sharing; overshoot is read from 1.5 ns after the edge on, where the
   cascoded diode loop would ring.

Settling and residue linearity at the slow corners
   With a 0.2 pF hold capacitor, stage_settle read 16.2 ns at ss_cold and
   17.8 ns at ss_hot against 15 ns, and stage_residue 0.13 and 0.18 %FS
   against 0.1, because the residue had not settled when the next stage
   sampled it (time constant 2.4 ns at ss_hot). A 0.1 pF capacitor gave
   12.8 ns and 0.05 %FS at ss_hot. The noise estimate rises with it.

Gain fits spoiled by levels outside the stage's range
   Under mismatch the driver stage's own offset moved some of stage_gain's
   levels past the stage range (up to 53 uA against 45 uA), where the stage
   under test is no longer linear, and the fitted gain grew with them. The
   fit now takes only the levels within the range; a sample with fewer than
   four such levels gives no figure and fails, and a sample whose decision
   never changes gives its gain from the slope alone and its threshold as
   beyond the widest level.

V/I pair out of saturation at ff_hot
   frontend_ac at ff_hot gave a pair margin of -93 mV at the -250 mV held
   peak (and -10 mV in low power), because the pair's threshold is low there
   against stage 1's input diode. Tying the pair's wells to vdd alone cured
   ff_hot (+51 mV) but left 16 mV of tail margin at ss_cold. The pair is now
   in wells on vdd and grew from w=4 l=0.5 m=4 to w=4 l=0.75 m=24. The body
   effect raises the pair's threshold most where its source sits lowest, at
   ff_hot, and the longer channel raises it further; the width gives the
   tails back the overdrive that the body effect took. The least margins
   over the four corners and both speeds are now 95 mV for the pair (ff_hot,
   fast) and 62 mV for the tails (ss_cold, fast), held by the project rows
   vi_pair_margin and vi_tail_margin. The fast degeneration grew from 4.3 to
   5.1 kohm a half and the low-power resistor fell from 40 to 38 kohm, which
   hold Gm at 150.5 uS fast and 36.4 uS in low power at tt. Track bandwidth
   falls to 891 MHz at ss_cold and 1154 MHz at tt, because the pair's gates
   load the hold capacitor. Runs: ``signoff sim signoff/slice.toml
   frontend_ac`` at the four corners. The pair margin at ff_hot falls one
   for one with stage 1's input diode voltage.

   .. list-table:: Pair sizes tried, fast mode, least over the four corners
      :header-rows: 1

      * - Pair
        - Pair margin (mV)
        - Tail margin (mV)
        - Bandwidth ss_cold / tt (MHz)
      * - l=0.5 m=4, wells on the sources
        - -92.8
        - 78.1
        - 1622 / 2180
      * - l=0.5 m=4, wells on vdd
        - 50.7
        - 16.0
        - 1596 / 2168
      * - l=0.35 m=8
        - -49.6
        - 158.8
        - 1571 / 2130
      * - l=0.75 m=16
        - 97.9
        - 43.9
        - 1043 / 1360
      * - l=0.75 m=24
        - 92.2
        - 65.2
        - 884 / 1143
      * - l=1 m=24
        - 114.2
        - 38.9
        - 735 / 943

Noise sum of stages 2 to 14
   frontend_noise scaled the rms noise at stage 2's hold gate by 1.64,
   which is the sum of the noise powers, not of the rms values. The sum is
   now made in ``meas.noise`` with the stage gain that the same run
   measures (1.589 at ss_hot): a power factor of 1.656 and an rms factor of
   1.287. At ss_hot the row then read 0.527 LSB, not 0.592.

Bias line noise
   The stages term held 0.098 LSB from the bias generator at ss_hot, from
   the I_ref diode (through vpb and the master mirror) and the vnb diode
   (through the steered reference sinks, which make it differential).
   1.8 pF on each of the two diode nodes takes it to 0.062 LSB. A series
   resistor ahead of the capacitor adds nothing, because a filtered gate
   keeps about kT/C of its capacitor, and filtering only one of the two
   nodes moves the noise to the other path (frontend_noise at ss_hot, with
   3.6 pF and 100 kohm variants).

Comparator offset under mismatch
   The first comparator compared one-unit copies of the held currents (9 uA
   a side) in a latch of four minimum devices (sigma(vth) about 21 mV
   each), and its own offset set the threshold. With mult in place, 10
   samples of stage_gain at tt put the threshold at 5.9% to 60.6% of the
   range in fast mode and 38.6% to 92.8% in low power. A first attempt, a
   latch with a PMOS input pair straight on the hold gates, removed the
   copies, but its tail jumps by about 1 V when it fires and its input pair
   coupled that onto the hold gates (gain 1.714, settling 25 ns, overshoot
   14% at tt), so it was reverted.

   The comparator is now a StrongARM latch on two resistor-loaded sense
   nodes. The comparator copies are four long units a side (w=2 l=3,
   24 um2, 12 uA at I_B), and their drains drop about 0.45 V across
   38 kohm of res_high_po, so the latch sees the hold-gate difference with a
   gain of about 4 in fast mode and 2 in low power, and its own offset
   (8 um2 input devices) is divided by that. The copies' cascodes keep the
   latch's kick off the hold gates. The hold MIM capacitors were removed to
   pay for the copies' gate area, so the hold-gate capacitance and its kT/C
   stay about where they were.

   The gain ahead of the latch trades against settling. With 45 kohm the
   sense nodes sat at 0.89 V at ss_hot, the latch decided up to 2 ns after
   its enable, and its kick pulled a sense node to 0.42 V, where the copy's
   cascode left saturation and put up to 0.9 mV onto the hold gates:
   settling_fast rose from 12.6 to 13.8 ns. A wider latch pair and tail
   (w=8) gave 22.8 ns and an LVT pair 16.6 ns for the same reason. 38 kohm
   with a w=4 l=1 pair gives 13.2 ns on the schematic at ss_hot.

   stage_gain over 10 samples at the four corners, on the schematics, puts
   every threshold within 11.7% of the range (low power, ff_hot, sample 6)
   and fast mode within 6.8%. The 11.7% is the middle of a bracket between
   levels about 6% apart; the same sample rerun with 2% steps gives 8.1% to
   8.8%. The low-power spread is set by the input diodes: their 2.6 mV
   between the hold gates is about 4% of I_R at the low-power gm, against a
   budget of 3.5% for all sources. Switched degeneration of M1, M2 and the
   copies in low power is the lever left if the margin must grow.

Residue gain centred with a dummy switch
   The switch's channel charge and the mirrors' vds left M2 short of 8/5 of
   M1: 1.556 in fast mode and 1.541 in low power at tt. A half-size dummy
   (w=0.42) on each hold gate, driven by a local inverter of track, takes
   back the switch's charge. The gain at tt is now 1.5905 and 1.5900, and
   over 10 samples at four corners it spans 1.589 to 1.630 with sigma at
   most 0.013 (stage_gain, schematics).

Drawn stage too slow at ss_hot
   The first cut of the drawn stage (every unit from the kit's generators in
   hand-placed rows, straight m1, m2 and m3 wiring) read 23.7 ns at tt
   against 9.1 ns on the schematic, with 92 fF of wiring on outp and 11.4 fF
   between the input-diode gate and the hold gate, which would also feed the
   next sample into the held gate. Columns beside each net's pins, cascode
   rows grouped by side and mirrored drain to drain, the hold switches turned
   so that they land on their tracks, a vss track shielding the hold-gate
   tracks from the diode-gate tracks, narrower wires and a three-row
   comparator took the coupling to 0.4 to 1.2 fF and the wiring to about
   22 fF on each diode and hold node and 13 to 16 fF on each latch node.
   stage_settle on the extracted stage and comparator then read 16.0 ns at
   ss_hot against 13.2 ns on the schematics: removing the diode and
   hold-gate wiring gave back 1.4 ns, the latch nodes' 0.9 ns, and a
   comparator tail of twice the width gave nothing. The hold switches were
   widened from 0.84 to 1.26 um (about 0.9 kohm), with the charge dummies
   kept at half the switch, and the extracted pair now settles in 13.7 ns at
   ss_hot (``signoff run signoff/stage.toml``: 10.1, 12.2, 13.7 and 11.0 ns
   at tt, ss_cold, ss_hot and ff_hot). Smaller comparator copies gave
   13.4 ns more but were not kept, because they cost threshold margin and
   noise.

Bit margins of standing bits
   slice_lowpower's eight DC inputs leave most bits unchanged from one
   conversion to the next, so their setup and hold margins are undefined and
   the first version stopped there. That bench now reads only the bits; the
   margins are read on the 15 MHz sine, where every bit changes.

Clock check aborts with a fine print step
   ngspice 45 stopped with "timestep too small" at a clock edge when the
   clock_phases check deck asked for a print step of 1 to 10 ps. The print
   step now scales with the period and the internal step is capped at 5 ps.

Mismatch drawn for one unit of a multi-unit device
   The kit scales a device's mismatch by 1/sqrt(l*w*mult), and ngspice's m
   leaves the kit's mult at 1, so every device written ``m=5`` drew the
   mismatch of a single 2 um2 unit. Every MOSFET of more than one unit is now
   written ``m=N mult=N``, and ``tests/test_device_units.py`` fails on one
   that is not. stage_gain with 10 mismatch samples at tt, on the same cells
   before and after the change (``signoff sim signoff/slice.toml stage_gain
   --corner tt --samples 10``):

   .. list-table::
      :header-rows: 1

      * - Figure over 10 samples
        - m alone
        - m with mult
      * - gain, fast
        - 1.505 to 1.593
        - 1.534 to 1.570
      * - gain, low power
        - 1.448 to 1.600
        - 1.466 to 1.559
      * - threshold, fast (% of the range)
        - 6.6 to 52.8
        - 5.9 to 60.6
      * - threshold, low power (% of the range)
        - 45.9 to 97.3
        - 38.6 to 92.8

   In both sets sample 4 gives no low-power figure, because only one of its
   levels falls inside the stage's range. The gain spread shrinks with mult
   as expected, but the thresholds do not: they are set by the comparator's
   one-unit copies and its minimum-size latch, which were single units
   before and stay so.

Open
----

Extracted comparator off centre in low power
   On the extracted stage and comparator, stage_gain's low-power thresholds
   all sit 4% to 24% of the range above centre (the CI run over four
   corners: 10 of 80 values outside 12.5%, 7 of them at ff_hot, the worst
   23.8% at ss_hot), while fast mode stays within 9.8% and the
   schematics put the thresholds on both sides of zero. One cell extracted
   with the other on its schematic shows the two pulling in opposite
   directions: the extracted comparator alone gives about +33%, the
   extracted stage alone -10% to -26% (ff_hot, samples 1 and 2). At low
   power 1% of the range is about 1.1 mV between the sense nodes, so a few
   tens of millivolts of dynamic imbalance during the evaluation explain it.
   The extracted sense nodes are unbalanced in both cells (in the stage
   sensep 3.2 fF against sensen 4.3 fF; in the comparator a steering net
   beside sensen with nothing opposite on sensep, and unequal coupling to
   the pair drains). Three other comparator arrangements moved the
   low-power threshold to 11.8% to 48.5% at tt. The fix is to balance both
   layouts together to a fraction of a femtofarad, and to make the
   low-power decision less sensitive (a larger sense signal in that mode,
   or buffering d, db and the steering nets away from the sense nodes). The
   row stands in the pending list.

Extracted residue linearity
   stage_residue on the extracted cells reads 0.53 to 0.62 %FS against
   0.1, and 0.035 to 0.046 %FS on the schematics. Most of it is the first
   held level of the record, the lowest, which follows the large step from
   the parking level and sits 0.55 uA off the line; without it the figure is
   0.025 %FS at ss_hot and 0.23 %FS at ff_hot. Neither part has been traced
   yet, and the row stands in the pending list.

Crossed corners
   Beyond the four locked corners, ``make crossed`` runs each block's
   shortest bench (frontend_ac for the track/hold, V/I and bias; stage_gain
   and stage_settle for the stage, comparator and clock phases) once, without
   mismatch, at fourteen crossings of the specification's ranges
   (``benches/crossed_corners.toml``): ss at 1.89 V, ff at 1.71 V, each at
   0 and 85 C; ss with passives low and ff with passives high at both
   temperatures; tt at 0 and 85 C; and the skewed processes sf and fs at both
   supply and temperature ends. The figures below come from that run, on
   the extracted stage and comparator and the schematics of the other
   blocks. The threshold column is the largest of both speeds without
   mismatch.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Bandwidth (MHz)
        - Pair / tail margin (mV)
        - Gain fast / low power
        - Threshold (%)
        - Switch overdrive (mV)
        - Settling fast / low power (ns)
      * - ss_highv_cold
        - 1166
        - 347 / 200
        - 1.594 / 1.595
        - 7.0
        - 358
        - 10.1 / 43.7
      * - ss_highv_hot
        - 893
        - 217 / 252
        - 1.593 / 1.595
        - 5.8
        - 459
        - 11.9 / 40.1
      * - ff_lowv_cold
        - 1346
        - 203 / 173
        - 1.590 / 1.592
        - 11.5
        - 339
        - 9.4 / 43.2
      * - ff_lowv_hot
        - 1040
        - 73 / 222
        - 1.588 / 1.591
        - 9.8
        - 446
        - 10.7 / 43.0
      * - ss_passives_low_cold
        - 986
        - 318 / 70
        - 1.593 / 1.594
        - 10.6
        - 180
        - 11.6 / 49.0
      * - ss_passives_low_hot
        - 761
        - 187 / 120
        - 1.592 / 1.594
        - 8.8
        - 281
        - 13.2 / 46.3
      * - ff_passives_high_cold
        - 1511
        - 232 / 308
        - 1.592 / 1.593
        - 7.6
        - 516
        - 9.7 / 37.9
      * - ff_passives_high_hot
        - 1174
        - 102 / 358
        - 1.590 / 1.592
        - 6.6
        - 624
        - 11.3 / 36.6
      * - tt_cold
        - 1263
        - 276 / 188
        - 1.592 / 1.594
        - 6.1
        - 346
        - 9.7 / 43.5
      * - tt_hot
        - 973
        - 145 / 239
        - 1.591 / 1.593
        - 4.9
        - 450
        - 11.3 / 42.5
      * - sf_lowv_hot
        - 932
        - 299 / 85
        - 1.592 / 1.593
        - 8.3
        - 469
        - 11.6 / 44.2
      * - fs_lowv_cold
        - 979
        - 95 / 201
        - 1.590 / 1.593
        - 5.8
        - 149
        - 11.9 / 43.3
      * - sf_highv_cold
        - 1501
        - 453 / 170
        - 1.593 / 1.595
        - 6.4
        - 542
        - 8.9 / 44.0
      * - fs_highv_hot
        - 982
        - -12 / 389
        - 1.590 / 1.593
        - 6.5
        - 428
        - 12.0 / 38.6

   Without mismatch the extracted pair's low-power threshold already reaches
   11.5% of the range at ff_lowv_cold, the systematic shift described
   under "Extracted comparator off centre in low power". The switch's
   overdrive is least at fs_lowv_cold (149 mV).

   One row misses there: the V/I pair margin is -12 mV at fs, 1.89 V, 85 C
   in fast mode (94 mV in low power). The LVT PMOS threshold is lowest at fs
   and 85 C, and stage 1's input sits about 50 mV higher at fs than at ff.
   Both V/I margins move with the pair's threshold in opposite directions,
   so raising it takes from the tails at ss_cold, and more units give that
   back only by loading the hold capacitor. Twenty-six pair geometries were
   tried; the best, w=12 l=1.1 m=12, reaches +23 mV there and keeps 37.6 mV
   of tail margin at ss_cold, but takes the track bandwidth from 892 to
   559 MHz at ss_cold and from 1155 to 712 MHz at tt (the 1 GHz stretch row).
   We kept the wider bandwidth, and the case stands in the pending list
   (``crossed_fs_highv_hot``). A cascode at the V/I outputs would free the
   pair from stage 1's input voltage and is the fix to build.

Input-referred noise above the row
   frontend_noise reads 0.497 LSB at ss_hot against the row's 0.4 on the
   schematics (T/H 0.106, V/I 0.153, stage 1 0.336, stages 2 to 14 0.316
   with the measured gain of 1.589), 0.497 at tt, 0.452 at ss_cold and
   0.528 at ff_hot, all estimates from .noise. With the extracted stage the
   CI run reads 0.495 LSB at ss_hot. Three attempts are recorded, each with its
   per-device breakdown in the run's post.log:

   - The gain from the input to stage 1's hold gate. A wider, longer V/I
     pair (needed for the headroom fix above) and a shorter degeneration
     raise Gm, and every 1% of Gm at ss_hot takes about 1% off the stage
     terms: 0.527 LSB at 144 uS, 0.501 at 150 uS (kept), 0.480 at 157 uS
     and about 0.46 at 164 uS, where the full-scale current reaches 0.95 of
     the stage range at ff_hot, past the architecture's 0.92 envelope.
   - Filtered bias lines. The bias generator's share of the stages term
     fell from 0.098 to 0.062 LSB with 1.8 pF on the I_ref and vnb diode
     nodes (0.039 with 3.6 pF on both and on vpb). The total moved from
     0.511 to 0.501 LSB.
   - The comparator's copies in place of the hold MIM capacitors, with the
     hold-gate capacitance kept, which left the noise at 0.497 LSB.

   What remains is set by stage devices: stage 1's M1 (0.175 LSB a side)
   and hold switch (0.156 a side), and in stage 2's sample its M1 and
   switch, stage 1's reference sinks (0.077 each) and fixed output sources.
   A switched-current cell samples about gamma kT/C on its hold gate, and
   that reaches the input as gm times that voltage, so at a fixed settling
   time the noise power grows with M1's gm per unit of signal current. The
   lever left is M1 and M2 at a lower gm/I, which raises their V_GS by about
   0.2 V in every stage. That takes the switch's overdrive at ss_cold (140 to
   209 mV over the mismatch samples) to about zero unless the switch is made
   complementary or bootstrapped first, and moves stage 1's input, against
   which the V/I pair margin at ff_hot (95 mV) falls one for one. Neither
   has been built yet, so the row stands in the pending list with its best
   figure.

Changes to the architecture's numbers
-------------------------------------

- Stage 1's input node is the gate of an LVT diode of 5 units of 2/1 um at
  45 uA; frontend_ac's pair margin (95 mV at ff_hot, the least) is read
  against it.
- The stage's output sources are plain LVT units of 2/1 um, 9 uA each, not
  degenerated sources. This costs noise (see above).
- The residue gain before calibration is 1.5905 in fast mode and 1.5900 in
  low power (stage_gain at tt, schematics), with a dummy on each hold switch.
- I_ref is about 0.79 I_B (35.6 uA fast, 9.5 uA low power, stage_gain at tt).
- The hold gate is about 0.28 pF of gate capacitance alone, with no MIM
  capacitor: the comparator's long copies take its place. The hold switch
  is 1.26 um wide (about 0.9 kohm), to pay for the drawn hold-gate wiring.
- The comparator senses drain-voltage copies of the two hold gates with a
  StrongARM latch, and its steering outputs come in both polarities so that
  I_ref splits equally while a stage tracks.
- The V/I pair sits in wells tied to vdd, w=4 l=0.75 m=24, with Gm 150.5 uS
  at tt; the bias generator has 1.8 pF filters on its I_ref and vnb diodes.
