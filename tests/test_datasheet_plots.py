import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

RECORD = """# Model records

## tt

| range | tone | peak input (mV) | THD (dB) |
|---|---|---|---|
| hg | 200 Hz | 1 | -122.3 |
| lg | 1000 Hz | 5 | -135.9 |
| hg | 200 Hz | 8 | -34.4 |

| frequency (Hz) | high gain (dB) | low gain (dB) |
|---|---|---|
| 1 | 39.67 | 25.94 |
| 200 | 39.91 | 25.95 |

| frequency (Hz) | input noise, high gain (nV/rtHz) |
|---|---|
| 10 | 70.2 |

| offset (mV) | slew current (fA) | recovery (s) |
|---|---|---|
| +300 | 258 | 141.1 |

## slow_cold

No record: the block simulations failed.
"""


def test_known_tables(tmp_path):
    path = tmp_path / "records.md"
    path.write_text(RECORD)
    curves = datasheet_plots.read_records(path)
    assert curves["tt"]["thd"]["hg"] == [[1.0, -122.3], [8.0, -34.4]]
    assert curves["tt"]["thd"]["lg"] == [[5.0, -135.9]]
    assert curves["tt"]["gain"][1] == [200.0, 39.91, 25.95]
    assert curves["tt"]["noise"] == [[10.0, 70.2]]
    assert curves["slow_cold"] == {}


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "records.md"
    path.write_text(RECORD.replace("| 39.91 |", "| n/a |"))
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_records(path)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "records.md"
    path.write_text(RECORD.replace("| 10 | 70.2 |", "").replace(
        "| frequency (Hz) | input noise, high gain (nV/rtHz) |\n|---|---|\n", ""))
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_records(path)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_plots.py"),
                             str(tmp_path / "none.md"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no record file" in result.stderr
