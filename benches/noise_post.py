#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.noise import device_noise, group_power, held_gates, read_print, root_sum_square, stages_noise   # noqa: E402

LSB = 0.5 / 256                  # V, differential at the input, both modes
GROUPS = {"vi": ["xvi"], "stage1": ["xstage1", "xcmp1"], "bias": ["xbias", "riref"]}
LISTED = 12                      # devices shown in each breakdown


def term(folder, name, mode, gain):
    """Input-referred rms noise of one analysis, in LSB, with its devices and group shares."""
    devices = device_noise(read_print(folder / f"{name}_{mode}"))
    scale = 1 / gain / LSB
    total = scale * sum(v * v for v in devices.values()) ** 0.5
    shares = {group: scale * power ** 0.5 for group, power in group_power(devices, GROUPS).items()}
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:LISTED]
    print(f"{mode} {name}: largest devices, LSB at the input")
    for path, value in ranked:
        print(f"    {path:40s} {scale * value:.4f}")
    return total, shares


def mode_figures(folder, mode):
    gains = read_print(folder / f"gains_{mode}")
    missing = [g for g in ("gain_th", "gain_vi", "gain_stages", "gain_stage") if g not in gains]
    if missing:
        raise ValueError(f"gains_{mode} lacks {missing}")
    for name, value in gains.items():
        if value <= 0:
            raise ValueError(f"{name} of the {mode} run is {value}")

    for side, (tracked, held) in held_gates(read_print(folder / f"held_{mode}")).items():
        suffix = "" if mode == "fast" else "_lowpower"
        print(f"noise_gate_{side}{suffix}_tracked_v = {tracked:.4f}")
        print(f"noise_gate_{side}{suffix}_held_v = {held:.4f}")

    track_hold, _ = term(folder, "th", mode, gains["gain_th"])
    front, front_shares = term(folder, "vi", mode, gains["gain_vi"])
    stage2, stage_shares = term(folder, "stages", mode, gains["gain_stages"])
    stages = stages_noise(stage2, gains["gain_stage"])
    return {
        "stage_gain": gains["gain_stage"],
        "th_lsb": track_hold,
        "vi_stage1_lsb": front,
        "vi_lsb": front_shares["vi"],
        "stage1_lsb": front_shares["stage1"],
        "vi_bias_lsb": front_shares["bias"],
        "vi_other_lsb": front_shares["other"],
        "stage2_lsb": stage2,
        "stage2_bias_lsb": stage_shares["bias"],
        "stages_lsb": stages,
        "lsb": root_sum_square(track_hold, front, stages),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = {mode: mode_figures(folder, mode) for mode in ("fast", "lowpower")}
    except (OSError, ValueError) as error:
        sys.exit(f"noise_post: {error}")

    # Fast mode keeps the plain names; the row reads noise_lsb.
    for mode, values in figures.items():
        suffix = "" if mode == "fast" else "_lowpower"
        for name, value in values.items():
            if name == "stage_gain":
                print(f"noise_stage_gain{suffix} = {value:.5f}")
            else:
                stem = name[:-len("_lsb")]
                print(f"noise_{stem}{suffix}_lsb = {value:.5f}" if stem else f"noise{suffix}_lsb = {value:.5f}")


if __name__ == "__main__":
    main()
