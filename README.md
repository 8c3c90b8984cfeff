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
b0fc06c, in which the benches simulate the drawn stage's extracted netlist
and the comparator's schematic. The stage and comparator are drawn as one
tile that abuts in a column of fourteen; both pass DRC and LVS, and
`signoff/stage.toml` signs them off on their extracted netlists. The main
rows:

| Row | Limit | Worst figure (corner) | From | Run |
|---|---|---|---|---|
| function | at least 7.0 bit, every corner | 7.796 bit (ss_hot) | transistors, extracted stage | CI of b0fc06c, slice_sine |
| enob | at least 7.0 bit, every corner | 6.874 bit (ss_hot), unmet (pending) | model, through the converter's arithmetic | CI of b0fc06c, model_adc |
| missing_codes | none | 0 at every corner | model, through the converter's arithmetic | CI of b0fc06c, model_adc |
| model_agreement | at most 1.0 LSB rms at tt | 0.184 LSB | model against transistors | CI of b0fc06c, slice_sine |
| input_noise | at most 0.4 LSB at ss_hot | 0.514 LSB, unmet (pending) | .noise estimate, extracted stage | CI of b0fc06c, frontend_noise |
| settling_fast | at most 15 ns | 14.00 ns (ss_hot); 14.50 ns with both cells extracted | extracted stage; extracted stage and comparator | CI of b0fc06c, stage_settle in slice.toml and stage.toml |
| residue_linearity | at most 0.1 %FS | 0.092 %FS (ss_hot) | extracted stage | CI of b0fc06c, stage_residue |
| power_fast, power_lowpower | at most 10 mW and 3 mW at tt | 8.370 mW and 2.329 mW | transistors, extracted stage | CI of b0fc06c, slice_sine and slice_lowpower |
| comparator_threshold (project row) | within 12.5% of the range | 16.63% (ss_cold, sample 2), unmet (pending) | extracted stage, comparator's schematic | CI of b0fc06c, stage_gain |
| cascode and output-node margins (project rows) | at least 0 mV, settled and in transients | 25.4 mV (output cascodes, ss_hot) | extracted stage | CI of b0fc06c, stage_settle |
| converter_rtl, converter_rtl_lowpower (project rows) | no code of the RTL differs from the converter's arithmetic | 0 at every corner | logic on the model's bits | CI of b0fc06c, model_adc |
| bit_launch_window (project row) | no bit change outside the constrained 0.8 to 6.0 ns | 0 at every corner (1.04 to 3.91 ns) | transistors, extracted stage | CI of b0fc06c, slice_sine |
| logic rows | no failure, no unknown output, depth kept, no violation, no negative slack | all met, least slack 0.165 ns (hold, fast corner) | logic, stock flow | CI of b0fc06c, radix_bench, radix_reset, radix_flow |
| layout (stage.toml) | zero DRC errors, LVS match, settling on the extracted cells | met; stage 79.3 x 99.7 um, comparator 35.3 x 99.7 um, column of fourteen tiles 114.6 x 1395.5 um | drawn cells | CI of b0fc06c, signoff/stage.toml; `make column` |

The noise estimate holds stage 1's hold gates at their tracked voltage while
stage 2 samples it. The design notes ("Input-referred noise above the row")
record four attempts and show about 0.46 LSB as the least this structure
reaches within the power, settling and headroom limits; the drawn stage's
wiring then took 0.06 pF of hold capacitance back for settling, which puts
the estimate at 0.514 LSB. input_noise stays pending, and the model's ENOB,
which carries the same noise, stays under 7.0 bits. The comparator's
threshold misses in low power with its MOS gate-lift capacitors on the
schematic (at most 11.9% on both extracted cells, a run outside CI), and the
drawn comparator waits for a drawing with short latch nodes (design notes,
"Steering glitch from the drawn comparator's latch nodes").

![Whole slice at tt, with the model's codes](doc/img/slice_sine_tt.png)
![Calibrated model against frequency and amplitude](doc/img/model_enob.png)

`tools/plots.py` draws the plots, from the tt runs of the CI run of 8f766d6
(the stage's schematic) and from the run of `make sweeps` recorded in
`doc/results/sweeps.txt`.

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
`make signoff` runs the whole sign-off of both configurations (25 to 50
minutes on 8 cores, as fast as the machine runs that day), and `make crossed` runs each block's shortest bench at
fourteen crossings of the supply, temperature and process ranges beyond the
locked corners (outside CI; results in the design notes).

Tools the project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. Today `signoff/stage.toml` ends
  `SIGNOFF PASS` (the drawn stage and comparator: DRC, LVS, extraction and
  the settling row on their extracted netlists) and `signoff/slice.toml`
  ends `SIGNOFF OPEN`: every failing item is in `signoff/pending`. The slice
  simulates the extracted stage and the comparator's schematic, because the
  drawn comparator's latch nodes glitch its steering.
- ngspice 45 and the SKY130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, for the drawn stage and comparator: `make layout`
  builds their GDS under `build/`, `make extracted` merges Magic's netlists
  for the benches, `make array_check` checks the stage's common-centroid
  array, `make tile_check` the tile's abutting edges, and `make column`
  places fourteen tiles for the column's area and picture.
- Verilator 5 and Icarus Verilog, for the real-number model and the radix
  converter's benches; Yosys and OpenROAD with the stock flow under
  `$FLOW_HOME`, for `make flow`.
- Python 3 with numpy and pytest (`requirements.txt`, installed by both make
  targets); matplotlib only for `make plots` and `make sweeps`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `canter_slice.spice` is written by `tools/top_netlist.py` |
| `layout/` | Magic Tcl scripts that draw the stage and the comparator from the kit's device generators, placed and wired from hand tables |
| `benches/` | ngspice decks, their shared fixture, and the Python that turns waveforms into figures |
| `meas/` | the measurements: sine fit and ENOB, reconstruction, stage fits, margins, waveform reader, weight fit, model parameter fits |
| `model/` | the real-number SystemVerilog model, one module a block, and `run.py` that builds and runs it |
| `rtl/` | the radix converter |
| `flow/` | the converter's stock-flow configuration, constraints and script |
| `signoff/` | the sign-off configurations (`slice.toml`, `stage.toml`), the locked limits and the pending list |
| `tests/` | tests of the measurements, the tools and the clock phases; `tests/faults/` holds planted faults |
| `tools/` | top-level netlist writer, extracted-netlist merger, array, tile and column checks of the layout, unit and MOSFET counts, plots, bench times |
| `doc/` | datasheet, design notes, design review, plots (`doc/img/`, drawn by `tools/plots.py`) and recorded sweeps (`doc/results/`) |

## CI time

One `.ci/run` on a fresh clone of commit b0fc06c, with an empty HOME, alone
on the 8-core development machine, took 31 minutes (1871 s): 78 s of tests,
the build, extraction and checks of the drawn cells, `signoff/slice.toml`
(1495 s for its rows and 216 s for its three planted faults) and
`signoff/stage.toml` (about 90 s). They ended `SIGNOFF OPEN` and
`SIGNOFF PASS`. slice_sine runs its four ngspice runs one after another, on
the one core that signoff hands it, and the radix converter's flow runs
beside it. Wall time of each bench run, several runs sharing the cores at
once, with the MOSFETs of its largest deck (none for the logic benches):

| bench | runs | longest (s) | all runs (s) | MOSFETs |
|---|---|---|---|---|
| stage_gain | 40 | 110 | 3371 | 306 |
| stage_residue | 4 | 62 | 243 | 306 |
| stage_settle | 4 | 80 | 251 | 306 |
| frontend_ac | 4 | 3 | 10 | 183 |
| frontend_noise | 1 | 4 | 4 | 193 |
| slice_sine | 4 | 1013 | 3873 | 1163 |
| slice_lowpower | 4 | 496 | 1791 | 1163 |
| model_adc | 4 | 201 | 711 | 306 |
| radix_bench | 1 | 3 | 3 | - |
| radix_reset | 1 | 1 | 1 | - |
| radix_flow | 1 | 753 | 753 | - |

The whole-slice run in slice_sine accepts 16,274 to 16,586 timepoints over
41 clock periods at the four corners (`timepoints`), and that run took 735
to 812 s of its bench's time. The stage configuration's stage_settle, on
both extracted cells, took at most 60 s a corner. CI prints these tables
from the run folders with `tools/bench_times.py`.
