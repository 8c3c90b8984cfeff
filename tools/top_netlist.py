#!/usr/bin/env python3
import sys

STAGES = 14
WIRE_FF_PER_UM = 0.1
CLOCK_WIRE_FF = 100      # 1 mm at 0.1 fF/um
BIAS_WIRE_FF = 100       # 1 mm at 0.1 fF/um
BIT_WIRE_FF = 3
SUPPLY_GROUPS = ["clock", "bias", "track_hold", "transconductor", "stages", "comparators"]

# Estimated loads between cells until the slice is drawn, for a floorplan of the track/hold
# above the V/I above the stage column. Stages and comparators abut in the column, so the
# residue and sense nets have no wiring outside their cells' extracted netlists.
HOLD_UM = 40                               # hold capacitors to the V/I gates
VI_OUTPUT_UM = 50                          # V/I drains to stage 1's inputs


def wire_ff(length_um):
    return round(length_um * WIRE_FF_PER_UM, 3)


def lines():
    bits = " ".join(f"b{STAGES - k}" for k in range(1, STAGES + 1))
    yield "* canter_slice top level, written by tools/top_netlist.py: blocks and estimated wire loads only"
    yield f".subckt canter_slice vdd vss vinp vinn clk iref speed {bits} resp resn"
    yield ""
    yield "* SUPPLY MONITORS"
    yield "* Zero-volt sources give each group of blocks its own supply current."
    for group in SUPPLY_GROUPS:
        yield f"Vsup_{group} vdd vdd_{group} 0"
    yield ""
    yield "* CLOCKS AND BIAS"
    yield "Xclock vdd_clock vss clk track_th track_odd track_even latch_odd latch_even clock_phases"
    yield "Xbias vdd_bias vss iref speed vpb vpc vnb vnc bias"
    yield ""
    yield "* FRONT END"
    yield "Xth vdd_track_hold vss vinp vinn track_th holdp holdn track_hold"
    yield "Xvi vdd_transconductor vss holdp holdn r1p_w r1n_w speed vpb transconductor"
    yield "Vmon1p r1p_w r1p 0"
    yield "Vmon1n r1n_w r1n 0"
    yield ""
    yield "* PIPELINE"
    yield "* Zero-volt monitors on each stage input let the benches read the residue currents."
    for k in range(1, STAGES + 1):
        phase = "odd" if k % 2 else "even"
        bit = f"b{STAGES - k}"
        out_p, out_n = (f"r{k + 1}p_w", f"r{k + 1}n_w") if k < STAGES else ("resp", "resn")
        yield (f"Xstage{k} vdd_stages vss r{k}p r{k}n {out_p} {out_n} track_{phase} "
               f"sense{k}p sense{k}n steer{k}p steer{k}pb steer{k}n steer{k}nb vpb vpc vnb vnc stage")
        yield (f"Xcomp{k} vdd_comparators vss sense{k}p sense{k}n latch_{phase} speed "
               f"steer{k}p steer{k}pb steer{k}n steer{k}nb {bit} {bit}_b comparator")
        if k < STAGES:
            yield f"Vmon{k + 1}p r{k + 1}p_w r{k + 1}p 0"
            yield f"Vmon{k + 1}n r{k + 1}n_w r{k + 1}n 0"
    yield ""
    yield "* WIRE LOADS"
    for net in ("track_th", "track_odd", "track_even", "latch_odd", "latch_even"):
        yield f"Cw_{net} {net} vss {CLOCK_WIRE_FF}f"
    for net in ("vpb", "vpc", "vnb", "vnc", "speed"):
        yield f"Cw_{net} {net} vss {BIAS_WIRE_FF}f"
    for k in range(1, STAGES + 1):
        yield f"Cw_b{STAGES - k} b{STAGES - k} vss {BIT_WIRE_FF}f"
    yield f"* Hold nets, {HOLD_UM} um estimated"
    for side in "pn":
        yield f"Cw_hold{side} hold{side} vss {wire_ff(HOLD_UM)}f"
    yield f"* V/I to stage 1, {VI_OUTPUT_UM} um estimated"
    for side in "pn":
        yield f"Cw_r1{side} r1{side}_w vss {wire_ff(VI_OUTPUT_UM)}f"
    yield ".ends canter_slice"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "cells/canter_slice.spice"
    with open(target, "w") as handle:
        handle.write("\n".join(lines()) + "\n")
