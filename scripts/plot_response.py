#!/usr/bin/env python3
# ============================================================================
# plot_response.py  --  model response of the channel at each corner
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, run_command  # noqa: E402
from model import bench  # noqa: E402
from scripts import ladder_ratios  # noqa: E402

CORNERS      = ("tt", "ss_cold", "ff_hot")
# Near 4 kHz the image at 8064 Hz less f leaks into the bench's fit, which
# reads 0.4 dB high at 4 kHz and 0.05 dB at 3.8 kHz.
WIDE_HZ      = (20.0, 4000.0)
WIDE_POINTS  = 64
EDGE_STEP_HZ = 4.0
NOTCH_SPAN   = 0.04
NOTCH_POINTS = 15
FINE_POINTS  = 4000
# the sweep repeats the bench's 150 and 300 Hz points and must read the same
AGREE_DB     = 0.01


# ----------------------------------------------------------------------------
# Model bench records
# ----------------------------------------------------------------------------

def read_response(path):
    """Frequency and gain columns of the model bench's response.txt."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: expected ten or more rows of frequency and gain")
    return rows[:, 0], rows[:, 1]


def read_parameters(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Sweep points
# ----------------------------------------------------------------------------

def capacitance(capacitors, name):
    try:
        value = float(capacitors[name])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"no capacitance {name}") from None
    if not value > 0.0:
        raise MeasureError(f"capacitance {name} is {value}")
    return value


def notches(capacitors, low_hz, high_hz, points=FINE_POINTS):
    """Frequencies of the clocked ladder's transmission zeros between low_hz
    and high_hz, from the capacitances with ideal OTAs."""
    integ = {node: capacitance(capacitors, "CA_" + node) for node in ladder_ratios.NODES}
    caps = [{"name": name, "into": into, "source": source, "kind": kind, "sign": sign,
             "value": capacitance(capacitors, name)}
            for name, into, source, kind, sign, _ in ladder_ratios.branches()]
    freqs = np.geomspace(low_hz, high_hz, points)
    phasors, index = ladder_ratios.response(integ, caps, freqs)
    return local_minima(freqs, np.abs(phasors[:, index["V5"]]))


def local_minima(freqs, magnitudes):
    """Frequencies where the magnitude is below both neighbours."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    if len(freqs) != len(magnitudes) or len(freqs) < 3:
        raise MeasureError("local minima need three or more points of equal length")
    inner = (magnitudes[1:-1] < magnitudes[:-2]) & (magnitudes[1:-1] < magnitudes[2:])
    return [float(f) for f in np.asarray(freqs)[1:-1][inner]]


def sweep_points(low_hz, high_hz, count, around=(), span=NOTCH_SPAN, dense=NOTCH_POINTS, extra=()):
    """A logarithmic grid, denser about each frequency of around, plus extra."""
    if not 0.0 < low_hz < high_hz or count < 2:
        raise MeasureError(f"no sweep from {low_hz} to {high_hz} Hz in {count} points")
    points = set(np.geomspace(low_hz, high_hz, count))
    for centre in around:
        points |= set(np.geomspace(centre * (1.0 - span), centre * (1.0 + span), dense))
    points |= set(extra)
    return sorted(round(float(f), 4) for f in points if low_hz <= f <= high_hz)


# ----------------------------------------------------------------------------
# Wide response of one corner
# ----------------------------------------------------------------------------

def wide_response(run, work):
    """The model bench's gain measure over 20 Hz to 4 kHz, on the model built
    from the parameters of that bench's run."""
    found = read_parameters(run / "parameters.json")
    values = bench.model_parameters(found)
    band_freq, band_gain = read_response(run / "response.txt")
    stopband = notches(found["capacitors_f"], bench.BAND_HZ[1], WIDE_HZ[1])
    transition = np.arange(bench.BAND_HZ[1], 320.0, EDGE_STEP_HZ)
    points = sweep_points(*WIDE_HZ, WIDE_POINTS, stopband, extra=(150.0, 300.0, *transition))

    work.mkdir(parents=True, exist_ok=True)
    binary = bench.compile_bench(values, work, "wide", [bench.MODEL, bench.CHANNEL])
    gains = bench.response(binary, work, points)

    for freq in (150.0, 300.0):
        recorded = np.interp(freq, band_freq, band_gain)
        if freq not in band_freq or abs(gains[freq] - recorded) > AGREE_DB:
            raise MeasureError(f"{run}: {freq:g} Hz reads {gains[freq]:.4f} dB in the sweep "
                               f"and {recorded:.4f} dB in response.txt")
    merged = dict(gains)
    merged.update(zip(band_freq.tolist(), band_gain.tolist()))
    freqs = np.array(sorted(merged))
    return freqs, np.array([merged[f] for f in freqs]), stopband


def band_figures(run):
    """Flatness and 300 Hz attenuation as the bench computes them."""
    freqs, gains = read_response(run / "response.txt")
    return bench.flatness_and_attenuation(dict(zip(freqs.tolist(), gains.tolist())))


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(curves, title, out):
    figure = plt.figure(figsize=(8.0, 3.9), dpi=100)
    grid = figure.add_gridspec(2, 2, width_ratios=(1.55, 1.0), height_ratios=(1.0, 1.0))
    wide = figure.add_subplot(grid[:, 0])
    ripple = figure.add_subplot(grid[0, 1])
    edge = figure.add_subplot(grid[1, 1], sharex=ripple)

    band_low, band_high = bench.BAND_HZ
    for corner, (freqs, gains, flatness, attenuation) in curves.items():
        label = f"{corner}: ripple {flatness:.3f} dB, 150 over 300 Hz {attenuation:.2f} dB"
        line, = wide.semilogx(freqs, gains, linewidth=0.8, label=label)
        near = (freqs >= 60.0) & (freqs <= 320.0)
        ripple.plot(freqs[near], gains[near], linewidth=0.8, color=line.get_color())
        edge.plot(freqs[near], gains[near], linewidth=0.8, color=line.get_color())
        at_300 = gains[np.searchsorted(freqs, 300.0)]
        edge.plot([300.0], [at_300], "o", markersize=3, color=line.get_color())
        wide.plot([300.0], [at_300], "o", markersize=2.5, color=line.get_color())

    # vertical scale of the ripple panel
    inside = np.concatenate([g[(f >= band_low) & (f <= band_high)]
                             for f, g, _, _ in curves.values()])
    ripple.set_ylim(inside.min() - 0.25, inside.max() + 0.15)
    edge.set_ylim(-45.0, 5.0)

    # limit of the 300 Hz row, strictest corner
    at_150 = max(g[np.searchsorted(f, 150.0)] for f, g, _, _ in curves.values())
    edge.axhline(at_150 - 30.0, color="red", linewidth=0.6, linestyle="--")
    edge.text(70.0, at_150 - 29.0, "30 dB below the 150 Hz gain", fontsize=6, color="red")

    for axis in (wide, ripple, edge):
        axis.axvspan(band_low, band_high, color="0.93", zorder=0)
        axis.axvline(300.0, color="grey", linewidth=0.5)
        axis.grid(True, which="both", linewidth=0.25)
        axis.tick_params(labelsize=7)
    wide.set_xlim(*WIDE_HZ)
    wide.set_ylim(bottom=max(-120.0, wide.get_ylim()[0]))
    ripple.set_xlim(60.0, 320.0)
    plt.setp(ripple.get_xticklabels(), visible=False)
    wide.set_xlabel("frequency (Hz)", fontsize=8)
    edge.set_xlabel("frequency (Hz)", fontsize=8)
    wide.set_ylabel("ladder output over input (dB)", fontsize=8)
    ripple.set_title(f"{band_low:.1f} to {band_high:.1f} Hz and 300 Hz", fontsize=8)
    wide.legend(fontsize=6, loc="lower left")
    figure.suptitle(title, fontsize=7.5)
    figure.tight_layout()
    figure.savefig(out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's response at each corner.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a model bench run folder, with response.txt and parameters.json")
    parser.add_argument("--work", required=True, help="folder for the sweep's own model runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the records")
    args = parser.parse_args(argv)

    curves = {}
    for run in args.runs:
        corner, _, folder = run.partition("=")
        if corner not in CORNERS or not folder:
            parser.error(f"{run!r} is not CORNER=FOLDER with a corner of {', '.join(CORNERS)}")
        folder = Path(folder)
        freqs, gains, stopband = wide_response(folder, Path(args.work) / corner)
        flatness, attenuation = band_figures(folder)
        curves[corner] = (freqs, gains, flatness, attenuation)
        print(f"{corner}: {len(freqs)} points, notches near "
              + ", ".join(f"{f:.1f}" for f in stopband) + " Hz, lowest stopband gain "
              f"{gains[freqs > bench.BAND_HZ[1]].min():.2f} dB, ripple {flatness:.4f} dB, "
              f"150 over 300 Hz {attenuation:.3f} dB")

    plot(curves, args.title, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
