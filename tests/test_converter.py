import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas.converter import Words, codes, read_words, totals, words_of_fit, write_words  # noqa: E402
from meas.weight_fit import WeightFit                                                  # noqa: E402
import radix_bench                                                                      # noqa: E402

NOMINAL = (40960, 25600, 16000, 10000, 6250, 3906, 2441, 1526, 954, 596, 373, 233, 146, 91)
BINARY = tuple(2 ** (13 - k) for k in range(14))        # b13 first, 1/256 code each


def binary_bits(values):
    """Bits whose binary-weighted sum is each value, b13 first."""
    values = np.asarray(values)
    return (values[:, None] >> np.arange(13, -1, -1)) & 1


def fit_of(weights, offset, cubic, mid=128.0):
    return WeightFit(np.array(weights, dtype=float), offset, cubic, mid, 0.0, 0.0)


# ARITHMETIC
def test_without_cubic_halves_round_up():
    sums = np.array([0, 127, 128, 383, 384])
    assert list(codes(binary_bits(sums), Words(BINARY, 0, 0))) == [0, 0, 1, 1, 2]
    top = Words(BINARY, 254 * 256, 0)
    assert list(codes(binary_bits([127, 128, 383, 384]), top)) == [254, 255, 255, 255]
    assert list(codes(binary_bits([0]), Words(BINARY, -129, 0))) == [0]


def test_nominal_radix_sum():
    words = Words(NOMINAL, -21770, 0)
    bits = np.zeros((2, 14), dtype=int)
    bits[1, 0] = 1                                       # b13 alone
    assert list(codes(bits, words)) == [0, int(np.floor((40960 - 21770 + 128) / 256))]


@pytest.mark.parametrize("cubic", [8.72e-7, -8.72e-7, 3.2e-7, 3e-6, -3e-6, 6e-6, -6e-6])
def test_cubic_term_within_a_twentieth_of_a_code(cubic):
    words_cubic = int(round(cubic * 2**32))
    errors = []
    for offset in (0, 16384, 32768, 49152):              # four 64-code spans up to code 256
        sums = np.arange(0, 16384, 7)
        s = (sums + offset) / 256
        exact = s + words_cubic / 2**32 * (s - 128) ** 3
        got = (totals(binary_bits(sums), Words(BINARY, offset, words_cubic)) - 128) / 256
        errors.append(np.max(np.abs(got - exact)))
    assert max(errors) < 0.05


def test_cubic_term_known_value_and_sign():
    top = binary_bits([16383])
    words = Words(BINARY, 256 * 256 - 16383, int(round(8.72e-7 * 2**32)))
    # s = 256 codes, term 8.72e-7 * 128^3 = 1.829 codes
    assert (totals(top, words)[0] - 128) / 256 == pytest.approx(256 + 1.829, abs=0.02)
    bent_down = words._replace(cubic=-words.cubic)
    assert (totals(top, bent_down)[0] - 128) / 256 == pytest.approx(256 - 1.829, abs=0.02)
    low = binary_bits([0])
    assert (totals(low, Words(BINARY, 0, words.cubic))[0] - 128) / 256 == pytest.approx(-1.829, abs=0.02)


def test_sum_past_the_register_refused():
    with pytest.raises(ValueError):
        codes(binary_bits([16383]), Words(BINARY, 2**20, 0))


@pytest.mark.parametrize("bits", [np.zeros((3, 13)), np.full((2, 14), 2), np.zeros((0, 14))])
def test_bad_bits_refused(bits):
    with pytest.raises(ValueError):
        codes(bits, Words(NOMINAL, 0, 0))


# WORDS OF A FIT
def test_words_of_fit():
    fit = fit_of([147.7448, 92.8143] + [1.0] * 12, -70.2365, 8.72e-7)
    words = words_of_fit(fit)
    assert words.weights[:2] == (37823, 23760)
    assert words.weights[2:] == (256,) * 12
    assert words.offset == -17981
    assert words.cubic == 3745


@pytest.mark.parametrize("fit", [
    fit_of([600.0] + [1.0] * 13, 0.0, 0.0),              # weight past 18 bits
    fit_of([1.0] * 14, 0.0, 4e-5),                       # cubic past 18 bits
    fit_of([1.0] * 14, 0.0, 0.0, mid=127.5),             # cubic centred elsewhere
])
def test_words_of_fit_refused(fit):
    with pytest.raises(ValueError):
        words_of_fit(fit)


# WORDS FILE
def test_words_file_round_trip(tmp_path):
    words = Words(NOMINAL, -21770, -3745)
    write_words(tmp_path / "words.txt", words)
    lines = [line for line in (tmp_path / "words.txt").read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "0 91" and lines[13] == "13 40960" and lines[14:] == ["14 -21770", "15 -3745"]
    assert read_words(tmp_path / "words.txt") == words


@pytest.mark.parametrize("name", ["words_garbled.txt", "words_repeated.txt", "words_missing_cubic.txt",
                                  "words_address_16.txt", "words_wide.txt", "empty.txt", "missing.txt"])
def test_words_file_refused(name):
    with pytest.raises(ValueError):
        read_words(CASES / name)


# RTL AGAINST THE ARITHMETIC
def replay(tmp_path, words, bits, rtl=radix_bench.RTL):
    write_words(tmp_path / "words.txt", words)
    (tmp_path / "bits.txt").write_text("".join("".join(map(str, row)) + "\n" for row in bits))
    return radix_bench.replay(tmp_path / "words.txt", tmp_path / "bits.txt", tmp_path, 31.25e-9, 3e-9, rtl)


def test_rtl_matches_arithmetic(tmp_path):
    generator = np.random.default_rng(5)
    bits = generator.integers(0, 2, size=(600, 14))
    weights = tuple(int(w) for w in np.round(np.array(NOMINAL) * generator.uniform(0.85, 1.0, 14)))
    words = Words(weights, -16000, 20000)
    assert replay(tmp_path, words, bits) == list(codes(bits, words))


def test_rtl_replay_catches_a_wrong_term(tmp_path):
    bad = tmp_path / "radix_converter.sv"
    bad.write_text(radix_bench.RTL.read_text().replace("correction_full >>> 10", "correction_full >>> 9"))
    bits = binary_bits(np.arange(0, 16384, 97))
    words = Words(BINARY, 0, 30000)
    differences = np.count_nonzero(np.array(replay(tmp_path, words, bits, bad)) != codes(bits, words))
    assert differences > 10


def test_rtl_replay_refuses_a_short_words_file(tmp_path):
    (tmp_path / "words.txt").write_text("0 1\n")
    (tmp_path / "bits.txt").write_text("0" * 14 + "\n")
    with pytest.raises(radix_bench.BenchError):
        radix_bench.replay(tmp_path / "words.txt", tmp_path / "bits.txt", tmp_path, 31.25e-9, 3e-9)


def test_valid_stuck_after_reset_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/valid_stuck_after_reset.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    figures = radix_bench.simulate("bench", radix_bench.MODEL, radix_bench.PARAMS, tmp_path / "run",
                                   tmp_path / "rtl" / "radix_converter.sv")
    assert figures["failures"] >= 1
