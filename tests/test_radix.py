import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import radix_bench  # noqa: E402
from radix_bench import BenchError, model_sources, read_figures, read_timing  # noqa: E402

BENCH = ["failures", "codes_checked"]
RESET = ["unknown_outputs", "depth_change"]


# PARAMETER FILE
def test_timing_of_nominal_file():
    period, decision = read_timing(ROOT / "benches" / "radix_params.txt")
    assert period == pytest.approx(31.25e-9, rel=1e-9)
    assert decision == pytest.approx(2e-9, rel=1e-9)


@pytest.mark.parametrize("name", ["radix_params_no_decision.txt", "radix_params_repeated.txt",
                                  "radix_params_garbled.txt", "radix_params_word.txt",
                                  "radix_params_late_decision.txt", "empty.txt", "missing.txt"])
def test_timing_refuses(name):
    with pytest.raises(BenchError):
        read_timing(CASES / name)


# SIMULATOR OUTPUT
def test_bench_figures():
    text = (CASES / "radix_bench_output.txt").read_text()
    assert read_figures(text, BENCH) == {"failures": 1, "codes_checked": 2305}


def test_reset_figures_keep_sign():
    text = (CASES / "radix_reset_output.txt").read_text()
    assert read_figures(text, RESET) == {"unknown_outputs": 3, "depth_change": 1}
    flipped = text.replace("depth_change = 1", "depth_change = -1")
    assert read_figures(flipped, RESET)["depth_change"] == -1


@pytest.mark.parametrize("name, names", [
    ("radix_reset_no_depth.txt", RESET),
    ("radix_output_garbled.txt", BENCH),
    ("radix_output_vvp_error.txt", BENCH),
    ("empty.txt", BENCH),
    ("radix_reset_output.txt", BENCH),
])
def test_figures_refused(name, names):
    with pytest.raises(BenchError):
        read_figures((CASES / name).read_text(), names)


def test_figure_printed_twice():
    text = (CASES / "radix_bench_output.txt").read_text() + "failures = 0\n"
    with pytest.raises(BenchError):
        read_figures(text, BENCH)


# MODEL FILES
def test_packages_compile_first(tmp_path):
    (tmp_path / "canter_slice_model.sv").write_text("module canter_slice_model; endmodule\n")
    (tmp_path / "parameters.sv").write_text("package parameters;\nendpackage\n")
    assert [f.name for f in model_sources(tmp_path)] == ["parameters.sv", "canter_slice_model.sv"]


def test_model_folder_without_top(tmp_path):
    (tmp_path / "stage.sv").write_text("module stage; endmodule\n")
    with pytest.raises(BenchError):
        model_sources(tmp_path)


def test_missing_model_fails(tmp_path):
    assert radix_bench.main(["--model", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
