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
   for one with stage 1's input diode voltage. The pair was later changed
   again for a crossed corner (see "Crossed corners").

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

Next sample coupled onto the held gates
   stage_residue on the first extracted stage read 0.53 to 0.62 %FS against
   the row's 0.1 (0.035 to 0.046 on the schematics). The error was static
   (the same with a clock twice as slow), came from the extracted stage
   alone, and each held point's error followed the next sample's input step
   by about 0.8% of it: the first point, whose next step is -57 uA, sat
   0.47 uA off the line. While a stage holds, its input diodes follow the
   next sample, and the wiring coupled inp and inn onto the floating hold
   gates (g2p to inp 0.94 fF, g2n to inn 1.32 fF, against 0.35 and 0.41 fF
   to the other inputs, and 0.54 fF from dm1p to g2p). In a pipeline this is
   an error that calibration cannot remove, since it depends on the next
   sample. Magic couples the first metal-2 track on each side of a row
   across the row, and each hold switch couples its own input to its own
   hold gate inside the device.

   The stage's layout now turns each hold switch so that its input faces
   the end dummy, puts vss as the first track below the mirror row, and
   runs a short metal-2 line of each input beside the other side's
   hold-gate track, so that each hold gate sees both inputs equally (own
   minus cross coupling from 1.50 to 0.00 fF over both sides). The two line
   lengths (20 and 6 um) were set on the extracted residue at tt, ss_hot and
   ff_hot, and hold only for this extraction. stage_residue now reads
   0.054, 0.040, 0.063 and 0.072 %FS at tt, ss_cold, ss_hot and ff_hot
   (extracted, no mismatch), and stage_settle 13.5 ns at ss_hot.

Extracted comparator off centre in low power
   On the first drawn stage and comparator, stage_gain's low-power
   thresholds all sat 4% to 24% of the range above centre (10 of 80 values
   outside 12.5% over four corners and 10 samples), while the schematics put
   them on both sides of zero. One cell extracted with the other on its
   schematic showed the two pulling in opposite directions: the extracted
   comparator alone gave about +33%, the extracted stage alone -10% to -26%
   (ff_hot). At low power 1% of the range is about 1.1 mV between the sense
   nodes, and a probe of the comparator alone moved by 35% to 57% for 1 fF
   added to xp. Both cells were unbalanced there: in the stage sensep
   carried 3.2 fF against 4.3 fF on sensen, and in the comparator a steering
   net ran beside sensen with nothing opposite on sensep, xp coupled 1.4 fF
   to latchn against 0.09 fF from xn to latchp, and the single tail device
   stood on one side of the latch pair.

   The comparator is now drawn mirror-symmetric about a vertical axis: the
   right half is the left half turned round with every net swapped for its
   partner, nets that cross the axis run between vss or vdd shields at equal
   lengths, and the tail is two units sharing their drain on the axis
   (``m=2 mult=2``, the same total width). Two short trims on sensen and xn
   make up what the ABBA input order leaves. Every partner pair's extracted
   total now matches within 0.02 fF. In the stage the copies' drains and the
   sense nodes run in pairs, each sense node between its partner and a quiet
   net (sensep 2.27 fF, sensen 2.50 fF). The cell grew from 2126 to 2425
   um2; the stage kept its outline. Without mismatch the thresholds are now
   1.0% / 1.7% (fast / low power) at ff_hot and 0.07% / 1.5% at ss_hot, and
   stage_settle reads 13.6 ns at ss_hot.

Threshold ladder too short in low power
   stage_gain reads the threshold from a ladder of injected levels around
   the driver stage's middle level, which reached from 12.5% below to 25%
   above it. Under mismatch the driver's own low-power offset moves that
   level by up to a quarter of the range, so in one sample the ladder ended
   at +4% of the range and the next level was +39%, and the bench reported
   24%, the middle of a bracket that straddled the row's limit. The ladder
   now spans 37.5% either side of the driver's level in the same 6.25%
   steps (13 levels, about a third more simulated time), and the figure is
   the bracket's edge farther from zero instead of its middle, so that a
   threshold between levels is never read as nearer the centre than it may
   be. Both changes can only raise the figure.

Missing codes not counted on a ramp that misses an end code
   The first count of missing codes refused any ramp whose codes did not
   reach both 0 and 255, to make sure the ramp covered the range. Under the
   planted comparator-copy fault the model's calibrated codes never reach
   one end, so model_adc stopped with an error in place of a count. The
   count now takes the ramp's input levels as well, refuses only a ramp
   that does not pass full scale by one LSB at both ends, and counts every
   code never reached, the end codes among them (``tests/test_weight_fit.py``).
   model_adc's ramp spans 1.02 of full scale.

Planted comparator fault inside the redundancy
   The first version of the planted fault drew the n side's comparator
   copies at l=2 in place of l=3. The model's threshold moved to 12.8 uA in
   fast mode (model_adc at tt on the patched copy), inside the 15.4 uA that
   the later stages absorb with a gain of 1.592 and a step of 35.5 uA, so
   fast mode kept every code and only low power lost 2. At half length
   (l=1.5) the threshold moves to 29.0 uA and model_adc at tt finds 153
   missing codes in fast mode and 79 in low power. Since the tile was drawn
   again, the fault (``copy_unit_other_side``) draws one of the n side's four
   copies on the p side, in the schematic and the layout alike, which moves
   the threshold to about -0.5 I_B without moving any other unit of the row;
   a shorter copy shifted every unit after it and the layout script refused
   its stubs. The settling fault draws the hold capacitors 16 um square for
   8 um (``large_hold_capacitors``) for the same reason.

Bench-time table failed on the logic benches
   The first CI run with the radix converter printed ``bench_times: a
   MOSFET count failed``. The table counted the MOSFETs of each run's
   largest ngspice deck and took a run with no deck for a broken one, but
   radix_bench, radix_reset and radix_flow run Icarus and the stock flow,
   not ngspice. A command run with no deck now shows a dash; a deck bench
   with no deck still fails.

Model ENOB scored a correction that the converter did not make
   model_adc formed its codes in floating point as s + c (s - 128)^3, with
   the weight fit's third-order term c, while the radix converter formed
   only the weighted sum s, and nothing turned the fitted weights into the
   converter's 18-bit words. Rounded to words and put through the converter,
   the sine at tt read 6.825 bit where the row printed 6.962. The converter
   now applies the term in logic from a cubic word written at address 15,
   model_adc writes the words of its corner and speed (``words.txt``) and
   forms every ENOB and missing-code figure with the converter's integer
   arithmetic (``meas/converter.py``), and the converter's RTL converts the
   same ramp and sine in Icarus from the same words. The rows
   ``converter_rtl`` and ``converter_rtl_lowpower`` hold the codes that
   differ at zero. At tt the sine now reads 6.956 bit and the noise-free
   model 7.878 bit (CI run of a56d0eb, and the same tt parameters with the
   noise entries at zero in a model run alone).

Stock flow did not finish synthesis of the third-order term
   The first converter with the term took over ten minutes in ABC's generic
   mapping pass and was stopped there. The stock flow maps every carry chain
   to a Kogge-Stone network, and the adder trees of a 19 x 22 product in
   that form did not come through ABC. Booth multipliers in place of the
   Kogge-Stone map (``SYNTH_OPERATIONS_ARGS = -booth`` in
   ``flow/radix/config.mk``) synthesised in seconds, but the flow then took
   14.6 minutes (10 of them in detailed routing, 4291 cells) against its
   20-minute limit, with 1.09 ns of setup slack at the slow corner. The
   products were cut to what a term within 0.05 code needs for any cubic up
   to 6e-6 per code squared (c rounded to 2^-28, c x to 2^-22 per code, x^2
   to 16 codes squared), which gave 9.2 minutes and 1.40 ns on a path from
   the last product through the sum. The final sum now has a register stage
   of its own, so the code leaves the converter twelve rising edges after
   its sample, not nine. In the CI run of a56d0eb the flow took 701 s beside
   the other benches, with 5.157 ns of setup slack at the slow corner and
   0.165 ns of hold slack at the fast one.

radix_bench passed a converter whose code_valid never rose after a reset
   radix_bench checks only codes flagged valid, so a converter that never
   raised code_valid again after a reset would have shown no failure, only
   fewer checked codes. Every reset in the bench must now be followed by
   checked codes, or it counts a failure. The deliberate test bug
   ``tests/faults/valid_stuck_after_reset.patch`` (a fill counter without
   reset) gives one failure (``tests/test_converter.py``).

Bit input delays copied from one run
   The converter's constraint file held the decision delays of one fast-mode
   slice_sine run without mismatch (1.4 and 4.5 ns) as the bits' input
   delays, so a slower or faster decision at another corner would have left
   timing that no check compared with the slice. The window is now 0.8 to
   6.0 ns, a constant with margin, and slice_sine reads it from the
   constraint file and counts every bit change outside it at every corner
   (``launch_outside_window``, held at zero by the row ``bit_launch_window``).

Complementary hold switch weak at the diode's voltage
   The first step of the noise redesign added a PMOS half to each hold
   switch. With its well on the diode node (no body effect) a pfet_01v8_lvt
   of 3/0.35 um conducted 0.11 to 0.18 mS at 1.5 I_B over the four corners
   (an operating point of one stage), a tenth of the NMOS half, because the
   diode sits at 0.68 to 0.75 V and the PMOS gate only reaches 0 V. A well
   on the diode node would also couple the next input into the held gate.
   The switch is a wider LVT NMOS instead (4/0.15 um in the end, 0.61 kohm at
   ss_hot with the diode at I_B; see "Hold switch charge and residue
   linearity at ff_hot").

Native hold switch leaking in low-power hold
   A native nfet_03v3_nvt switch (4/0.5 um) passed a diode raised by
   degeneration with 0.9 V of overdrive, but in low-power hold, with its gate
   at 0 V and the input diode moving below the held gate, it leaked enough
   that the held current drifted by about 2 nA/ns at ss_hot, and
   stage_settle's low-power settling read 116 ns against 60. The LVT switch
   above replaced it.

Held mirrors out of saturation in low-power mode
   Lowering the cascode gate vnc by about 55 mV (its diode 0.5 um wide in
   place of 0.42) gave the output cascode 46 to 63 mV at 1.5 I_B in fast
   mode, but vnc came from a quartered current in low power and fell 0.15 V,
   so the held mirrors read -20.7 mV at ff_hot (stage_settle). Fed wholly
   from iref, vnc stayed high and the output cascode read -39 mV in low power
   at ff_hot. Half of the diode's current now comes from iref at both speeds
   (4.5 uA fixed and 4.5 or 1.1 uA from vpb), and every margin of
   stage_settle is positive at the four corners in both speeds.

Reference cascodes out of saturation while the steering switches move
   With the new comparator, whose decisions come faster, the reference
   cascodes dipped to -18 mV at ss_hot (stage_settle). At the decision one
   switch of a pair opens as its driver's first inverter falls, and its
   partner closes only when the second inverter has risen, so for a moment
   neither conducts and the sink pulls its cascode's drain down. Skewing the
   drivers (slow first fall, high switching point) made it worse (-36 mV);
   stronger drivers (pull-downs 1.5 um, second inverters 3 and 1.5 um) and
   switches of 1.5 um in place of 1 um took it to +9.5 mV at ss_hot. Switches
   of 2 um gave +15.4 mV, but see below.

Hold switch charge and residue linearity at ff_hot
   With the hold switch 6 um wide and steering switches of 2 um,
   stage_residue read 0.146 %FS at ff_hot against the row's 0.1. Each was
   tried alone at ff_hot: steering switches of 1.5 and 1 um gave 0.123 and
   0.093 %FS with the 6 um hold switch, and a 4 um hold switch gave 0.042 with
   1 um steering switches and 0.046 with 1.5 um ones. The channel charge of
   the wide hold switch, which depends on the held level, sets most of it. The
   hold switch is 4 um (0.61 kohm at ss_hot, 0.23/gm1, still under the 0.3/gm1
   that the noise law asks) and the steering switches 1.5 um; settling at
   ss_hot moved from 13.57 to 13.93 ns.

Comparator threshold under the sense wiring in low power
   With the estimated sense wiring (10.5 and 7.0 fF), stage_gain at tt put
   every low-power threshold of the landed comparator between 32% and 59% of
   the range. The comparator now samples its latch inputs off the sense
   nodes before the tail fires, so the kick stays inside the latch, and its
   copies draw 7.4 uA at tt into 65 kohm. That left samples whose diodes and
   copies alone put the low-power decision near 11% at 13 to 19%, because in
   low power the copies' quartered current gave a quarter of the sense
   signal over the same latch offset. A series load of three times the
   resistance, shorted by a PMOS switch in fast mode, now gives the sense
   nodes the same swing in both speeds (the comparator takes the speed pin).
   stage_gain then read at most 8.6, 9.1, 9.5 and 8.5% at tt, ss_hot, ss_cold
   and ff_hot over ten samples and both speeds. The earlier open entry on one
   sample (sample 8 at 31 to 39% in low power) is closed with it; note that a
   sample's number names another draw once devices are added to the
   netlists, because the kit draws each device's mismatch in order.

Gate-lift capacitors with no layout in the kit
   The comparator's gate-lift capacitors were vpp capacitors of 1.8 x 1.8 um,
   for which the kit holds a SPICE model only: Magic has neither a generator
   nor a cell for them, and extracts no device from such metal, so the drawn
   comparator could not match its schematic. Each is now an nfet_01v8 used as
   a capacitor, gate on the sampled gate and drain and source on fire. Its
   channel lasts only while fire is below the sampled gate by a threshold,
   so it lifts less at ss_hot, where the sense level is lower and the
   threshold higher. On a deck of the comparator alone (fast mode): w 0.8 um
   lifted 126 mV at tt as the vpp capacitor did, but 109 mV at ss_hot against
   147 mV, and decided 2.16 ns after latch against 1.55 ns, which took the
   extracted stage's settling to 15.58 ns at ss_hot. w 1 um lifts 154 mV at
   tt and 135 mV at ss_hot and decides in 1.07 and 1.82 ns. An LVT device
   lifted less; a native 3.3 V device (w 1.4 um) would hold 155 and 148 mV
   across the two corners but needs thick-oxide spacing in the input row.

Drawn stage slower than its schematic
   The first redrawn stage settled in 15.75 ns at ss_hot against 13.73 ns on
   its schematic, with the comparator on its schematic (stage_settle). The
   wiring put 32 fF on inp and 54 fF on outp. The residue columns were set
   2.4 um apart instead of 1 um (inp to inn 6.3 to 1.9 fF), the cascode row's
   tracks were ordered nearest the row, so that its stubs are short, and the
   cascode and output-cascode rows were mirrored drain to drain (outp 56 to
   36 fF). That gave 15.34 ns: the parasitics are spread over every node of
   the diode, the held mirror and its copies. The hold capacitors were sized
   to use what settling at ss_hot allows, so they give back what the wiring
   took: 9.0 um (14.64 ns), then 8.5 um once the extracted comparator and
   its MOS lift capacitors were in (14.92 ns at ss_hot, ``signoff run
   signoff/stage.toml``), and 8.0 um, 0.13 pF, to keep some margin (14.52 ns;
   14.50 ns with the ABBA comparator in the CI run of b0fc06c, and 14.00 ns
   with the comparator's schematic, which the slice simulates).
   frontend_noise on the extracted stage read 0.495 LSB at ss_hot with 9.0 um
   capacitors and 0.514 LSB with 8.0 um.

Next sample coupled onto the held gates in the redrawn stage
   The redrawn stage read 0.143 %FS at ff_hot against the row's 0.1
   (stage_residue). As in the earlier drawn stage, each hold gate takes the
   next sample from its own input (own coupling, mostly the hold switch's
   contacts and stubs, about 2.3 fF) and from the other input (cross
   coupling, mostly the track beside it). We tried track orders in the
   channel between the copies and the mirror row, at ff_hot:

   .. list-table::
      :header-rows: 1

      * - Hold-gate tracks
        - own minus cross, p / n (fF)
        - residue at ff_hot (%FS)
      * - each beside the other side's input
        - 0.00 / -0.40
        - 0.143
      * - together, vss between them and the inputs
        - +1.52 / +1.17
        - 0.752
      * - beside the other input, with that input carried 10 um further
        - -0.60 / -0.67
        - 0.303
      * - beside the other input, with own lines of 6 and 5 um
        - +0.32 / -0.20
        - 0.076

   The hold gates keep the other side's input beside them over the array,
   and a short line of each gate's own input, on the other input's level
   where that track ends, sets the balance. The lengths trade the first
   point of the ladder (whose next step is -54 uA) against the point that
   follows the large step, so no length zeroes both. With lines of 4.5 and
   6.5 um the row is met at tt, ss_cold and ff_hot on both extracted cells,
   and at every corner with the comparator's schematic (see "Residue
   linearity with the drawn comparator").

First DRC of the redrawn stage
   Signoff's DRC found the bottom plates of the hold capacitors too near the
   residue columns (1.2 um from bottom plate to other metal 3, 1.34 um from
   the top plate), a via onto the bottom plate under the top plate, and
   notches of one net where a stub's via and a column's via met on one
   track. The capacitors moved out, the plate's via went beside the top
   plate, close vias of one net are joined in metal 1 or bridged in metal 2,
   and the layout script refuses stubs of two nets closer than 410 nm (a
   via's 360 nm pad beside a 170 nm stub).

Comparator thresholds off centre on the first redrawn comparator
   The first redrawn comparator placed its input and latch pairs in ABBA
   order but left its partner nets unequal in the extraction (gatep 6.01
   against gaten 5.43 fF, xp 10.12 against xn 10.75 fF, steerpb 10.65
   against steernb 13.24 fF). stage_gain on the extracted cells put four of
   40 values outside 12.5% at tt and ss_cold, at most 16.5%, all in low power
   and on one side (mean -0.46 uA at tt against +0.22 uA on the schematics).
   The comparator is now drawn mirror-symmetric about one axis: each row is
   its left half and that half turned round with every net swapped for its
   partner, each pair's two units stand on their own side so that no pair net
   crosses the axis, shared devices are split into half units on each side,
   and short trims from one table make up what the stage's fixed pin order
   leaves. Every partner pair's extracted total then agreed within 0.055 fF,
   and stage_gain read at most 10.3% at tt and ss_cold and 11.8% at ss_hot
   and ff_hot over ten samples and both speeds. That drawing stood each
   pair's units side by side, which is not common-centroid. The pairs are now
   ABBA on the axis again, with each partner net's track carried to the same
   span and the couplings from the nets that switch after sampling (fire,
   latch, latchb) into gatep and gaten made equal as well as the totals:
   0.06 fF more from gatep to fire moved the fast threshold by 1.6% of the
   range, and 0.2 fF more from gaten to latch by 3.1%. stage_gain on both
   extracted cells then read at most 11.9% (ff_hot) over the four corners,
   ten samples and both speeds.

Steering glitch from the drawn comparator's latch nodes
   The first CI run with both extracted cells failed stage_stability
   (23.1% at ss_cold, 10.2% at tt) and reference_cascode_margin (-50 mV at
   tt), and at ss_hot model_char found the comparator's decisions out of
   order (-1 at -1.35 uA, +1 at -2.04 uA), so every model row gave no
   figure. The extracted stage with the comparator's schematic met all of
   them. A run at tt that saved the steering nets showed why: for 2 ns
   after latch both steerpb and steernb rose to 0.8 to 1.1 V and both steerp
   and steern fell to 0.1 to 0.25 V, so all four steering switches were half
   on, crb fell to 0.36 V and the output glitched, before the latch
   resolved. Each latch node carries about 18 to 21 fF of wiring in the
   drawn comparator (to vss and vdd, 3 fF to its partner, 2.6 fF to its own
   inverter's output), against a few fF on the schematic, so the common-mode
   droop of both nodes outlasts the first inverters' threshold before
   regeneration separates them. A stronger first-inverter PMOS (2 um for
   0.84) raised that threshold and made it worse (-37 mV at tt). The slice
   therefore simulates the comparator's schematic with the extracted stage,
   and the comparator is signed off as drawn in ``signoff/stage.toml``
   (DRC, LVS, extraction and the stage's settling) until it is drawn with
   short latch nodes (``signoff/pending``).

Residue linearity with the drawn comparator
   With both extracted cells, stage_residue read 0.1035 %FS at ss_hot
   against the row's 0.1, its largest error (+93 to +106 nA) on the top
   point of the ladder at 44.7 uA. Four attempts at ss_hot moved it little:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - residue at ss_hot (%FS)
      * - own lines 3.0 and 5.0 um, 0.15 pF
        - 0.112
      * - own lines 3.0 and 8.0, 4.5 and 6.5, 2.0 and 3.0 um
        - 0.106, 0.107, 0.118
      * - trackb's coupling to the two hold gates balanced (0.33 fF added to
          g2p in the extracted netlist)
        - 0.121
      * - hold capacitors 0.13 pF (settling 14.52 ns instead of 14.92)
        - 0.1035

   The error came from the drawn comparator's steering glitch (above): with
   the extracted stage and the comparator's schematic the row reads 0.092
   %FS at ss_hot and at most 0.072 elsewhere.


Open
----

Drawn comparator not yet in the slice
   The slice simulates the comparator's schematic, because the drawn
   comparator's latch nodes glitch the steering (see "Steering glitch from
   the drawn comparator's latch nodes"). Its next drawing must keep each
   latch node to a few fF: the latch pairs, the reset devices and the first
   inverters beside one another, with the latch nodes on short tracks of
   their own.

Comparator threshold with MOS lift capacitors
   With the extracted stage and the comparator's schematic, stage_gain puts
   6 of 80 values outside 12.5%, at most 16.6% (ss_cold sample 2), all in low
   power; the CI run of 8f766d6, with the vpp lift capacitors and the
   stage's schematic, read at most 9.2%. The MOS capacitors lift 22% more at
   tt than the vpp ones, which leaves the latch pair less gain over its
   offset. On both extracted cells the same corners and samples read at most
   11.9%. The row stays pending until the comparator is drawn again and the
   lift is sized on the drawn cell.

Model mismatch draws
   This record is of the stage and comparator before the noise redesign and
   has not been run again on the present schematics.
   ``make mismatch`` of be0f80c (doc/results/mismatch.txt) ran stage_gain's
   ten mismatch samples at tt and ss_hot, took the standard deviation of
   each stage's gain, output offset and signed threshold in each speed, and
   drew the model's fourteen stages from Gaussians of that spread around
   the corner's characterised values, 20 fixed draws in both speeds.

   .. list-table::
      :header-rows: 1

      * - Corner, speed
        - Sigma of gain, offset, threshold
        - Least / mean ENOB
        - Draws with missing codes
        - Draws not calibrated
      * - tt, fast
        - 0.0105, 3.83 uA, 2.92 uA
        - 6.94 / 6.96
        - 0
        - 0
      * - tt, low power
        - 0.0208, 1.74 uA, 1.35 uA
        - 6.20 / 6.25
        - 2 (draws 6 and 14)
        - 1 (draw 17)
      * - ss_hot, fast
        - 0.0089, 3.41 uA, 1.85 uA
        - 6.89 / 6.91
        - 0
        - 0
      * - ss_hot, low power
        - 0.0192, 1.55 uA, 1.42 uA
        - 6.05 / 6.10
        - 3 (draws 6, 7 and 14)
        - 1 (draw 17)

   Fast mode keeps every code in every draw and loses at most 0.03 bit to
   mismatch. Low power loses codes in up to 3 of 20 draws, and in draw 17
   stage 10's offset (about -2.2 sigma) keeps stage 11's residue below its
   threshold over the whole ramp, so b3 never changes, the fit cannot
   determine its weight and refuses the ramp. The low-power threshold
   spread is set mostly by mismatch sample 8 (without it sigma falls from
   1.35 to 0.70 uA at tt), the same sample that holds the comparator
   threshold row open, and the signed threshold is read as the bracket edge
   farther from zero, so the spread is a pessimistic one. The stage's step
   is not drawn. The missing_codes row holds fast mode only, so no row
   fails on these draws; they are recorded with the comparator threshold
   row that stands open.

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
   blocks. The threshold column is the largest of both speeds.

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
        - 1245
        - 363 / 159
        - 1.595 / 1.594
        - 5.1
        - 358
        - 9.9 / 46.9
      * - ss_highv_hot
        - 951
        - 235 / 205
        - 1.594 / 1.593
        - 5.9
        - 459
        - 11.6 / 47.1
      * - ff_lowv_cold
        - 1440
        - 220 / 130
        - 1.591 / 1.590
        - 5.5
        - 339
        - 9.3 / 44.1
      * - ff_lowv_hot
        - 1113
        - 93 / 172
        - 1.589 / 1.589
        - 6.6
        - 446
        - 10.6 / 45.9
      * - ss_passives_low_cold
        - 1052
        - 334 / 32
        - 1.593 / 1.593
        - 6.2
        - 180
        - 11.6 / 50.6
      * - ss_passives_low_hot
        - 809
        - 205 / 75
        - 1.593 / 1.593
        - 4.6
        - 281
        - 13.0 / 51.1
      * - ff_passives_high_cold
        - 1616
        - 249 / 263
        - 1.592 / 1.591
        - 3.4
        - 517
        - 9.6 / 40.7
      * - ff_passives_high_hot
        - 1256
        - 122 / 306
        - 1.591 / 1.590
        - 3.6
        - 624
        - 11.1 / 41.6
      * - tt_cold
        - 1350
        - 292 / 146
        - 1.593 / 1.592
        - 5.4
        - 346
        - 9.7 / 45.5
      * - tt_hot
        - 1039
        - 164 / 190
        - 1.592 / 1.592
        - 6.2
        - 450
        - 11.1 / 46.8
      * - sf_lowv_hot
        - 998
        - 318 / 41
        - 1.593 / 1.591
        - 4.2
        - 470
        - 11.3 / 48.2
      * - fs_lowv_cold
        - 1038
        - 111 / 158
        - 1.591 / 1.591
        - 4.8
        - 150
        - 12.0 / 45.8
      * - sf_highv_cold
        - 1614
        - 469 / 130
        - 1.594 / 1.593
        - 5.8
        - 543
        - 8.9 / 45.7
      * - fs_highv_hot
        - 1049
        - 6 / 337
        - 1.591 / 1.592
        - 4.0
        - 429
        - 11.9 / 44.6

   The run was repeated with the balanced stage and comparator layouts and
   the V/I pair below (``signoff sim benches/crossed_corners.toml
   frontend_ac stage_gain stage_settle`` over the fourteen names, without
   mismatch; the threshold is the far edge of its bracket). Every row is
   met at every crossing. The threshold reaches 6.6% at ff_lowv_hot (11.5%
   at ff_lowv_cold before the layouts were balanced), the switch's
   overdrive is least at fs_lowv_cold (150 mV), and settling is slowest
   with passives low at ss and 85 C (13.0 ns and 51.1 ns). The 1 GHz
   stretch row on track bandwidth, printed only, falls to 809 to 998 MHz at
   ss_passives_low_hot, ss_highv_hot and sf_lowv_hot.

   The first run of these crossings missed one row: the V/I pair margin was
   -12 mV at fs, 1.89 V, 85 C in fast mode. The LVT PMOS threshold is lowest
   at fs and 85 C, and stage 1's input sits about 50 mV higher at fs than at
   ff. Both V/I margins move with the pair's threshold in opposite
   directions, so a pair that gains margin there takes it from the tails at
   ss_cold. Twenty-six pair geometries were tried first. The best of them,
   w=12 l=1.1 m=12, reached +23 mV but took the track bandwidth from 892 to
   559 MHz at ss_cold and from 1155 to 712 MHz at tt.

   A PMOS cascode at the V/I outputs does not help. The pair and the cascode
   share one gap, from the pair's source at the lowest held input down to
   stage 1's input diode, and the cascode's gate only divides it while its
   own saturation voltage (95 mV at fs_highv_hot even at W/L = 730) comes out
   of the same gap. Five cascode variants with a replica-biased gate left
   the sum of pair and cascode margins near the old pair margin minus that
   voltage at every corner (-102 / -5 mV at fs_highv_hot for the best, and
   -8 / +14 mV at ff_hot, where the locked row would then have failed).
   Tails on their own local bias bought tail headroom but raised the noise
   to 0.50 to 0.53 LSB.

   The pair that we kept is shorter and has fewer units, w=4 l=0.9 m=16 in
   place of w=4 l=0.75 m=24, with the fast degeneration cut from 5.1 to
   4.8 kohm a half so that Gm stays at 152 uS at tt (157.7 uS at ff_hot,
   inside the full-scale envelope). Every pair and tail margin is now at or
   above zero at the four locked corners and the fourteen crossings (least
   pair margin 6.0 mV at fs_highv_hot, least tail margin 23.8 mV at
   ss_cold), the track bandwidth rose to 950 MHz at ss_cold and 1234 MHz at
   tt, and frontend_ac, frontend_noise, slice_sine and slice_lowpower at tt
   moved as listed under "Input-referred noise above the row" and in the
   README. The margins are thin at those two corners. Only the input common
   mode widens the gap directly (0.55 V gives 29 mV of pair margin at
   fs_highv_hot with the old pair), and it belongs to the track/hold and
   the architecture's signal levels, so it was left as it is.

Input-referred noise above the row
   The corrected estimate holds stage 1's hold gates at their tracked
   voltage while stage 2 samples it. Before, the third analysis of
   frontend_noise set stage 1's switch off and let .noise find its own
   operating point, in which the gates leaked to about 64 mV at ss_hot, so
   stage 1's held mirror and common-mode copies carried no current and made
   no noise. A noiseless 1 Mohm from a source at the tracked voltage now
   holds each gate, and noise_post and model_char stop when a held gate sits
   more than 10 mV from its tracked value (0.0 mV in every run below).

   On the schematics the corrected estimate of the landed stage is 0.612 LSB
   at ss_hot (T/H 0.115, V/I with stage 1 0.387, stages 2 to 14 0.460), where
   the old analysis printed 0.491. Stage 1's M2 becomes the largest source of
   the stages term (0.170 and 0.118 LSB a side), ahead of stage 2's own
   diodes (0.117 and 0.103), stage 1's reference sinks (0.086 each) and its
   output sources (0.080 and 0.075).

   Noise law. With every node settling with time constant tau, each side's
   sampled noise current referred to the next input is about
   (kT/tau)(gamma gm1 + gm1^2 R_sw + sum of gamma gm of the devices that
   inject into that input). At ss_hot and I_B the landed stage had M1
   379 uS, M2 606 uS, fixed and common-mode sources 271 and 310 uS, reference
   sinks 2 x 152 uS and a hold switch of 2.2 kohm (gm1 R_sw = 0.83). With
   gamma = 0.9 that is 657 uS of the stage's own terms and 1,342 uS injected.
   Three attempts were kept on the corrected estimate and a fourth was tried,
   each a frontend_noise and a stage_settle run at ss_hot on its own netlist
   (gm from an operating point at I_B):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Stage 1 / stages 2 to 14 / total (LSB)
        - Law's prediction, stage 1 / stages
        - Settling at ss_hot
        - Largest devices (LSB a side)
      * - Landed stage, corrected
        - 0.346 / 0.460 / 0.612
        - (reference)
        - 11.13 ns
        - stage 1 M1 0.195, switch 0.140; M2 0.170 and 0.118
      * - 1: hold switch 6 um wide (0.40 kohm, gm1 R_sw 0.15), 0.15 pF MIM
          on each hold gate to keep tau (the switch is 4 um in the end)
        - 0.289 / 0.418 / 0.547
        - 0.25 / 0.40
        - 12.55 ns
        - M1 0.185, switch 0.075; M2 0.154 and 0.120
      * - 2: attempt 1 with M1, M2 and the common-mode copies twice as wide
          and degenerated by poly (0.9 kohm under M1), no MIM capacitor
        - 0.346 / 0.439 / 0.600
        - not lower than attempt 1
        - 11.05 ns
        - M1 0.151, switch 0.094, M2's resistor 0.090 and M2 0.083 into
          stage 1's own hold gate
      * - 3: attempt 1 with the cascode repairs, the new comparator, the
          hold switch at 4 um (0.61 kohm, 0.23/gm1), 0.19 pF of MIM and the
          estimated wire loads (CI run of 8f766d6)
        - 0.269 / 0.388 / 0.509
        - 0.25 / 0.38
        - 13.93 ns
        - M1 0.174, switch 0.070; M2 0.145 and 0.113 (single run of the
          6 um switch; the CI run keeps its breakdown in post.log)
      * - 4 (not kept): attempt 3 with I_B 1.125 times and the V/I's Gm with
          it
        - 0.258 / 0.374 / 0.492 (with the 6 um switch)
        - 
        - not run
        - V/I tail margin at ss_cold 2.7 mV, about 1 mW more at tt

   Attempt 2 shows what degeneration costs in this cell. The wider units
   were needed to keep the diode's voltage where the V/I's pair and tail can
   take it (at 1.5 I_B, 0.719 V against 0.733 V at ss_hot), so gm1 fell only
   to about 370 uS, and the held device's source node carries its resistor's
   noise and M2's own into stage 1's hold gate through M2's gate
   capacitance. The law predicts attempts 1 and 3 within 10% on the stages
   term and about 15% low on stage 1, whose hold node also carries the V/I's
   output capacitance.

   Least noise within the limits. At ss_hot the structure reaches about
   0.46 LSB within 10 mW at tt, 15 ns at ss_hot and the headroom at 1.71 V:
   the hold switch is at 0.23/gm1, held back from 0.15/gm1 by the residue's
   linearity at ff_hot (a switch of zero resistance would take stage 1's own
   term from 435 to 346 uS, about 5% of the total);
   tau can grow about 4% before the slowest decision (3.0 ns) and 6.9 tau
   reach 15 ns; I_B can rise about 12% before the power row (attempt 4, 4.5%
   less noise, with the V/I's tail at the edge of saturation at ss_cold);
   reference sinks at gm/I 5 need about 0.1 V of degeneration that the sink
   does not have (59 to 103 mV of margin over the corners), worth about 3%;
   the output sources, 586 of the 1,498 uS that inject into the next diode,
   have no voltage for degeneration (107 to 142 mV of margin on the PMOS side
   at 1.5 I_B); and M1 and M2 degenerated at the same diode voltage gain
   nothing (attempt 2). The track/hold (0.114) and the V/I (0.157) take
   0.19 LSB of the total alone. 0.509 x 0.98 x 0.955 x 0.97 gives about
   0.46 LSB, so the 0.4 LSB row is out of reach of this structure, and it
   stands in the pending list with its best figure.

Model ENOB held below 7.0 bits by the sampled noise
   In the CI run of 8f766d6, model_adc gives 6.874 bit at ss_hot, 6.889 at
   ff_hot, 6.927 at tt and 6.977 at ss_cold in fast mode (15.008 MHz at
   -0.5 dBFS, calibrated on its own 4096-level ramp, codes through the radix
   converter's words, third-order term included), with no missing codes. Its
   parameters carry the sampled noise of the same frontend_noise deck, now
   with stage 1's hold gates held, so the corrected noise lowered the figure
   (6.956 bit at tt in the CI run of a56d0eb, with the gates floating). A
   sine at -0.5 dBFS with 8-bit rounding noise reaches 7.0 bits only while
   the other error stays under about 0.46 LSB rms, which the noise analysis
   above puts just out of reach, so the ENOB row follows the input_noise row.
   In low power the ENOB is 6.07 to 6.20 bit, against the stretch row's 7.3.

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
- Each hold gate carries a 0.13 pF MIM capacitor (8.0 um square), sized so
  that the drawn stage with its wiring settles under 15 ns at ss_hot, and the
  hold switch is an LVT NMOS of 4/0.15 um (0.61 kohm at ss_hot, 0.23/gm1).
- The comparator's gate-lift capacitors are nfet_01v8 devices of 1/0.5 um
  used as capacitors (154 mV of lift at tt, 135 mV at ss_hot in fast mode).
- The stage and comparator form one tile, the comparator against the
  stage's right side. Fourteen tiles abut in a column: each stage's inputs
  enter at the bottom edge under its outputs at the top, supplies and bias
  lines run through on metal 3, and the clocks, which alternate between
  neighbours, enter each tile from the column's sides.
- The reference cascodes are of standard threshold, and half of the current
  in the cascode gate's diode comes from iref at both speeds (vnc 0.98 V at
  tt in fast mode, 0.89 V in low power).
- The comparator senses drain-voltage copies of the two hold gates (7.4 uA
  at tt) on 65 kohm loads, with three times that added in low power. Its
  StrongARM latch samples its inputs off the sense nodes before it fires, and
  its steering outputs come in both polarities so that I_ref splits equally
  while a stage tracks. It takes the speed pin.
- The V/I pair sits in wells tied to vdd, w=4 l=0.9 m=16, with Gm 151.9 uS
  at tt; the bias generator has 1.8 pF filters on its I_ref and vnb diodes.
