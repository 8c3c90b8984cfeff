# canter-slice

canter-slice is one conversion slice for the acquisition chip of a real-time
digital oscilloscope: an 8-bit current-mode pipeline ADC on SKY130 at 1.8 V.
It converts at 32 MS/s, or at 8 MS/s with a quarter of the bias current when
the speed pin is low. Fourteen identical radix-1.6 switched-current stages
resolve one bit each, and an offline bit-weight calibration removes their gain
and offset errors. The scope chip interleaves many slices behind one front end.
The approach follows the current-mode pipeline of "A 4 GSample/s 8-bit ADC in
0.35 um CMOS" (Poulton et al., sections "Current-Mode Pipeline ADC" and
"Offline Calibration").

```
 vinp/vinn ─► track/hold ─► V/I ─► stage 1 ─► stage 2 ─► ... ─► stage 14 ─► resp/resn
   (25 Ω)     NMOS + 100 fF        │  ▲cmp 1    │  ▲cmp 2           │ ▲cmp 14
 clk ─► clock phases ──────────────┴──┴─────────┴──┴────────────────┴─┘
 iref, speed ─► bias ─────────────► every block
 b13 (stage 1) ... b0 (stage 14) ─► radix converter (not built yet) ─► code[7:0]
```

## Results

Figures at the typical corner (tt, 1.80 V, 27 C) from the schematics on
transistors, with junction areas and estimated wire loads. Each names the bench
whose run made it, `signoff sim signoff/slice.toml BENCH --corner tt` on this
tree. "Schematic" means the hand-written cells, "transistors" the whole slice
of them in one run. Rows not met yet stand in `signoff/pending`.

| Row | Limit | Figure at tt | From | Run |
|---|---|---|---|---|
| residue_gain | 1.50 to 1.70, every corner and mismatch sample | 1.556 fast, 1.541 low power without mismatch; mismatch samples fall outside (pending) | schematic | stage_gain |
| residue_linearity | at most 0.1 %FS | 0.027 %FS | schematic | stage_residue |
| settling_fast | at most 15 ns | 8.8 ns | schematic | stage_settle |
| settling_lowpower | at most 60 ns | 46.1 ns | schematic | stage_settle |
| stage_stability | at most 5% overshoot | 0.65% | schematic | stage_settle |
| track_bandwidth (at ss_cold) | at least 500 MHz | 2180 MHz | schematic | frontend_ac |
| track_bandwidth_typical (stretch) | at least 1000 MHz | 2180 MHz | schematic | frontend_ac |
| input_noise (at ss_hot) | at most 0.4 LSB | 0.59 LSB, unmet (pending) | schematic, estimate from .noise | frontend_noise |
| function_typical | at least 7.0 bit | 7.65 bit | transistors | slice_sine |
| function (every corner) | at least 7.0 bit | 7.65 bit | transistors | slice_sine |
| power_fast | at most 10 mW | 7.99 mW | transistors | slice_sine |
| power_lowpower | at most 3 mW | 2.17 mW | transistors | slice_lowpower |
| comparator_threshold (project row) | within 12.5% of the stage range, every corner and mismatch sample | 0.39% without mismatch; mismatch samples fall outside (pending) | schematic | stage_gain |
| enob, missing_codes, model_agreement | | model not built yet (pending) | model | model_adc, slice_sine |
| enob_lowpower (stretch) | at least 7.3 bit | model not built yet; a stretch row is only printed | model | model_adc |
| logic rows | | radix converter not built yet (pending) | | radix_bench, radix_reset, radix_flow |

Other figures of the same runs at tt: the slice's fitted amplitude is
-0.52 dBFS with no code at 0 or 255; every stage's output common mode is
45.1 uA (12.2 uA at low power); the least setup and hold margins of the bits
at their capture edges are 14.7 ns and 16.4 ns; eight DC inputs at 8 MS/s
convert within 0.69 LSB of their values; the stage's common-mode gain is
0.008 (0.04 at low power) and its switch has 375 mV of overdrive at 1.4 I_B.
The same whole-slice bench at the other corners gives 7.71 bit at ss_cold,
7.63 at ss_hot and 7.51 at ff_hot, with 7.1 to 9.0 mW
(`signoff sim signoff/slice.toml slice_sine --corner ss_cold,ss_hot,ff_hot`).

![Whole slice at tt](doc/img/slice_sine_tt.png)
![Stage residue at tt](doc/img/stage_residue_tt.png)
![Largest residue step at tt](doc/img/stage_settle_tt.png)

The plots are drawn by `tools/plots.py` from the tt runs above.

The whole-slice run converts a 32-sample coherent sine through all 892
MOSFETs in fast mode. Its ENOB comes from a three-parameter sine fit to
the calibrated reconstruction before 8-bit rounding, with the ideal rounding
noise added; the weights come from the bench's own stage and front-end
characterisation at the same corner.

## Using it

On a fresh machine with the tools below, two commands do all the set-up:

| command | what it does |
|---|---|
| `make slice` | runs the whole slice at tt and prints its ENOB (`enob`) and power (`power_mw`) with its other figures |
| `make test` | runs the project's tests (the command that CI runs) |

`make sim BENCH=stage_gain CORNER=ss_hot` runs one bench at one corner, and
`make signoff` runs the whole sign-off (about 30 minutes on 8 cores).

Tools the project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. Today it ends `SIGNOFF OPEN`: every failing
  item is in `signoff/pending`.
- ngspice 45 and the SKY130A kit under `$PDK_ROOT`.
- Python 3 with numpy and pytest (`requirements.txt`, installed by both make
  targets); matplotlib only for `make plots`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `canter_slice.spice` is written by `tools/top_netlist.py` |
| `benches/` | ngspice decks, their shared fixture, and the Python that turns waveforms into figures |
| `meas/` | the measurements: sine fit and ENOB, reconstruction, stage fits, margins, waveform reader |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the clock phases; `tests/faults/` holds planted faults |
| `doc/` | design notes, design review and plots (`doc/img/`, drawn by `tools/plots.py`) |

## CI time

One `.ci/run` on a fresh clone, on the 8-core development machine, took
29 minutes: 30 s of tests, 27 minutes of the sign-off's rows and 2 minutes
of its planted fault, and ended `SIGNOFF OPEN`. Wall time of each bench run
in that run, several runs sharing the cores at once:

| bench | runs | longest (s) | all runs (s) |
|---|---|---|---|
| stage_gain | 40 | 160 | 5005 |
| stage_residue | 4 | 142 | 509 |
| stage_settle | 4 | 139 | 499 |
| frontend_ac | 2 | 2 | 4 |
| frontend_noise | 1 | 7 | 7 |
| slice_sine | 4 | 901 | 3543 |
| slice_lowpower | 1 | 448 | 448 |

The whole-slice run in slice_sine accepts 16,409 to 16,617 timepoints over
41 clock periods at the four corners (`timepoints`), and the low-power one
7,660 over 18 periods. CI prints this table from the run folders with
`tools/bench_times.py`.
