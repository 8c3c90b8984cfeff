canter-slice datasheet
======================

canter-slice is one conversion slice of a real-time oscilloscope's
acquisition chip: an 8-bit current-mode pipeline ADC on SKY130 at 1.8 V. A
single NMOS track/hold samples the differential input on the falling edge of
clk, a degenerated V/I turns the held voltage into a current, and fourteen
identical radix-1.6 switched-current stages resolve one bit each. The bits
leave the slice as they are decided. A synthesisable radix converter captures
them, lines up the fourteen bits of each sample and forms the 8-bit code from
weights, an offset and a third-order term that an offline least-squares fit
finds on a DC ramp. The speed pin selects 32 MS/s, or 8 MS/s at a quarter of
the bias current.

Every figure below names where it comes from. "Extracted stage" is the
drawn stage's merged extracted netlist with the other blocks as hand-written
netlists, the comparator among them, and estimated wire loads only where no
cell is drawn; "transistors" is the whole slice in one ngspice run on the
same netlists, and "model" is the real-number SystemVerilog model with its
parameters from block runs at the same corner. The drawn comparator passes
DRC and LVS, but its latch nodes glitch its steering, so the slice simulates
its schematic (design notes). Noise figures are estimates from .noise,
because ngspice has no periodic noise analysis and its devices are silent in
transient.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fast (speed high)
     - Low power (speed low)
   * - Sample rate (clk)
     - 32 MS/s
     - 8 MS/s
   * - Supply vdd
     - 1.71 to 1.89 V
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 85 C
     - 0 to 85 C
   * - Input full scale
     - 250 mV peak differential
     - 250 mV peak differential
   * - Input common mode
     - 0.50 V
     - 0.50 V
   * - 1 LSB at the input
     - 1.953 mV
     - 1.953 mV
   * - Stage bias a side, I_B
     - 45 uA
     - 11.25 uA
   * - Reference step, I_ref
     - 35.5 uA (0.79 I_B)
     - 9.5 uA

The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, 0 C), ss_hot (1.71 V,
85 C) and ff_hot (1.89 V, 85 C), with the resistors and capacitors high at
the slow corners and low at ff_hot.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V supply and ground.
   * - vinp, vinn
     - analog in
     - Differential input, 250 mV peak at full scale around 0.50 V. The
       benches drive each side through 25 ohm.
   * - clk
     - in
     - Sample clock, rail to rail with a 50% duty cycle (benched with 100 ps
       edges through 50 ohm). The track/hold tracks while clk is high and
       samples on its falling edge.
   * - iref
     - analog in
     - 10 uA sourced into the pin, which is an NMOS diode to vss with 1.8 pF
       of filter capacitance.
   * - speed
     - in
     - High (vdd) for 32 MS/s, low (vss) for 8 MS/s at a quarter of every
       bias current.
   * - b13 to b0
     - out
     - Decisions of stages 1 to 14, b13 from stage 1. Each is a static CMOS
       output that holds from one decision to the next.
   * - resp, resn
     - analog out
     - Residue currents of stage 14. They must be sunk into a diode load
       like a stage input (the benches use an LVT diode of five 2/1 um
       units a side).

Bit timing
----------

Stage k holds sample n, taken at the falling edge t_n, from t_n + k T/2, so
odd stages hold and decide after a rising edge and even stages after a
falling edge. A bit changes a decision delay after the edge that launches it
and then stands for one whole period, until the same stage decides the next
sample. It is captured half a period after the launching edge: odd stages
(b13, b11, ..., b1) on the falling edge of clk, even stages (b12, ..., b0) on
the rising edge. The radix converter's constraints give each bit an input
delay of 0.8 ns to 6.0 ns from its launching edge, a window wider than the
decision delays that the whole slice shows at its corners.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Source
   * - Setup margin at the capture edge, every bit, fast mode
     - at least 11.7 ns (ss_hot)
     - transistors (slice_sine, CI run of b0fc06c)
   * - Hold margin at the capture edge, every bit, fast mode
     - at least 16.7 ns (ff_hot)
     - transistors (slice_sine, same run)
   * - Bit change after its launching edge, every bit, fast mode
     - 1.04 ns (ff_hot) to 3.91 ns (ss_hot), none outside 0.8 to 6.0 ns
     - transistors (slice_sine, same run, ``launch_min_ns``,
       ``launch_max_ns``, ``launch_outside_window``)
   * - Last bit (b0) of sample n captured
     - t_n + 7.5 T
     - design
   * - Code of sample n registered by the radix converter
     - t_n + 11.5 T, the twelfth rising edge after the sample
     - radix_reset (12 rising edges before and after a reset)

Radix converter
---------------

The converter (rtl/radix_converter.sv) captures each bit on its edge, adds
the weights of each pair of stages to the sample's partial sum as the pair
arrives, so that each cycle holds one three-term addition, applies the
third-order term to the sum s, and rounds and saturates the result to 8
bits::

    code = round(s + c (s - 128)^3), s = b13 w13 + ... + b0 w0 + offset

The term is formed in fixed point (s - 128 rounded to a quarter code and
held within 256 codes, c rounded to 2^-28 per code squared), which keeps its
error under 0.05 code over the whole range for any c up to 6e-6 per code
squared (``tests/test_converter.py``). The fit gives 9.2e-7 and 4.6e-7 at
tt without noise in fast and low-power mode.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Description
   * - clk
     - 1
     - The slice's sample clock.
   * - rst_n
     - 1
     - Asynchronous reset, active low, released through a two-flop
       synchroniser. Reset loads the nominal radix-1.6 weights.
   * - bits
     - 14
     - b13 to b0 from the slice.
   * - weight_write
     - 1
     - Writes weight_data to weight_address on a rising edge.
   * - weight_address
     - 4
     - 0 to 13 select w0 to w13, 14 the offset, 15 the cubic c.
   * - weight_data
     - 18
     - Signed word: a weight or the offset in 1/256 of a code, the cubic in
       2^-32 per code squared.
   * - code
     - 8
     - round(s + c (s - 128)^3), saturated to 0 and 255.
   * - code_valid
     - 1
     - High once the pipeline holds whole samples after reset.

A code in flight while a word is written is formed with both the old and
the new word, so the ten codes after a write are not to be used. Reset loads
the nominal radix-1.6 weights and a cubic of zero, so calibration must write
its words again after every reset.

Calibration
-----------

The weights come from a DC ramp of at least 4096 levels that passes full scale
by 2% at both ends. meas/weight_fit.py solves by least squares for the 14
weights, the offset and a third-order term on the ramp's bits against its
input levels, then refers the result to codes (128 codes to the peak). It
refuses a ramp file that is missing, truncated or garbled, a ramp shorter
than 1024 levels or out of order, and a reversed bit order. model_adc runs
this procedure on the model at each corner and speed, prints the weights it
found (``weight_b13_lsb`` to ``weight_b0_lsb``, ``weight_offset_lsb``,
``fit_cubic_per_code2``), rounds them to the converter's words
(``word_0`` to ``word_15``, written to ``words.txt`` in its run folder) and
forms its codes from those words with the converter's own arithmetic. A ramp
on which a bit never changes leaves that bit's weight undetermined, and the
fit refuses it as a converter it cannot calibrate.

Performance
-----------

The figures below are the worst over the four corners and, where a row asks
for it, ten mismatch samples, from one CI run of commit b0fc06c on a fresh
clone (``signoff run signoff/slice.toml``, 31 minutes on 8 cores for the
whole ``.ci/run``). The margin is the distance to the limit, negative where
the row is not met. The logic rows run once, with their own timing corners
in the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 10 14 14

   * - Row
     - Limit
     - Worst figure (where)
     - Margin
     - Source
     - Bench
   * - residue_gain
     - 1.50 to 1.70, every corner and sample
     - 1.5508 to 1.6538 (ss_cold, sample 4)
     - 0.0462
     - extracted stage
     - stage_gain
   * - residue_linearity
     - at most 0.1 %FS
     - 0.092 %FS (ss_hot)
     - 0.008 %FS
     - extracted stage
     - stage_residue
   * - settling_fast
     - at most 15 ns
     - 14.00 ns (ss_hot); 14.50 ns with the extracted comparator
       (``signoff/stage.toml``)
     - 1.00 ns
     - extracted stage
     - stage_settle
   * - settling_lowpower
     - at most 60 ns
     - 27.66 ns (ss_hot)
     - 32.34 ns
     - extracted stage
     - stage_settle
   * - stage_stability
     - at most 5% overshoot
     - 0.098% (ff_hot)
     - 4.90%
     - extracted stage
     - stage_settle
   * - track_bandwidth
     - at least 500 MHz at ss_cold
     - 935 MHz
     - 435 MHz
     - schematic
     - frontend_ac
   * - track_bandwidth_typical (stretch)
     - at least 1000 MHz at tt
     - 1213 MHz
     - 213 MHz
     - schematic
     - frontend_ac
   * - input_noise
     - at most 0.4 LSB at ss_hot
     - 0.514 LSB, an estimate from .noise, not met
     - -0.114 LSB
     - extracted stage
     - frontend_noise
   * - function_typical
     - at least 7.0 bit at tt
     - 7.816 bit
     - 0.816 bit
     - transistors
     - slice_sine
   * - function
     - at least 7.0 bit, every corner
     - 7.796 bit (ss_hot)
     - 0.796 bit
     - transistors
     - slice_sine
   * - power_fast
     - at most 10 mW at tt
     - 8.370 mW
     - 1.630 mW
     - transistors
     - slice_sine
   * - power_lowpower
     - at most 3 mW at tt
     - 2.329 mW
     - 0.671 mW
     - transistors
     - slice_lowpower
   * - enob
     - at least 7.0 bit, every corner
     - 6.874 bit (ss_hot), not met
     - -0.126 bit
     - model, through the converter's arithmetic
     - model_adc
   * - missing_codes
     - none, every corner
     - 0
     - met
     - model
     - model_adc
   * - enob_lowpower (stretch)
     - at least 7.3 bit
     - 6.066 bit (ss_hot), not met
     - -1.234 bit
     - model
     - model_adc
   * - model_agreement
     - at most 1.0 LSB rms at tt
     - 0.184 LSB
     - 0.816 LSB
     - model against transistors
     - slice_sine
   * - radix_bench
     - no failure
     - 0 of 2794 codes
     - met
     - logic in Icarus
     - radix_bench
   * - radix_reset_unknown
     - no unknown output
     - 0
     - met
     - logic in Icarus
     - radix_reset
   * - radix_reset_depth
     - no change of depth
     - 0 (12 cycles before and after)
     - met
     - logic in Icarus
     - radix_reset
   * - flow_violations
     - none
     - 0
     - met
     - stock flow, sky130hd
     - radix_flow
   * - setup_slack_slow, hold_slack_slow
     - at least 0 ns, 5% derate
     - 5.157 ns, 0.367 ns
     - as shown
     - stock flow, ss 100 C 1.60 V
     - radix_flow
   * - setup_slack_fast, hold_slack_fast
     - at least 0 ns, 5% derate
     - 9.777 ns, 0.165 ns
     - as shown
     - stock flow, ff -40 C 1.95 V
     - radix_flow
   * - comparator_threshold (project row)
     - within 12.5% of the stage range, every corner and sample, both speeds
     - 16.63% (ss_cold, sample 2), 6 of 80 values outside, not met
     - -4.13%
     - extracted stage
     - stage_gain
   * - lowpower_conversion (project row)
     - eight DC inputs within 2 LSB at 8 MS/s, every corner
     - 1.20 LSB (ff_hot)
     - 0.80 LSB
     - transistors
     - slice_lowpower
   * - converter_rtl, converter_rtl_lowpower (project rows)
     - no code of the RTL differs from the converter's arithmetic, every corner
     - 0 of 8192 codes a corner and speed
     - met
     - logic on the model's bits
     - model_adc
   * - bit_launch_window (project row)
     - no bit change outside 0.8 to 6.0 ns after its launching edge, every corner
     - 0 (1.04 to 3.91 ns)
     - 0.24 ns early, 2.09 ns late
     - transistors
     - slice_sine
   * - vi_pair_margin, vi_tail_margin (project rows)
     - at least 0 mV, both speeds, every corner
     - 113.7 mV (ff_hot), 24.2 mV (ss_cold)
     - as shown
     - schematic
     - frontend_ac
   * - vi_pair_margin_transient, vi_tail_margin_transient (project rows)
     - at least 0 mV over the sine record, every corner
     - 99.7 mV (ff_hot), 27.4 mV (ss_cold)
     - as shown
     - transistors
     - slice_sine
   * - output_cascode_margin, reference_cascode_margin, copy_cascode_margin (project rows)
     - at least 0 mV in transients, both speeds, every corner
     - 25.4 mV (ss_hot), 40.4 mV (ss_hot), 242.4 mV (ss_hot, low power)
     - as shown
     - extracted stage
     - stage_settle
   * - output_nmos_margin, output_pmos_margin (project rows)
     - at least 0 mV in transients, both speeds, every corner
     - 25.4 mV (ss_hot), 81.3 mV (ff_hot, low power)
     - as shown
     - extracted stage
     - stage_settle

Three rows are not met and stand in the pending list. The noise estimate
splits at ss_hot into 0.114 LSB from the track/hold, 0.155 from the V/I,
0.277 from stage 1 and 0.388 from stages 2 to 14. The model carries the
same sampled noise and its ENOB follows it, while the transistor slice,
whose devices are silent in transient, converts at 7.80 to 7.83 bit. The
comparator's threshold misses in low power with its MOS lift capacitors on
the schematic, and reads at most 11.9% on both extracted cells. The design
notes keep the attempts and the analysis.

The model's figures at each corner, fast mode then low power (model_adc in
the same CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - ENOB at 15.008 MHz
     - ENOB near DC (23 kHz)
     - ENOB at 8 MS/s (3.75 MHz)
     - Missing codes
   * - tt
     - 6.932
     - 6.956
     - 6.178
     - 0, 0
   * - ss_cold
     - 6.986
     - 6.985
     - 6.208
     - 0, 0
   * - ss_hot
     - 6.874
     - 6.874
     - 6.066
     - 0, 0
   * - ff_hot
     - 6.908
     - 6.891
     - 6.160
     - 0, 0

ENOB near DC and at 15 MHz agree within 0.03 bit at every corner, so the
model's track/hold aperture, third-order terms and stage memory cost no
measurable resolution at 15 MHz. On slice_sine's own 32 sampling instants
the model's calibrated codes lie within 0.112 to 0.219 LSB rms of the
transistor slice's over the corners, 0.544 LSB at the most.

Every model ENOB above is (SINAD - 1.76)/6.02 of the converter's 8-bit codes,
with SINAD measured on the -0.5 dBFS sine itself and not referred to full
scale, which would add about 0.08 bit. The codes are those that the radix
converter forms from the words that the fit downloads, computed with its
integer arithmetic (``meas/converter.py``), and the converter's RTL in
Icarus gives the same codes from the same words on the ramp and the sine
at every corner (rows ``converter_rtl`` and ``converter_rtl_lowpower``).
The transistor rows function and function_typical are instead the sine fit
of the calibrated reconstruction before rounding with the ideal rounding
noise added, as their definition says.

Model under stage mismatch
--------------------------

This record was made on the stage and comparator before their redesign for
noise and their redraw, and has not been run again. The model above gives its fourteen stages
the corner's one set of values.
``make mismatch`` of be0f80c (doc/results/mismatch.txt) draws each stage's
gain, output offset and threshold from the spread of stage_gain's ten
mismatch samples at the same corner and speed, 20 fixed draws, and
calibrates and converts each draw as model_adc does.

.. list-table::
   :header-rows: 1

   * - Corner, speed
     - ENOB, nominal stages
     - Least / mean ENOB over 20 draws
     - Draws with missing codes
     - Draws the ramp fit cannot calibrate
   * - tt, fast
     - 6.956
     - 6.94 / 6.96
     - 0
     - 0
   * - tt, low power
     - 6.256
     - 6.20 / 6.25
     - 2
     - 1
   * - ss_hot, fast
     - 6.920
     - 6.89 / 6.91
     - 0
     - 0
   * - ss_hot, low power
     - 6.123
     - 6.05 / 6.10
     - 3
     - 1

In fast mode mismatch costs at most 0.03 bit and no codes. In low power a
draw can lose codes, and one draw of twenty (the same draw at both corners)
leaves a stage's bit constant over the whole ramp, so the fit cannot
determine its weight and refuses the ramp. The spread behind the low-power
threshold is set mostly by one of stage_gain's ten samples, the one that
held the comparator threshold row open at the time.

Power by block
--------------

Mean supply power while converting, transistors at tt, from the block
supply monitors of the whole-slice runs (slice_sine and slice_lowpower in the
same CI run). The rest of the total is the 10 uA reference current.

.. list-table::
   :header-rows: 1

   * - Block
     - Fast (mW)
     - Low power (mW)
   * - 14 stages
     - 7.316
     - 1.990
   * - 14 comparators
     - 0.542
     - 0.168
   * - V/I
     - 0.165
     - 0.047
   * - Bias generator
     - 0.182
     - 0.069
   * - Clock phases
     - 0.146
     - 0.037
   * - Track/hold
     - 0.000
     - 0.000
   * - Whole slice
     - 8.370
     - 2.329

Over the corners the fast-mode total runs from 7.48 mW (ss_cold) to 9.41 mW
(ff_hot). The radix converter is not in these figures.

Layout
------

The stage and its comparator are drawn in Magic Tcl from the kit's device
generators, placed in rows and wired on hand-written channels of metal-2
tracks with metal-3 columns (``layout/``). Together they form one tile, the
comparator against the stage's right side, and fourteen tiles abut in the
slice's column:

- The residue enters each stage at its bottom edge and leaves at its top
  edge at the same x, so that stage k+1's inputs land on stage k's outputs;
  the crossing of the outputs is drawn inside the stage.
- The comparator's sense and steering pins face the stage's at the same
  heights and in the same order. The sense wires are of equal length inside
  each cell (76.0 um in the stage, 47.1 um in the comparator).
- vss, vdd and the bias lines (vnc, vnb, vpb, vpc in the stage, speed in
  the comparator) run through both cells on metal 3 from the bottom edge to
  the top edge. The clocks alternate between neighbouring tiles, so track
  enters each stage at its left edge and latch each comparator at its right
  edge; the bits d and db leave on the right.
- The input diodes and held mirrors of both sides form one common-centroid
  row with dummies, checked by ``make array_check``. The comparator is drawn
  mirror-symmetric about one axis, its input and latch pairs in ABBA order
  with dummies.

Every pin lies on its cell's boundary (``make tile_check``). Both cells pass
signoff's DRC and LVS, and ``signoff/stage.toml`` simulates their merged
extracted netlists (``make extracted``); the slice simulates the extracted
stage and the comparator's schematic, because the drawn comparator's latch
nodes carry about 21 fF each and glitch its steering (design notes). The column (``make column``) is placed by
abutment alone for its area and floorplan; its own DRC and LVS go through
signoff once the whole slice is drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Source
   * - stage
     - 79.3 x 99.7
     - 7903.6
     - drawn, signoff/stage.toml
   * - comparator
     - 35.3 x 99.7
     - 3523.2
     - drawn, signoff/stage.toml
   * - column of fourteen tiles
     - 114.6 x 1395.5
     - 159975
     - placed, ``make column``
   * - radix converter
     - 320 x 320 die
     - 102499 die, 42927 of cells (3645 cells, 44% utilisation)
     - stock flow, sky130hd (radix_flow)

The track/hold, V/I, bias generator and clock phases are not drawn.

.. image:: img/stage_layout.png

.. image:: img/comparator_layout.png

The drawn stage (left edge at x = 0, inputs at the bottom, hold capacitors at
the bottom on each side of the residue columns) and comparator
(``make layout_images``).

.. image:: img/column_layout.png

The column of fourteen tiles (``make column``).

Curves
------

.. image:: img/stage_residue_tt.png

Residue transfer of one stage at tt, schematic with estimated wire loads,
with its error from the fitted line (stage_residue, CI run of 8f766d6).

.. image:: img/stage_settle_tt.png

Largest residue step into the next stage at tt (stage_settle, same run).

.. image:: img/slice_sine_tt.png

Whole transistor slice on the 32-sample 15 MHz sine at tt, with the model's
codes at the same instants through the same weights (slice_sine, same run).

.. image:: img/model_enob.png

Calibrated model against input frequency and amplitude, at tt and ff_hot in
both speeds (``make sweeps`` of commit a56d0eb, doc/results/sweeps.txt, on
the model parameters of the earlier stage; not run again since the redesign).
Above 4 MHz the low-power rate undersamples.

.. image:: img/stage_layout.png

.. image:: img/comparator_layout.png

The drawn stage and comparator (``make layout_images``).
