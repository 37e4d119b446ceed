# ============================================================================
# test_waveform.py  --  reading ngspice wrdata records
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, read  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = " time            v(tone)         v(vdd)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_an_ngspice_record():
    record = read(CASES / "wrdata_pulse.dat")

    assert record.names == ["time", "v(tone)", "v(vdd)"]
    assert len(record) == 99
    assert record.time[0] == 0.0
    assert record.time[-1] == pytest.approx(4.0e-3)
    assert record["v(tone)"][24] == pytest.approx(0.84)
    assert record["v(tone)"][24] != record["v(vdd)"][24]
    assert set(record["v(vdd)"]) == {1.2}


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read(tmp_path / "absent.dat")


def test_missing_column_fails():
    record = read(CASES / "wrdata_pulse.dat")
    with pytest.raises(MeasureError, match="no column 'v\\(out\\)'"):
        record["v(out)"]


@pytest.mark.parametrize(
    "rows, message",
    [
        ("0 0 1.2\n1e-6 abc 1.2\n2e-6 0 1.2\n", "not a number"),
        ("0 0 1.2\n1e-6 0.1\n2e-6 0 1.2\n", "2 fields"),
        ("0 0 1.2\n1e-6 0.1 1.2 7\n2e-6 0 1.2\n", "4 fields"),
        ("0 0 1.2\n1e-6 nan 1.2\n2e-6 0 1.2\n", "not finite"),
    ],
)
def test_garbled_row_fails(tmp_path, rows, message):
    with pytest.raises(MeasureError, match=message):
        read(write(tmp_path / "garbled.dat", HEADER + rows))


@pytest.mark.parametrize("times", [(0.0, 1e-6, 1e-6), (0.0, 2e-6, 1e-6)])
def test_time_that_does_not_increase_fails(tmp_path, times):
    rows = "".join(f"{t:.8e} 0 1.2\n" for t in times)
    with pytest.raises(MeasureError, match="time does not increase"):
        read(write(tmp_path / "time.dat", HEADER + rows))


@pytest.mark.parametrize("text", ["", "\n\n", HEADER, HEADER + "0 0 1.2\n"])
def test_too_few_rows_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read(write(tmp_path / "short.dat", text))


def test_record_without_names_fails(tmp_path):
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read(write(tmp_path / "bare.dat", "0 0 1.2\n1e-6 0 1.2\n2e-6 0 1.2\n"))
