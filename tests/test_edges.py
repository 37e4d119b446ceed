# ============================================================================
# test_edges.py  --  rising edges and the period error figure
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import period_error_pct, rising_edges  # noqa: E402
from measure.waveform import read  # noqa: E402

CASES  = ROOT / "tests" / "cases"
FREQ   = 203.5
PERIOD = 1.0 / FREQ
START  = 0.010
STOP   = 0.025
SUPPLY = 1.2
RAMP   = 1e-6


def square_wave(rises, highs):
    """Digital signal whose rising ramps are centred on the given instants."""
    times, values = [0.0], [0.0]
    for rise, high in zip(rises, highs):
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        values += [0.0, SUPPLY, SUPPLY, 0.0]
    times.append(times[-1] + PERIOD)
    values.append(0.0)
    return np.array(times), np.array(values)


def rises_from(intervals, first=START + 0.1 * PERIOD):
    return first + np.concatenate([[0.0], np.cumsum(intervals)])


def tone_error(rises, high=0.25 * PERIOD, start=START, stop=STOP):
    time, signal = square_wave(rises, np.full(len(rises), high))
    edges = rising_edges(time, signal, SUPPLY, start, stop)
    return period_error_pct(edges, FREQ, start, stop), edges


def write_record(path, time, columns):
    lines = [" time  " + "  ".join(columns)]
    values = np.column_stack([time] + list(columns.values()))
    lines += ["  ".join(f"{v: .8e}" for v in row) for row in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "measure.edges", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


# ----------------------------------------------------------------------------
# Edges and the figure
# ----------------------------------------------------------------------------

def test_steady_tone_has_no_error():
    rises = rises_from(np.full(5, PERIOD))
    error, edges = tone_error(rises)
    assert error < 1e-6
    assert np.allclose(edges, rises[:3], rtol=0, atol=1e-12)


@pytest.mark.parametrize(
    "stretch",
    [(1.04, 0.97), (0.97, 1.04), (0.96, 1.03), (1.03, 0.96)],
)
def test_worst_interval_is_taken_in_either_order(stretch):
    intervals = np.full(5, PERIOD)
    intervals[:2] = np.array(stretch) * PERIOD
    error, edges = tone_error(rises_from(intervals))
    assert len(edges) == 3
    assert error == pytest.approx(4.0, abs=1e-6)


def test_only_rising_edges_count_at_a_short_duty_cycle():
    # Rising edges are exactly periodic while the high time alternates, so
    # falling edges taken by mistake would read 30 %.
    rises = rises_from(np.full(5, PERIOD))
    highs = np.where(np.arange(len(rises)) % 2 == 0, 0.1, 0.4) * PERIOD
    time, signal = square_wave(rises, highs)
    edges = rising_edges(time, signal, SUPPLY, START, STOP)
    assert np.allclose(edges, rises[:3], rtol=0, atol=1e-12)
    assert period_error_pct(edges, FREQ, START, STOP) < 1e-6


def test_rising_edges_of_an_ngspice_record():
    record = read(CASES / "wrdata_pulse.dat")
    edges = rising_edges(record.time, record["v(tone)"], record["v(vdd)"])
    assert np.allclose(edges, [1.005e-3, 3.005e-3], rtol=0, atol=1e-12)


def test_doubled_frequency_reads_fifty_percent():
    error, edges = tone_error(rises_from(np.full(10, PERIOD / 2)))
    assert len(edges) == 6
    assert error == pytest.approx(50.0, abs=1e-6)


def test_two_edges_fail():
    rises = START + np.array([0.5, 1.5]) * PERIOD
    error, edges = tone_error(rises, stop=START + 2.0 * PERIOD)
    assert len(edges) == 2
    assert error == 100.0


def test_signal_that_stops_early_fails():
    stop = START + 6.0 * PERIOD
    rises = rises_from(np.full(3, PERIOD))
    error, edges = tone_error(rises, stop=stop)
    assert len(edges) == 4
    assert error == 100.0
    assert tone_error(rises_from(np.full(6, PERIOD)), stop=stop)[0] < 1e-6


def test_signal_that_starts_late_fails():
    stop = START + 4.5 * PERIOD
    rises = START + 1.06 * PERIOD + np.arange(4) * PERIOD
    error, edges = tone_error(rises, stop=stop)
    assert len(edges) == 4
    assert error == 100.0
    rises = START + 1.00 * PERIOD + np.arange(4) * PERIOD
    assert tone_error(rises, stop=stop)[0] < 1e-6


def test_threshold_is_half_the_supply():
    time = np.array([0.0, 1e-3])
    signal = np.array([0.0, 1.2])
    low = rising_edges(time, signal, np.array([1.08, 1.08]))
    high = rising_edges(time, signal, np.array([1.32, 1.32]))
    assert low == pytest.approx([0.45e-3], abs=1e-12)
    assert high == pytest.approx([0.55e-3], abs=1e-12)


def test_edges_outside_the_window_are_left_out():
    rises = np.concatenate([[START - 0.5 * PERIOD], rises_from(np.full(5, PERIOD))])
    time, signal = square_wave(rises, np.full(len(rises), 0.25 * PERIOD))
    assert len(rising_edges(time, signal, SUPPLY)) == 7
    assert len(rising_edges(time, signal, SUPPLY, START, STOP)) == 3


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_the_figure(tmp_path):
    intervals = np.full(5, PERIOD)
    intervals[:2] = np.array([0.97, 1.04]) * PERIOD
    time, signal = square_wave(rises_from(intervals), np.full(6, 0.2 * PERIOD))
    path = write_record(tmp_path / "tone.dat", time,
                        {"v(tone)": signal, "v(vdd)": np.full(len(time), SUPPLY)})

    result = run_cli(path, "--signal", "v(tone)", "--freq", FREQ, "--window", START, STOP)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["period_error_pct"]) == pytest.approx(4.0, abs=1e-4)
    assert int(figures["edges"]) == 3


def test_command_fails_on_bad_input(tmp_path):
    good = write_record(tmp_path / "tone.dat", np.array([0.0, 0.02, 0.03]),
                        {"v(tone)": np.zeros(3), "v(vdd)": np.full(3, SUPPLY)})
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("0.00000000e+00", "0.0e+0x", 1))
    window = ("--freq", FREQ, "--window", START, STOP)

    cases = [
        (tmp_path / "absent.dat", "v(tone)", window),
        (good, "v(out)", window),
        (garbled, "v(tone)", window),
        (good, "v(tone)", ("--freq", FREQ, "--window", START, 0.040)),
    ]
    for path, signal, rest in cases:
        result = run_cli(path, "--signal", signal, *rest)
        assert result.returncode != 0
        assert "period_error_pct" not in result.stdout
