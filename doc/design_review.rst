Design review
=============

The architecture was reviewed before design work by reviewers who had only the
specification and the plan, and were asked to break it with worked cases. A
second reading of the plan and the specification added five more cases. Each
finding below keeps its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. The second reading's cases are
numbered 10 to 14. The first landing's figures were then reviewed (cases 15
to 19), and the revision of the architecture that followed was reviewed by a
reader who had no part in it (cases 20 to 23, findings 10 to 13 of that
review). The second landing was read by four readers who ran single benches
in their own copies, and the revision that followed by one more. Cases 24 to
29 are their findings 15 to 17, 23 and 28 and one of the lesser findings
(24), those on calibration, the converter and the model. Cases 30 to 41 are
the rest: the noise estimate and the stage's redesign for it, the comparator,
the cascodes, the wiring between cells and the bias lines (findings 14, 18 to
22, 24 to 27 and 29).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The crossed outputs give CM_out = 3 I_B - 1.6 CM_in - 0.4 I_B, so a
       common-mode error grows by -1.6 a stage and starves a late stage.
     - serious
     - Copies of both hold gates feed a PMOS diode that adds 1.6 CM_in to both
       outputs, so CM_out stays at I_B.
     - stage_gain prints ``cm_gain`` and ``cm_gain_lowpower``; slice_sine
       prints ``stageK_cm_ua`` for every stage.
   * - 2
     - A standard-threshold stage switch passing the diode's V_GS is off at
       ss_cold.
     - serious
     - LVT mirrors and switch.
     - stage_gain prints ``switch_overdrive_mv`` at the largest input side
       its levels reach (``switch_side_ib``, 1.38 to 1.46 I_B without
       mismatch) at every corner; at ss_cold it reads 172 mV.
   * - 3
     - Settling budgeted at I_B; the next diode settles slowest at its lowest
       current.
     - serious
     - Settling budgeted at the lowest side current, hold gate about 0.3 pF.
     - stage_settle steps the residue between its extremes in both directions,
       so each load side ends at its lowest and highest current, in both
       speeds, at every corner.
   * - 4
     - A bit captured on the edge that resets it.
     - serious
     - An SR latch holds each bit to the next decision; bits are captured half
       a period after their decision.
     - slice_sine prints the least ``setup_margin_ns`` and ``hold_margin_ns``
       over all bits at their capture edges.
   * - 5
     - The V/I pair and tails have no headroom with the standard PMOS
       threshold.
     - serious
     - LVT pair (in wells tied to vdd since case 19).
     - frontend_ac prints ``pair_margin_mv`` and ``tail_margin_mv`` with a
       +-250 mV held input, in both speeds; the project rows
       ``vi_pair_margin`` and ``vi_tail_margin`` hold them at or above zero
       at every corner.
   * - 6
     - Stage-only weights clip the sine at ff_hot, where the V/I's gain is 10%
       high.
     - serious
     - slice_sine refers its codes to volts through the front end's transfer
       measured at the same corner.
     - slice_sine prints ``amplitude_dbfs`` and ``clipped_codes``.
   * - 7
     - A 32-sample ENOB of rounded codes swings by about 0.2 bit with the
       sine's phase.
     - moderate
     - ENOB from a sine fit to the calibrated reconstruction before rounding,
       with the ideal rounding noise added.
     - ``tests/test_meas.py``: 100 phases of an ideal 8-bit quantiser spread
       less than 0.05 bit.
   * - 8
     - The CI time was half of what the whole-slice runs take.
     - moderate
     - One whole-slice run a corner, saving only the nodes it reads.
     - Each bench's wall time and the whole-slice run's accepted timepoints
       (``timepoints``) are printed by CI and recorded in the README.
   * - 9
     - Low-power noise rules out the 7.3-bit stretch row.
     - moderate
     - None within the architecture; the stretch row prints unmet.
     - frontend_noise prints ``noise_lowpower_lsb`` beside ``noise_lsb``.
   * - 10
     - The previous decision steers I_ref while a stage tracks, so on a sign
       reversal the next diode starves and the held sample depends on the
       previous bit.
     - serious
     - I_ref is two halves with complementary switch pairs; in reset one half
       goes to each output, and only the new decision steers both.
     - stage_settle's sequence reverses the residue's sign from both ends, in
       both speeds.
   * - 11
     - The converter's capture edges are swapped, so each bit is captured as
       it changes.
     - serious
     - Odd stages are captured on the falling edge and even stages on the
       rising edge. The converter's input delays are referenced to the edge
       that launches each decision (rising for odd stages, falling for even
       ones), 1.4 ns to 4.5 ns, the decision delays at ff_hot and ss_hot.
     - slice_sine captures on those edges and prints the margins;
       radix_bench checks every code against the bits read in the middle of
       their valid windows (``failures``), and catches the planted fault
       ``wrong_capture_edge``; radix_flow prints setup and hold slack at the
       slow and fast corners with those input delays.
   * - 12
     - A model with no dynamic errors passes its ENOB row while the transistor
       slice would miss 7.0 bits near 15 MHz.
     - serious
     - The model takes the track/hold's aperture and third-order error from
       a 15 MHz sampled-sine run of the track/hold and V/I, and the stage's
       memory of its previous sample from a stage run that alternates the
       previous sample's sign, both at the bench's own corner.
     - model_adc prints ``enob_dc`` beside ``enob`` in both speeds at every
       corner; slice_sine prints ``model_rms_lsb``, the model against the
       transistor slice on the same 32 sampling instants (row
       ``model_agreement``).
   * - 13
     - Nothing binding shows that the slice converts at low power.
     - serious
     - slice_lowpower converts eight known DC inputs up to 0.95 of full scale
       through the whole slice at 8 MS/s and stops, with no power figure,
       unless every calibrated conversion lies within 2 LSB.
     - slice_lowpower (``conversion_error_lsb``, then ``power_mw``).
   * - 14
     - A comparator offset under mismatch is assumed absorbed but nothing
       measures it; in low power 15 mV is already 0.2 I_R.
     - serious
     - stage_gain finds the input at which the decision changes, in both
       speeds, in every mismatch sample. The comparator itself is still open:
       under the kit's mismatch one sample's low-power threshold lies outside
       the limit, and the row stands in the pending list (design notes,
       "Comparator threshold of one mismatch sample in low power").
     - The project's row ``comparator_threshold`` holds ``threshold_pct``
       within 12.5% of the stage range at every corner and sample.
   * - 15
     - ngspice's m does not set the kit's mult, so a device of five units drew
       one unit's mismatch (sigma(vth) 3.97 mV against 1.78 mV for m=5 on
       w=2 l=1 units at tt).
     - serious
     - Every multi-unit MOSFET is written ``m=N mult=N``.
     - ``tests/test_device_units.py`` fails on any MOSFET in cells/ or
       benches/ whose mult differs from its m; stage_gain's 10 samples at
       tt before and after the change are in the design notes ("Mismatch
       drawn for one unit of a multi-unit device").
   * - 16
     - frontend_noise scaled the rms noise of stages 2 to 14 by 1.64, the
       sum of their noise powers, in place of its square root (0.59 LSB
       printed for 0.53 at ss_hot).
     - moderate
     - The sum is made in ``meas.noise`` as a power factor, with the stage
       gain that the same run measures.
     - ``tests/test_noise.py`` checks known sums at gains of 1.5 and 1.6 and
       the rms-for-power slip; frontend_noise prints ``noise_stage_gain``.
   * - 17
     - In low power a threshold sigma of 3.5% of I_R is about 2.0 mV between
       the hold gates, and the one-unit copies and minimum latch gave
       thresholds up to 93% of the range.
     - serious
     - A StrongARM latch behind resistor-loaded sense nodes fed by long
       four-unit copies, whose gate area replaces the hold MIM capacitor.
     - The row ``comparator_threshold`` over 10 samples at every corner in
       both speeds (stage_gain, extracted cells).
   * - 18
     - The residue gain sat at 1.556 and 1.541 at tt, and with mult the
       low-power samples reached 1.466, close to the row's 1.50.
     - moderate
     - A half-size dummy on each hold switch centres the gain at 1.59 in
       both speeds.
     - The row ``residue_gain`` over 10 samples at every corner; stage_gain
       prints ``gain_mode`` and ``gain_lowpower_mode``.
   * - 19
     - The V/I pair was 93 mV out of saturation at the -250 mV peak at
       ff_hot.
     - serious
     - Pair wells on vdd and a longer pair (w=4 l=0.9, 16 units, after a
       crossed corner at fs, 1.89 V, 85 C; design notes, "Crossed corners").
     - The project rows ``vi_pair_margin`` and ``vi_tail_margin``
       (frontend_ac, both speeds, every corner).
   * - 20
     - Lowering M1's gm/I for noise raises V_GS by about 0.2 V in all 14
       stages, which takes the switch's overdrive at ss_cold and the V/I
       pair's drain margin below zero.
     - serious
     - Not taken yet: the switch must first be made complementary or
       bootstrapped. The noise row stays pending with its best figure
       (design notes, "Input-referred noise above the row").
     - stage_gain prints ``switch_overdrive_mv`` at every corner; the rows
       ``vi_pair_margin`` and ``vi_tail_margin``; frontend_noise prints
       ``noise_vi_lsb`` and ``noise_stage1_lsb`` apart.
   * - 21
     - More diode and comparator area for the low-power threshold costs
       fast settling, which had about 0.06 pF of slack at ss_hot.
     - serious
     - The comparator's copies take the place of the hold MIM capacitor, so
       the hold gate keeps its capacitance; the latch sees the copies
       through a resistor gain.
     - settling_fast at ss_hot on the extracted stage and comparator
       (signoff/stage.toml and signoff/slice.toml); the threshold and gain
       rows over 10 samples at four corners in both speeds.
   * - 22
     - Magic keeps every drawn unit as a device, about 24 more a stage,
       which would take the whole-slice run past its time limit; merging
       units with m alone loses mult.
     - moderate
     - Each drawn cell signs off on a netlist merged from Magic's by
       ``tools/merge_extracted.py``, built in CI, with equal m and mult.
     - ``tests/test_merge_extracted.py``; ``make extracted`` runs
       ``tools/device_units.py`` on the merged netlists; CI prints each
       bench's wall time and MOSFET count (``tools/bench_times.py``).
   * - 23
     - The stages-2-to-14 sum assumed a gain of 1.6; at 1.50 the rms factor
       is 5% larger.
     - moderate
     - The sum uses the gain that frontend_noise measures at the same corner.
     - frontend_noise prints ``noise_stage_gain``; ``tests/test_noise.py``
       checks gains of 1.5 and 1.6.
   * - 24
     - The enob row scored the fit's third-order term in floating point,
       which the converter did not apply. Through the converter's own words
       the sine at tt read 6.825 bit, not 6.962.
     - serious
     - The converter applies code = s + c (s - 128)^3 with c downloaded
       like the weights, and every model ENOB and missing-code figure comes
       from the converter's arithmetic on the downloaded words.
     - model_adc at every corner prints ``enob``, ``enob_lowpower`` and
       ``missing_codes`` from ``meas/converter.py``, and
       ``converter_differences`` (both speeds), the codes of the RTL in
       Icarus that differ from that arithmetic on the same ramp and sine,
       held at zero by the rows ``converter_rtl`` and
       ``converter_rtl_lowpower``; ``tests/test_converter.py``.
   * - 25
     - Nothing turned the fitted weights into the converter's 18-bit words,
       and radix_bench checked only a nominal radix-1.6 set and one at 1.55.
     - serious
     - model_adc writes its corner's words (``words.txt``, 1/256 code a
       unit, the cubic in 2^-32 per code squared) and downloads them into
       the RTL through the write port.
     - The rows of case 24; ``tests/test_converter.py`` (words of a known
       fit, refused words files, RTL against the arithmetic on random words
       and bits).
   * - 26
     - The constraint file's bit input delays came from one fast-mode run
       without mismatch, and nothing compared them with the slice again.
     - moderate
     - A constant window with margin (0.8 to 6.0 ns from the launching
       edge), read by slice_sine from the constraint file.
     - slice_sine at every corner prints each bit's launch delays and
       ``launch_outside_window``, held at zero by the row
       ``bit_launch_window``; ``tests/test_constraints.py``.
   * - 27
     - The model gave all fourteen stages the corner's one set of values, so
       no figure showed what a bad mismatch draw does to the codes.
     - moderate
     - Each stage can take its own gain, offset and threshold (``+stages``),
       drawn from the spread of stage_gain's ten mismatch samples at the
       same corner and speed.
     - ``make mismatch``: 20 fixed draws at tt and ss_hot in both speeds,
       recorded in ``doc/results/mismatch.txt`` (see the design notes,
       "Model mismatch draws").
   * - 28
     - Without the third-order term the converter's noise-free 7.58 bit at
       tt leaves the enob row no room for 0.42 LSB of noise.
     - serious
     - The term in the converter (case 24). Through the converter's
       arithmetic the noise-free figure at tt is 7.878 bit (design notes,
       "Model ENOB held below 7.0 bits by the sampled noise").
     - model_adc's ``enob`` through the converter's arithmetic at every
       corner.
   * - 29
     - radix_bench passed a converter whose code_valid never rose again
       after a reset.
     - moderate
     - Every reset in the bench must be followed by checked codes.
     - ``tests/test_converter.py`` applies the deliberate test bug
       ``tests/faults/valid_stuck_after_reset.patch`` to a copy and expects
       a failure.
   * - 30
     - .noise found its own operating point for stage 1 holding, in which the
       hold gates leaked to 64 mV at ss_hot; stage 1's M2 and common-mode
       copies were off and the estimate read 0.491 LSB, not 0.612.
     - serious
     - A noiseless 1 Mohm from a source at the tracked voltage holds each
       gate during the held analysis; model_char runs the same deck.
     - frontend_noise prints each hold gate's held and tracked voltage
       (``noise_gate_*``) at every corner, and noise_post and model_char stop
       on a difference over 10 mV; ``tests/test_noise.py`` (a floating gate
       and a missing print fail).
   * - 31
     - The drawn stage and comparator cannot abut; 10.5 and 7.0 fF of sense
       wiring took the low-power threshold at tt from 4.8% to 25.1%.
     - serious
     - The stage and comparator are drawn again as one tile that abuts in a
       column: inputs at the bottom edge under the outputs at the top, the
       comparator's sense and steering pins facing the stage's at the same
       heights, sense wires of equal length in both cells (76.0 and 38.2 um),
       supplies and bias on tracks through the column. The top level and the
       fixture keep estimated loads only on holdp, holdn, the V/I's outputs
       and the bias and clock lines. The slice simulates the extracted stage
       and, while the drawn comparator's latch nodes glitch its steering, the
       comparator's schematic (pending).
     - ``make tile_check`` in CI (every pin on its cell's edge, outputs over
       inputs, facing pins at one height, through tracks at one x, equal
       heights); stage_gain at every corner and sample in both speeds
       (``comparator_threshold``: at most 11.9% on both extracted cells in a
       run outside CI, and in CI on the extracted stage with the comparator's
       schematic); ``tests/test_top_netlist.py`` and
       ``tests/test_tile_check.py``.
   * - 32
     - A swap inside the common-centroid array passes LVS.
     - moderate
     - ``tools/array_check.py`` reads Magic's extraction of the drawn stage
       and fails unless every device's units have their mean position at the
       array's centre (within 5 nm).
     - ``make array_check`` in CI; ``tests/test_array_check.py`` builds the
       stage with ``tests/faults/array_swap.patch`` (two letters of the
       pattern swapped, which moves M1p by 376 nm and M2p by 235 nm and still
       matches in ``signoff run signoff/stage.toml --only lvs``) and expects
       the check to fail, with known answers on hand-written extractions.
   * - 33
     - The comparator's copies drew 16.6 uA at tt and dropped 0.66 to 0.71 V,
       and the latch's kick took their cascodes out of saturation at ss_hot.
     - serious
     - Copies of 1.35/4.4 um (the same 24 um2) draw 7.4 uA at tt into
       65 kohm loads (0.48 V); in low power a series load of three times that
       is switched in, so the sense swing is the same in both speeds. The
       latch's inputs are sampled off the sense nodes before its tail fires,
       so the kick stays inside the latch.
     - stage_settle at every corner prints ``copy_cascode_margin_mv``, held
       at or above zero by the rows ``copy_cascode_margin`` and
       ``copy_cascode_margin_lowpower``.
   * - 34
     - The settling figure kept only steps over 0.5 I_R, while a small input
       decides latest.
     - moderate
     - The figure is the slowest of every step after start-up.
     - ``tests/test_stage_meas.py`` (a small late step sets the figure).
   * - 35
     - The output cascode (-26 mV at ss_hot) and the reference cascodes
       (-116 and -158 mV) left saturation in transients.
     - moderate
     - Reference cascodes of standard threshold (the LVT ones left their
       sinks 0.18 V spare), and the cascode gate vnc fed half from iref so
       that it falls less in low power.
     - stage_settle prints each group's least transient and settled margin
       at every corner in both speeds, held by the rows
       ``output_cascode_margin``, ``reference_cascode_margin`` and their
       low-power rows.
   * - 36
     - Lesser findings: the hold switch's comment said 0.9 kohm (2.2 at
       ss_hot); no wire load on holdp, holdn or the V/I's outputs; three
       stages load the fixture's bias lines, fourteen the slice's;
       slice_sine started four ngspice runs whatever its job count; the
       layout scripts hold a net-agnostic router.
     - minor
     - Comments measured at the corners they name; the loads of case 31;
       slice_sine prints each bias line's departure at the stages' sampling
       instants and runs no more ngspice processes at once than the cores
       that signoff hands it; the layout scripts place and wire from hand
       tables, and refuse stubs or columns of two nets that would touch.
     - ``bias_*_deviation_mv`` and ``wall_*_s`` of slice_sine;
       ``tests/test_slice_bench.py``.
   * - 37
     - A lower gm/I on M1 raises stage 1's input by about 0.2 V, which the
       V/I's pair and tail cannot share by moving the input common mode.
     - serious
     - M1 is not taken to a lower gm/I: the degenerated attempt kept the
       diode's voltage and gained nothing (design notes, "Input-referred
       noise above the row").
     - frontend_ac's pair and tail margins at every corner (rows
       ``vi_pair_margin`` and ``vi_tail_margin``), and slice_sine's least
       margins over its record (``vi_pair_margin_transient`` and
       ``vi_tail_margin_transient``).
   * - 38
     - The output node has no room for quieter sources at the new diode
       voltage, on either side.
     - serious
     - The sources keep their form; both sides are held settled and in
       transients.
     - stage_settle's ``output_nmos_margin_mv`` and ``output_pmos_margin_mv``
       (and ``_settled``), rows ``output_nmos_margin``,
       ``output_pmos_margin`` and their low-power rows.
   * - 39
     - The noise budget of 0.40 LSB cannot be met as split.
     - serious
     - Three attempts on the corrected estimate with the law's prediction
       beside each, and the least noise the structure reaches within the
       power, settling and headroom limits (about 0.46 LSB); the row stays
       pending with its best figure.
     - frontend_noise's breakdown at ss_hot for each attempt (design notes,
       "Input-referred noise above the row").
   * - 40
     - 0.42 LSB of noise gives less than 7.0 bit at ff_hot through the
       converter.
     - serious
     - As case 28; the enob row follows input_noise and stays pending.
     - model_adc's ``enob`` at every corner.
   * - 41
     - A bootstrapped hold switch adds 170 to 280 MOSFETs and takes
       slice_sine at ss_hot past its run limit.
     - moderate
     - A wider LVT switch (4 um, 0.61 kohm at ss_hot), no boost: the PMOS
       half of a complementary switch conducted only 0.11 to 0.15 mS at the
       diode's voltage, and a native switch leaked in low-power hold.
     - CI's bench-time table with the slice's MOSFET count
       (``tools/bench_times.py``); settling and noise at ss_hot.
