# ============================================================================
# test_iterations.py  --  iterations per clock period
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.iterations import per_clock, read_counts  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def record(tmp_path, text):
    path = tmp_path / "traniter.txt"
    path.write_text(text)
    return path


def run(path):
    return subprocess.run(
        [sys.executable, "-m", "measure.iterations", str(path)],
        cwd=ROOT, capture_output=True, text=True,
    )


# Known answers

def test_known_count(tmp_path):
    path = record(tmp_path, "Transient iterations = 123000\nclock periods = 205.6\n")
    assert read_counts(path) == (123000, 205.6)
    assert per_clock(123000, 205.6) == pytest.approx(598.249, rel=1e-5)


def test_lines_in_either_order(tmp_path):
    path = record(tmp_path, "clock periods = 4\n\nTransient iterations = 1000\n")
    assert read_counts(path) == (1000, 4.0)


def test_command_prints_figure(tmp_path):
    result = run(record(tmp_path, "Transient iterations = 2400\nclock periods = 16.128\n"))
    assert result.returncode == 0
    assert result.stdout.strip() == "iterations_per_clock = 148.81"


# Missing or garbled records fail

@pytest.mark.parametrize("text", [
    "",
    "Transient iterations = 1000\n",
    "clock periods = 4\n",
    "Transient iterations = many\nclock periods = 4\n",
    "Transient iterations = 1000\nclock periods = 4\nTransient iterations = 1000\n",
    "Transient iterations = 1000\nclock periods = 4\nTransient analysis time = 3.2\n",
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_counts(record(tmp_path, text))
    assert run(tmp_path / "traniter.txt").returncode == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_counts(tmp_path / "absent.txt")
    assert run(tmp_path / "absent.txt").returncode == 1


@pytest.mark.parametrize("iterations, periods", [(1000, 0.0), (1000, -4.0), (0, 4.0)])
def test_empty_run_fails(iterations, periods):
    with pytest.raises(MeasureError):
        per_clock(iterations, periods)
