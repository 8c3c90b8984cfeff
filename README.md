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
8f766d6, in which the stage and comparator are simulated from their
schematics, redesigned for noise since they were drawn. The main rows:

| Row | Limit | Worst figure (corner) | From | Run |
|---|---|---|---|---|
| function | at least 7.0 bit, every corner | 7.816 bit (ff_hot) | transistors | CI of 8f766d6, slice_sine |
| enob | at least 7.0 bit, every corner | 6.874 bit (ss_hot), unmet (pending) | model, through the converter's arithmetic | CI of 8f766d6, model_adc |
| missing_codes | none | 0 at every corner | model, through the converter's arithmetic | CI of 8f766d6, model_adc |
| model_agreement | at most 1.0 LSB rms at tt | 0.124 LSB | model against transistors | CI of 8f766d6, slice_sine |
| input_noise | at most 0.4 LSB at ss_hot | 0.509 LSB, unmet (pending) | .noise estimate, schematics | CI of 8f766d6, frontend_noise |
| settling_fast | at most 15 ns | 13.93 ns (ss_hot) | schematic | CI of 8f766d6, stage_settle |
| power_fast, power_lowpower | at most 10 mW and 3 mW at tt | 8.281 mW and 2.299 mW | transistors | CI of 8f766d6, slice_sine and slice_lowpower |
| comparator_threshold (project row) | within 12.5% of the range | 9.24% (ss_cold, sample 2) | schematic, estimated wire loads | CI of 8f766d6, stage_gain |
| cascode and output-node margins (project rows) | at least 0 mV, settled and in transients | 9.5 mV (reference cascodes, ss_hot) | schematic | CI of 8f766d6, stage_settle |
| converter_rtl, converter_rtl_lowpower (project rows) | no code of the RTL differs from the converter's arithmetic | 0 at every corner | logic on the model's bits | CI of 8f766d6, model_adc |
| bit_launch_window (project row) | no bit change outside the constrained 0.8 to 6.0 ns | 0 at every corner (1.09 to 4.41 ns) | transistors | CI of 8f766d6, slice_sine |
| logic rows | no failure, no unknown output, depth kept, no violation, no negative slack | all met, least slack 0.165 ns (hold, fast corner) | logic, stock flow | CI of 8f766d6, radix_bench, radix_reset, radix_flow |

The noise estimate now holds stage 1's hold gates at their tracked voltage
while stage 2 samples it, which raised the landed design's figure from 0.491
to 0.612 LSB. The stage was redesigned for noise (wider hold switch, hold
capacitors, repaired cascodes, a lighter comparator), which brought it to
0.509 LSB. The design notes ("Input-referred noise above the row") record
four attempts and show about 0.46 LSB as the least this structure reaches
within the power, settling and headroom limits, so input_noise stays
pending, and the model's ENOB, which carries the same noise, stays under
7.0 bits.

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
  only `SIGNOFF PASS` is signed off. Today both `signoff/slice.toml` and
  `signoff/stage.toml` end `SIGNOFF OPEN`: every failing item is in
  `signoff/pending`. The stage and comparator were redesigned on their
  schematics, which the slice simulates, and their drawn cells are to be
  drawn again, so the stage configuration's LVS, extraction and row stand
  open.
- ngspice 45 and the SKY130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, for the drawn stage and comparator (`make layout`
  builds their GDS under `build/`; `make extracted`, which merges Magic's
  netlists, fails until the cells are drawn again).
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

One `.ci/run` on a fresh clone of commit 8f766d6, with an empty HOME, alone
on the 8-core development machine, took 27 minutes: 59 s of tests, the build
of the drawn cells' GDS, `signoff/slice.toml` (1350 s for its rows and 214 s
for its three planted faults) and `signoff/stage.toml` (a few seconds, since
its extracted netlists are not built until the cells are drawn again). They
ended `SIGNOFF OPEN` and `SIGNOFF OPEN`. slice_sine now runs its four
ngspice runs one after another, on the one core that signoff hands it, and
the radix converter's flow runs beside it. Wall time of each bench run,
several runs sharing the cores at once, with the MOSFETs of its largest deck
(none for the logic benches):

| bench | runs | longest (s) | all runs (s) | MOSFETs |
|---|---|---|---|---|
| stage_gain | 40 | 77 | 2709 | 300 |
| stage_residue | 4 | 56 | 197 | 300 |
| stage_settle | 4 | 57 | 212 | 300 |
| frontend_ac | 4 | 2 | 7 | 179 |
| frontend_noise | 1 | 4 | 4 | 189 |
| slice_sine | 4 | 853 | 3292 | 1135 |
| slice_lowpower | 4 | 418 | 1543 | 1135 |
| model_adc | 4 | 180 | 627 | 300 |
| radix_bench | 1 | 2 | 2 | - |
| radix_reset | 1 | 1 | 1 | - |
| radix_flow | 1 | 772 | 772 | - |

The whole-slice run in slice_sine accepts 16,556 to 16,997 timepoints over
41 clock periods at the four corners (`timepoints`), and that run took 618 to
672 s of its bench's time. CI prints this table from the run folders with
`tools/bench_times.py`.
