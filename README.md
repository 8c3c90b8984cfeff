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
transistors, with junction areas and estimated wire loads. Each names the run
that made it: `signoff sim signoff/slice.toml BENCH --corner tt`. Rows not met
yet stand in `signoff/pending`.

RESULTS_TABLE

The whole-slice run converts a 32-sample coherent sine through all 840-odd
transistors in fast mode. Its ENOB comes from a three-parameter sine fit to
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

CI_TIMES
