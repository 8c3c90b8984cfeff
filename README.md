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
 b13 (stage 1) ... b0 (stage 14) ─► radix converter (logic) ─► code[7:0]
```

## Results

The datasheet (`doc/datasheet.rst`) gives every row with its worst-corner
figure, margin, source and run, both speeds, pins, bit timing, latency,
power by block, the model under stage mismatch, layout areas and the main
curves. Its figures come from one `.ci/run` on a fresh clone of commit
a56d0eb. The main rows:

| Row | Limit | Worst figure (corner) | From | Run |
|---|---|---|---|---|
| function | at least 7.0 bit, every corner | 7.684 bit (ff_hot) | transistors | CI of a56d0eb, slice_sine |
| enob | at least 7.0 bit, every corner | 6.910 bit (ff_hot), unmet (pending) | model, through the converter's arithmetic | CI of a56d0eb, model_adc |
| missing_codes | none | 0 at every corner | model, through the converter's arithmetic | CI of a56d0eb, model_adc |
| model_agreement | at most 1.0 LSB rms at tt | 0.251 LSB | model against transistors | CI of a56d0eb, slice_sine |
| input_noise | at most 0.4 LSB at ss_hot | 0.491 LSB, unmet (pending) | .noise estimate | CI of a56d0eb, frontend_noise |
| settling_fast | at most 15 ns | 13.51 ns (ss_hot) | extracted | CI of a56d0eb, stage_settle |
| power_fast, power_lowpower | at most 10 mW and 3 mW at tt | 8.869 mW and 2.482 mW | transistors | CI of a56d0eb, slice_sine and slice_lowpower |
| comparator_threshold (project row) | within 12.5% of the range | 39.2% in one mismatch sample of ten, unmet (pending) | extracted | CI of a56d0eb, stage_gain |
| converter_rtl, converter_rtl_lowpower (project rows) | no code of the RTL differs from the converter's arithmetic | 0 at every corner | logic on the model's bits | CI of a56d0eb, model_adc |
| bit_launch_window (project row) | no bit change outside the constrained 0.8 to 6.0 ns | 0 at every corner (1.41 to 4.48 ns) | transistors | CI of a56d0eb, slice_sine |
| logic rows | no failure, no unknown output, depth kept, no violation, no negative slack | all met, least slack 0.165 ns (hold, fast corner) | logic, stock flow | CI of a56d0eb, radix_bench, radix_reset, radix_flow |

The model's ENOB is held below 7.0 bits by the same sampled noise that the
input_noise row measures. Without it the model gives 7.878 bit at tt
through the converter's arithmetic (design notes, "Model ENOB held below 7.0
bits by the sampled noise"). Under stage mismatch drawn from stage_gain's
samples, fast mode keeps every code in 20 draws at tt and ss_hot (`make
mismatch` of be0f80c, in the datasheet).

![Whole slice at tt, with the model's codes](doc/img/slice_sine_tt.png)
![Calibrated model against frequency and amplitude](doc/img/model_enob.png)

`tools/plots.py` draws the plots, from the tt runs of that CI run and from
the run of `make sweeps` recorded in `doc/results/sweeps.txt`.

## Using it

On a fresh machine with the tools below, two commands do all the set-up:

| command | what it does |
|---|---|
| `make slice` | runs the whole slice at tt and prints its ENOB (`enob`), power (`power_mw`) and agreement with the model (`model_rms_lsb`) with its other figures |
| `make test` | runs the project's tests (the command that CI runs) |

`make model` builds the model in Verilator, `make radix` runs the radix
converter's bench and reset test, `make flow` takes it through the stock
flow, and `make sweeps` runs the model's ENOB against input frequency and
amplitude at tt and ff_hot in both speeds, appending the figures of each
run, failures too, to `doc/results/sweeps.txt` (about 2 minutes).
`make mismatch` runs stage_gain's ten mismatch samples at tt and ss_hot,
draws each of the model's fourteen stages from their spread, twenty draws in
both speeds, and appends each draw's ENOB and missing codes, failures too, to
`doc/results/mismatch.txt` (about 20 minutes).
`make sim BENCH=stage_gain CORNER=ss_hot` runs one bench at one corner,
`make signoff` runs the whole sign-off of both configurations (23 to 50
minutes on 8 cores, as fast as the machine runs that day), and `make crossed` runs each block's shortest bench at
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
- Verilator 5 and Icarus Verilog, for the real-number model and the radix
  converter's benches; Yosys and OpenROAD with the stock flow under
  `$FLOW_HOME`, for `make flow`.
- Python 3 with numpy and pytest (`requirements.txt`, installed by both make
  targets); matplotlib only for `make plots` and `make sweeps`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `canter_slice.spice` is written by `tools/top_netlist.py` |
| `layout/` | Magic Tcl scripts that draw the stage and the comparator from the kit's device generators |
| `benches/` | ngspice decks, their shared fixture, and the Python that turns waveforms into figures |
| `meas/` | the measurements: sine fit and ENOB, reconstruction, stage fits, margins, waveform reader, weight fit, model parameter fits |
| `model/` | the real-number SystemVerilog model, one module a block, and `run.py` that builds and runs it |
| `rtl/` | the radix converter |
| `flow/` | the converter's stock-flow configuration, constraints and script |
| `signoff/` | the sign-off configurations (`slice.toml`, `stage.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements, the tools and the clock phases; `tests/faults/` holds planted faults |
| `tools/` | top-level netlist writer, extracted-netlist merger, unit and MOSFET counts, plots, bench times |
| `doc/` | datasheet, design notes, design review, plots (`doc/img/`, drawn by `tools/plots.py`) and recorded sweeps (`doc/results/`) |

## CI time

One `.ci/run` on a fresh clone of commit a56d0eb, with an empty HOME, alone
on the 8-core development machine, took 28 minutes (177 CPU minutes): 41 s of
tests, the build of the drawn cells, `signoff/slice.toml` (1356 s for its
rows and 212 s for its three planted faults) and `signoff/stage.toml` (54 s
for its row, 3 s for its planted fault). They ended `SIGNOFF OPEN` and
`SIGNOFF PASS`. A second run, of commit 9dc7ca4 (one reader for the sweep,
draw and spread tables), took 29 minutes, gave the same figures and ended
the same way. The radix converter's flow now takes 701 s, against 383 s
before the converter applied its third-order term, and runs beside the
whole-slice benches. The machine's speed varies from run to run: the same
whole-slice deck took 1236 s at its longest in the run of d8e3b06 and 779 s
here. Wall time of each bench run, several runs sharing the cores at once,
with the MOSFETs of its largest deck (none for the logic benches):

| bench | runs | longest (s) | all runs (s) | MOSFETs |
|---|---|---|---|---|
| stage_gain | 40 | 75 | 2618 | 267 |
| stage_residue | 4 | 52 | 194 | 267 |
| stage_settle | 4 | 57 | 213 | 267 |
| frontend_ac | 4 | 2 | 8 | 156 |
| frontend_noise | 1 | 3 | 3 | 166 |
| slice_sine | 4 | 779 | 3009 | 992 |
| slice_lowpower | 4 | 457 | 1298 | 992 |
| model_adc | 4 | 267 | 910 | 267 |
| radix_bench | 1 | 2 | 2 | - |
| radix_reset | 1 | 1 | 1 | - |
| radix_flow | 1 | 701 | 701 | - |
| stage_settle (stage.toml) | 4 | 51 | 185 | 267 |

The whole-slice run in slice_sine accepts 15,933 to 16,373 timepoints over
41 clock periods at the four corners, and the low-power one 7,703 to 7,844
over 18 periods (`timepoints`). CI prints this table from the run folders with
`tools/bench_times.py`.
