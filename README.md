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

Worst figures over the four corners (tt, ss_cold, ss_hot, ff_hot) and the
mismatch samples, from one `.ci/run` on a fresh clone of commit d8e3b06
(`signoff run signoff/slice.toml` and `signoff run signoff/stage.toml`).
Every pipeline stage and comparator is simulated from the netlist extracted
from its drawn layout ("extracted"); the track/hold, V/I, bias and clock
phases are schematics with estimated wire loads ("schematic"). "Transistors"
means the whole slice of them in one run. Rows not met stand in
`signoff/pending`.

| Row | Limit | Worst figure (corner) | From | Run |
|---|---|---|---|---|
| residue_gain | 1.50 to 1.70, every corner and 10 samples | 1.548 to 1.622 | extracted | stage_gain |
| residue_linearity | at most 0.1 %FS | 0.072 %FS (ff_hot) | extracted | stage_residue |
| settling_fast | at most 15 ns | 13.51 ns (ss_hot) | extracted | stage_settle |
| settling_lowpower | at most 60 ns | 50.2 ns (ss_cold) | extracted | stage_settle |
| stage_stability | at most 5% overshoot | 0.45% (ss_cold) | extracted | stage_settle |
| track_bandwidth | at least 500 MHz at ss_cold | 950 MHz | schematic | frontend_ac |
| track_bandwidth_typical (stretch) | at least 1000 MHz at tt | 1234 MHz | schematic | frontend_ac |
| input_noise | at most 0.4 LSB at ss_hot | 0.491 LSB, unmet (pending) | schematic front end, extracted stage; estimate from .noise | frontend_noise |
| function_typical | at least 7.0 bit at tt | 7.68 bit | transistors | slice_sine |
| function | at least 7.0 bit, every corner | 7.68 bit (tt and ff_hot) | transistors | slice_sine |
| power_fast | at most 10 mW at tt | 8.87 mW | transistors | slice_sine |
| power_lowpower | at most 3 mW at tt | 2.48 mW | transistors | slice_lowpower |
| comparator_threshold (project row) | within 12.5% of the stage range, every corner, 10 samples, both speeds | 39.2% (ss_hot, low power, sample 8), 6 of 80 outside, all from sample 8, unmet (pending); the other nine samples within 10.0% | extracted | stage_gain |
| lowpower_conversion (project row) | eight DC inputs within 2 LSB at 8 MS/s, every corner | 0.63 LSB (ss_hot) | transistors | slice_lowpower |
| vi_pair_margin, vi_tail_margin (project rows) | at or above 0 mV, both speeds, every corner | 115 mV (ff_hot), 24 mV (ss_cold) | schematic | frontend_ac |
| settling_fast, drawn stage alone | at most 15 ns | 13.51 ns (ss_hot) | extracted | stage_settle in signoff/stage.toml |
| enob, missing_codes, model_agreement | | model not built yet (pending) | model | model_adc, slice_sine |
| enob_lowpower (stretch) | at least 7.3 bit | model not built yet; a stretch row is only printed | model | model_adc |
| logic rows | | radix converter not built yet (pending) | | radix_bench, radix_reset, radix_flow |

The drawn stage and comparator pass DRC (Magic and KLayout) and LVS, and
take 9320 um2 and 2425 um2 (`signoff/stage.toml` ends `SIGNOFF PASS`).

Other figures of the same run: the sine's fitted amplitude is -0.50 to
-0.49 dBFS with no code at 0 or 255; every stage's output common mode is
45.0 uA at tt; the least setup and hold margins of the bits at their capture
edges are 11.1 ns (ss_hot) and 17.0 ns (ff_hot); power in fast mode is 7.9
to 9.9 mW over the corners (9.94 mW at ff_hot); the front end's Gm is
151.9 uS (36.2 uS at low power) at tt. The noise estimate at ss_hot splits
into 0.115 LSB from the track/hold, 0.163 from the V/I, 0.329 from stage 1
and 0.306 from stages 2 to 14 (stage gain 1.589).

![Whole slice at tt](doc/img/slice_sine_tt.png)
![Stage residue at tt](doc/img/stage_residue_tt.png)
![Largest residue step at tt](doc/img/stage_settle_tt.png)
![Drawn stage](doc/img/stage_layout.png)
![Drawn comparator](doc/img/comparator_layout.png)

The plots are drawn by `tools/plots.py` from the tt runs of that CI run, and
the layouts by `make layout_images` from the built GDS.

The whole-slice run converts a 32-sample coherent sine through all 992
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

`make sim BENCH=stage_gain CORNER=ss_hot` runs one bench at one corner,
`make signoff` runs the whole sign-off of both configurations (30 to 50
minutes on 8 cores), and `make crossed` runs each block's shortest bench at
fourteen crossings of the supply, temperature and process ranges beyond the
locked corners (outside CI; results in the design notes).

Tools the project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. Today `signoff/slice.toml` ends
  `SIGNOFF OPEN` (every failing item is in `signoff/pending`) and
  `signoff/stage.toml` ends `SIGNOFF PASS`.
- ngspice 45 and the SKY130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, for the drawn stage and comparator (`make layout
  extracted` builds their GDS and merged extracted netlists under `build/`).
- Python 3 with numpy and pytest (`requirements.txt`, installed by both make
  targets); matplotlib only for `make plots`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `canter_slice.spice` is written by `tools/top_netlist.py` |
| `layout/` | Magic Tcl scripts that draw the stage and the comparator from the kit's device generators |
| `benches/` | ngspice decks, their shared fixture, and the Python that turns waveforms into figures |
| `meas/` | the measurements: sine fit and ENOB, reconstruction, stage fits, margins, waveform reader |
| `signoff/` | the sign-off configurations (`slice.toml`, `stage.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements, the tools and the clock phases; `tests/faults/` holds planted faults |
| `tools/` | top-level netlist writer, extracted-netlist merger, unit and MOSFET counts, plots, bench times |
| `doc/` | design notes, design review and plots (`doc/img/`, drawn by `tools/plots.py`) |

## CI time

One `.ci/run` on a fresh clone of commit d8e3b06 beside the shared folder,
alone on the 8-core development machine, took 41 minutes: 21 s of tests, the
build of the drawn cells, `signoff/slice.toml` (93 s of it for its planted
fault) and `signoff/stage.toml` (4 s for its planted fault). They ended
`SIGNOFF OPEN` and `SIGNOFF PASS`. That is above the 30 minutes we aim at.
The machine's speed varies from run to run: a run of commit 1fd4476, with
the same drawn cells and the same figures, took 51 minutes, and an earlier
run of the previous cells took 31. The change since then that costs time is
stage_gain's longer threshold ladder (a third more simulated time, design
notes, "Threshold ladder too short in low power"). The whole-slice runs and
the 40 stage_gain runs keep all eight cores busy for most of the run. Wall
time of each bench run in the d8e3b06 run, several runs sharing the cores at
once, with the MOSFETs of its largest deck:

| bench | runs | longest (s) | all runs (s) | MOSFETs |
|---|---|---|---|---|
| stage_gain | 40 | 193 | 6928 | 267 |
| stage_residue | 4 | 159 | 573 | 267 |
| stage_settle | 4 | 132 | 485 | 267 |
| frontend_ac | 4 | 4 | 13 | 156 |
| frontend_noise | 1 | 12 | 12 | 166 |
| slice_sine | 4 | 1236 | 4853 | 992 |
| slice_lowpower | 4 | 737 | 2863 | 992 |
| stage_settle (stage.toml) | 4 | 103 | 386 | 267 |

The whole-slice run in slice_sine accepts 15,933 to 16,370 timepoints over
41 clock periods at the four corners (`timepoints`), and the low-power one
7,706 to 7,844 over 18 periods. CI prints this table from the run folders
with `tools/bench_times.py`.
