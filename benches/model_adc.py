#!/usr/bin/env python3
import os
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
from meas import enob_of_codes                                                              # noqa: E402
from meas.converter import codes as converter_codes, words_of_fit, write_words              # noqa: E402
from meas.wrdata import table_rows                                                          # noqa: E402
from meas.weight_fit import fit_ramp_file, missing_codes, write_ramp                        # noqa: E402
import model_char                                                                           # noqa: E402
import radix_bench                                                                          # noqa: E402
import run as model                                                                         # noqa: E402

FULL_SCALE_V = 0.25
CODE_MID = 128
RECORD = 4096
RAMP_SPAN = 1.02                   # of full scale, so both end codes are reached
SINE_CYCLES = 1921                 # 15.008 MHz at 32 MS/s
DC_CYCLES = 3                      # 23 kHz at 32 MS/s
SINE_DBFS = -0.5
SINE_PHASE = 0.3
SEED = {"ramp": 11, "sine": 12, "dc": 13, "sweep": 14}

# longer records, outside CI: input frequencies in both speeds (above 4 MHz the low-power rate
# undersamples), and amplitudes at 1921 cycles
SWEEP_MHZ = [0.1, 1, 2, 4, 6, 8, 10, 12, 14, 15, 16]
SWEEP_DBFS = [-40, -30, -20, -12, -6, -3, -1, -0.5, 0]
JOBS = 2                           # ngspice runs at once for each speed


# INPUT RECORDS
def ramp_record():
    levels = np.linspace(-RAMP_SPAN, RAMP_SPAN, RECORD) * FULL_SCALE_V
    return levels, np.zeros(RECORD)


def sine_record(cycles, period, dbfs=SINE_DBFS, samples=RECORD):
    """Coherent sine at the sampling instants, and its slope there."""
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + SINE_PHASE
    omega = 2 * np.pi * cycles / (samples * period)
    return amplitude * np.sin(angle), amplitude * omega * np.cos(angle)


# ONE SPEED
def convert(binary, params_file, record, seed, folder, stages_file=None):
    levels, slopes = record
    return model.run(binary, params_file, levels, slopes, seed, folder, stages_file)


def rtl_differences(words_file, bits_file, codes, params, folder):
    """Codes of the converter's RTL that differ from its arithmetic on the same bits."""
    rtl = radix_bench.replay(words_file, bits_file, folder, params["period_s"], params["decision_s"])
    return int(np.count_nonzero(np.array(rtl) != codes))


def speed_figures(binary, params, folder, cycles=SINE_CYCLES, stages_file=None):
    """Fit the weights on the ramp and download them as the converter's words, then its codes of
    the ramp, the sine and the near-DC sine; the RTL converts the ramp and the sine again from
    the same words. stages_file, if given, draws each stage apart from the others."""
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "params.txt"
    model.write_params(params_file, params)
    period = params["period_s"]

    ramp = ramp_record()
    ramp_bits = convert(binary, params_file, ramp, SEED["ramp"], folder / "ramp", stages_file)
    write_ramp(folder / "ramp.txt", ramp[0], ramp_bits)
    # A stage stuck on one decision leaves its bit constant; its weight keeps the nominal value,
    # which changes no code of this ramp, and the figure stuck_bits says so.
    fit = fit_ramp_file(folder / "ramp.txt", FULL_SCALE_V, CODE_MID, stuck="nominal")
    words = words_of_fit(fit)
    write_words(folder / "words.txt", words)

    ramp_codes = converter_codes(ramp_bits, words)
    figures = {"missing_codes": missing_codes(ramp_codes, ramp[0], FULL_SCALE_V),
               "inl_lsb": fit.residual_max, "fit_rms_lsb": fit.residual_rms, "fit_cubic": fit.cubic,
               "stuck_bits": len(fit.stuck)}
    differences = rtl_differences(folder / "words.txt", folder / "ramp" / "bits.txt", ramp_codes, params,
                                  folder / "rtl_ramp")
    for name, record_cycles in (("enob", cycles), ("enob_dc", DC_CYCLES)):
        record = sine_record(record_cycles, period)
        bits = convert(binary, params_file, record, SEED["sine" if name == "enob" else "dc"], folder / name,
                       stages_file)
        codes = converter_codes(bits, words)
        figures[name] = enob_of_codes(codes, record_cycles).enob
        np.savetxt(folder / f"{name}_codes.txt", codes, fmt="%d")
        if name == "enob":
            differences += rtl_differences(folder / "words.txt", folder / name / "bits.txt", codes, params,
                                           folder / "rtl_sine")
    figures["converter_differences"] = differences
    for k, weight in enumerate(fit.weights):
        figures[f"weight_b{13 - k}_lsb"] = weight
    figures["weight_offset_lsb"] = fit.offset
    for address, value in words.by_address():
        figures[f"word_{address}"] = value
    return figures, words


# SWEEPS
def coherent_cycles(frequency, rate):
    """Odd cycle count in the record nearest the frequency, and the bin it folds to."""
    cycles = int(round(frequency / rate * RECORD))
    cycles += 1 - cycles % 2
    folded = cycles % RECORD
    return cycles, min(folded, RECORD - folded)


def sweep_figures(binary, params, words, folder):
    """ENOB of the calibrated model against input frequency and amplitude, one speed."""
    params_file = folder / "params.txt"
    period = params["period_s"]
    rows = []
    for megahertz in SWEEP_MHZ:
        cycles, folded = coherent_cycles(megahertz * 1e6, 1 / period)
        bits = convert(binary, params_file, sine_record(cycles, period), SEED["sweep"], folder / "sweep")
        rows.append(("frequency", cycles / RECORD / period / 1e6, SINE_DBFS,
                     enob_of_codes(converter_codes(bits, words), folded).enob))
    for dbfs in SWEEP_DBFS:
        bits = convert(binary, params_file, sine_record(SINE_CYCLES, period, dbfs), SEED["sweep"], folder / "sweep")
        rows.append(("amplitude", SINE_CYCLES / RECORD / period / 1e6, dbfs,
                     enob_of_codes(converter_codes(bits, words), SINE_CYCLES).enob))
    return rows


SWEEP_HEADER = "kind,frequency_mhz,amplitude_dbfs,enob"
SWEEP_KINDS = ("frequency", "amplitude")


def write_sweep(path, rows):
    with open(path, "w") as table:
        table.write(SWEEP_HEADER + "\n")
        for kind, megahertz, dbfs, enob in rows:
            table.write(f"{kind},{megahertz:.4f},{dbfs:.1f},{enob:.4f}\n")


def read_sweep(path):
    """Rows (kind, MHz, dBFS, ENOB) of a sweep table; a missing, empty or garbled table is refused."""
    rows = []
    for number, fields, line in table_rows(path, SWEEP_HEADER, "sweep table"):
        if len(fields) != 4 or fields[0] not in SWEEP_KINDS:
            raise ValueError(f"{path}:{number}: not a sweep row: {line}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a sweep row: {line}") from None
        if not all(np.isfinite(numbers)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append((fields[0], *numbers))
    return rows


# RUN
UNITS = [("_a_per_v3", "_ua_per_v3", 1e6), ("_per_a2", "_per_ua2", 1e-12), ("_per_v2", "_ps_per_v2", 1e12),
         ("gm_s", "gm_us", 1e6), ("tau_s", "tau_ps", 1e12), ("_s", "_ns", 1e9), ("_a", "_ua", 1e6),
         ("_v", "_uv", 1e6)]


def printed_name(name):
    """Name and scale of a parameter in the units that its figure is read in."""
    for ending, shown, scale in UNITS:
        if name.endswith(ending):
            return name[: -len(ending)] + shown, scale
    return name, 1.0


def characterise_both(folder):
    results, errors, cpu = {}, {}, {}

    def one(mode):
        try:
            results[mode] = model_char.characterise(mode, folder, jobs=JOBS, cpu=cpu)
        except Exception as error:         # reported below, the run then fails
            errors[mode] = error

    threads = [threading.Thread(target=one, args=(mode,)) for mode in ("fast", "lowpower")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise RuntimeError("; ".join(f"{mode}: {error}" for mode, error in errors.items()))
    return results, cpu


def main():
    if sys.argv[1:] not in ([], ["sweep"]):
        sys.exit(f"model_adc: unknown arguments {' '.join(sys.argv[1:])}")
    sweeping = sys.argv[1:] == ["sweep"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = clock.time()
    try:
        params, cpu = characterise_both(folder)
        print(f"wall_characterisation_s = {clock.time() - start:.1f}")
        print(f"cpu_characterisation_s = {sum(cpu.values()):.1f}")
        binary = model.build(folder / "model_build")
        figures, sweeps = {}, {}
        for mode in params:
            figures[mode], words = speed_figures(binary, params[mode], folder / f"model_{mode}")
            if sweeping:
                sweeps[mode] = sweep_figures(binary, params[mode], words, folder / f"model_{mode}")
    except (OSError, ValueError, RuntimeError, model.ModelError, radix_bench.BenchError) as error:
        sys.exit(f"model_adc: {error}")

    for mode, values in params.items():
        suffix = "" if mode == "fast" else "_lowpower"
        for name, value in values.items():
            shown, scale = printed_name(name)
            print(f"char_{shown}{suffix} = {value * scale:.6g}")
    for mode, values in figures.items():
        suffix = "" if mode == "fast" else "_lowpower"
        for name, value in values.items():
            if name == "fit_cubic":
                print(f"{name}_per_code2{suffix} = {value:.6e}")
            elif isinstance(value, float):
                print(f"{name}{suffix} = {value:.4f}")
            else:
                print(f"{name}{suffix} = {value}")
    for mode, rows in sweeps.items():
        write_sweep(folder / f"sweep_{mode}.csv", rows)
        for kind, megahertz, dbfs, enob in rows:
            label = f"{megahertz:.3f}mhz" if kind == "frequency" else f"{-dbfs:g}db"
            label = label.replace(".", "p")
            print(f"sweep_{mode}_{kind}_{label}_enob = {enob:.4f}")
    print(f"wall_total_s = {clock.time() - start:.1f}")


if __name__ == "__main__":
    main()
