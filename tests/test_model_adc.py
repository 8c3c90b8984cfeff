import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_adc import read_sweep, write_sweep  # noqa: E402

ROWS = [("frequency", 15.0078, -0.5, 6.9617), ("frequency", 0.1016, -0.5, 6.9712),
        ("amplitude", 15.0078, -6.0, 6.0811)]


def test_sweep_table_round_trip(tmp_path):
    write_sweep(tmp_path / "sweep.csv", ROWS)
    rows = read_sweep(tmp_path / "sweep.csv")
    assert [row[0] for row in rows] == [row[0] for row in ROWS]
    for got, wrote in zip(rows, ROWS):
        assert got[1:] == pytest.approx(wrote[1:], abs=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "kind,frequency_mhz,amplitude_dbfs,enob\n",
    "kind,frequency,amplitude,enob\nfrequency,15.0,-0.5,6.9\n",
    "kind,frequency_mhz,amplitude_dbfs,enob\nfrequency,15.0,-0.5\n",
    "kind,frequency_mhz,amplitude_dbfs,enob\nphase,15.0,-0.5,6.9\n",
    "kind,frequency_mhz,amplitude_dbfs,enob\nfrequency,15.0,-0.5,nan\n",
    "kind,frequency_mhz,amplitude_dbfs,enob\nfrequency,15.0,x,6.9\n",
])
def test_sweep_table_refused(tmp_path, text):
    (tmp_path / "sweep.csv").write_text(text)
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "sweep.csv")


def test_missing_sweep_table(tmp_path):
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "none.csv")
