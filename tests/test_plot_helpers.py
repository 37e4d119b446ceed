# ============================================================================
# test_plot_helpers.py  --  sweeps behind the response and rejection plots
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError  # noqa: E402
from scripts import ladder_ratios, plot_psrr, plot_response  # noqa: E402


# ----------------------------------------------------------------------------
# Transmission zeros
# ----------------------------------------------------------------------------

def prototype_zero_hz(inductance, capacitance):
    """The LC prototype's zero moved to the clocked ladder by the LDI mapping."""
    period = 1.0 / ladder_ratios.CLOCK_HZ
    edge = math.sin(math.pi * ladder_ratios.EDGE_HZ * period)
    return math.asin(edge / math.sqrt(inductance * capacitance)) / (math.pi * period)


def test_notches_of_the_design_ladder_are_the_prototype_zeros():
    integ, caps = ladder_ratios.unscaled_ladder()
    capacitors = {"CA_" + node: value for node, value in integ.items()}
    capacitors.update({cap["name"]: cap["value"] for cap in caps})
    found = plot_response.notches(capacitors, 254.1, 4000.0)
    prototype = ladder_ratios.PROTOTYPE
    expected = [prototype_zero_hz(prototype["L2"], prototype["C2"]),
                prototype_zero_hz(prototype["L4"], prototype["C4"])]
    assert len(found) == 2
    assert found == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx([308.38, 427.76], abs=0.01)


def test_notches_refuse_a_missing_capacitor():
    with pytest.raises(MeasureError, match="CA_V1"):
        plot_response.notches({}, 254.1, 4000.0)


def test_local_minima_in_either_order():
    freqs = np.linspace(200.0, 500.0, 3001)
    for first, second in ((300.0, 430.0), (430.0, 300.0)):
        magnitude = np.abs((freqs - first) * (freqs - second)) + 1.0
        assert plot_response.local_minima(freqs, magnitude) == pytest.approx([300.0, 430.0], abs=0.1)
    assert plot_response.local_minima(freqs, freqs) == []
    with pytest.raises(MeasureError):
        plot_response.local_minima(freqs, freqs[:-1])


def test_sweep_points_hold_ends_notches_and_extras():
    points = plot_response.sweep_points(20.0, 4000.0, 11, around=(308.0,), extra=(150.0, 300.0))
    assert points[0] == 20.0 and points[-1] == 4000.0
    assert points == sorted(set(points))
    assert 150.0 in points and 300.0 in points
    near = [f for f in points if abs(f - 308.0) <= 308.0 * plot_response.NOTCH_SPAN + 1e-9]
    assert len(near) >= plot_response.NOTCH_POINTS
    with pytest.raises(MeasureError):
        plot_response.sweep_points(4000.0, 20.0, 11)


def test_response_record_must_be_two_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{f:.4f} {-f / 100:.6f}\n" for f in range(60, 300, 10)))
    freqs, gains = plot_response.read_response(good)
    assert freqs[0] == 60.0 and gains[-1] == pytest.approx(-2.9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("60 -0.1 7\n" * 12)
    for path in (garbled, tmp_path / "missing.txt"):
        with pytest.raises(MeasureError):
            plot_response.read_response(path)


def test_response_command_fails_without_its_run(tmp_path):
    code = plot_response.run_command(plot_response.main, [f"tt={tmp_path}", "--work", str(tmp_path),
                                                          "--out", str(tmp_path / "r.png"), "--title", "t"])
    assert code == 1
    assert not (tmp_path / "r.png").exists()


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def test_worst_rejection_adds_the_couplings():
    # 1 mV/V and 2 mV/V add to 3 mV/V whatever their order or sign
    for phasors in ([1e-3, 2e-3], [2e-3, 1e-3], [1e-3, -2e-3], [-2e-3, 1e-3]):
        assert plot_psrr.worst_rejection_db(phasors) == pytest.approx(-20 * math.log10(3e-3))
    # in quadrature no sign helps
    assert plot_psrr.worst_rejection_db([1e-3, 1e-3j]) == pytest.approx(-20 * math.log10(math.sqrt(2) * 1e-3))
    assert plot_psrr.worst_rejection_db([1e-4]) == pytest.approx(80.0)
    for bad in ([], [float("nan")], [0.0, 0.0]):
        with pytest.raises(MeasureError):
            plot_psrr.worst_rejection_db(bad)


def test_fit_window_holds_whole_periods():
    start, stop = plot_psrr.fit_window(20.0)
    assert stop - start == pytest.approx(0.1)
    start, stop = plot_psrr.fit_window(201.6)
    assert (stop - start) * 201.6 == pytest.approx(21.0)
    with pytest.raises(MeasureError):
        plot_psrr.fit_window(0.0)


def test_transistor_points_name_their_corner():
    assert plot_psrr.transistor_point("tt, mismatch sample 4=58.72") == ("tt", "tt, mismatch sample 4", 58.72)
    assert plot_psrr.transistor_point("ff_hot=86.16") == ("ff_hot", "ff_hot", 86.16)
    for bad in ("typical=89.06", "tt=high", "=3", "tt=nan"):
        with pytest.raises(MeasureError):
            plot_psrr.transistor_point(bad)


def test_bench_figure_must_be_printed_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("flatness_db = 0.55\npsrr_db = 62.651\n")
    assert plot_psrr.bench_psrr(tmp_path) == pytest.approx(62.651)
    log.write_text("psrr_db = 62.651\npsrr_db = 57.1\n")
    with pytest.raises(MeasureError):
        plot_psrr.bench_psrr(tmp_path)
    log.unlink()
    with pytest.raises(MeasureError):
        plot_psrr.bench_psrr(tmp_path)
