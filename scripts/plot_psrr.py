#!/usr/bin/env python3
# ============================================================================
# plot_psrr.py  --  model supply rejection over ripple frequency
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ripple as ripple_measure  # noqa: E402
from measure.waveform import MeasureError, run_command  # noqa: E402
from model import bench  # noqa: E402
from scripts.plot_response import CORNERS, read_parameters  # noqa: E402

SWEEP_HZ     = (20.0, 4000.0)
SWEEP_POINTS = 36
EDGE_HZ      = (150.0, 450.0)
EDGE_STEP_HZ = 15.0
LIMIT_DB     = 40.0
# the curve at 201.6 Hz and the bench's own psrr_db differ by their fits
AGREE_DB     = 0.2


# ----------------------------------------------------------------------------
# Worst sum of the OTAs' couplings
# ----------------------------------------------------------------------------

def worst_rejection_db(phasors):
    """Rejection of the five couplings with the signs that add most."""
    if not phasors or not all(np.isfinite(abs(p)) for p in phasors):
        raise MeasureError("no finite coupling phasors")
    signs = bench.adding_signs(phasors)
    total = abs(sum(sign * phasor for sign, phasor in zip(signs, phasors)))
    if not total > 0.0:
        raise MeasureError("the couplings cancel, so no finite rejection")
    return -20.0 * math.log10(total)


def fit_window(freq, settle_s=bench.SETTLE_S, least_s=bench.FIT_S):
    """Start and stop of a fit over whole ripple periods after settling."""
    if not freq > 0.0:
        raise MeasureError(f"ripple frequency {freq} Hz is not positive")
    start = bench.RELEASE_S + settle_s
    return start, start + math.ceil(least_s * freq - 1e-9) / freq


def coupling(binary, work, freq):
    """Output over rail phasor of one model at one ripple frequency."""
    start, stop = fit_window(freq)
    record = bench.simulate(binary, work, "ripple_sweep.dat", ripple_hz=freq,
                            ripple_vpp=bench.RIPPLE_VPP, release_s=bench.RELEASE_S,
                            stop_s=stop, record_from_s=start)
    figures = ripple_measure.supply_rejection(record, ["ladder"], "vdd", freq, (),
                                              window=(record.time[0], record.time[-1]))
    return 10.0 ** (figures["coupling_db"] / 20.0) * np.exp(1j * math.radians(figures["coupling_deg"]))


def rejection_sweep(run, work, freqs):
    """The model's worst rejection at each frequency: each OTA's coupling
    alone, then the signs that add."""
    values = bench.model_parameters(read_parameters(run / "parameters.json"))
    work.mkdir(parents=True, exist_ok=True)
    binaries = []
    for position in bench.POSITIONS:
        alone = [1 if other == position else 0 for other in bench.POSITIONS]
        binaries.append(bench.compile_bench(bench.with_couplings(values, alone), work,
                                            f"sweep_{position}", [bench.MODEL, bench.CHANNEL]))
    return np.array([worst_rejection_db([coupling(binary, work, freq) for binary in binaries])
                     for freq in freqs])


def bench_psrr(run):
    """psrr_db as the model bench printed it in its run."""
    log = run / "command.log"
    try:
        found = re.findall(r"^psrr_db = (\S+)$", log.read_text(), re.MULTILINE)
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of psrr_db")
    return float(found[0])


def transistor_point(text):
    """LABEL=DB, the label starting with its corner."""
    label, _, value = text.rpartition("=")
    corner = label.split(",")[0].split()[0] if label.strip() else ""
    try:
        figure = float(value)
    except ValueError:
        raise MeasureError(f"{text!r}: no figure in dB after the last '='") from None
    if corner not in CORNERS or not math.isfinite(figure):
        raise MeasureError(f"{text!r} is not LABEL=DB with a label that starts with a corner")
    return corner, label, figure


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(freqs, curves, rows, points, points_run, title, out):
    figure, axis = plt.subplots(figsize=(8.4, 3.6), dpi=100)
    colours = {}
    for corner, rejection in curves.items():
        line, = axis.semilogx(freqs, rejection, linewidth=0.9,
                              label=f"model {corner}, worst OTA coupling of the seeds")
        colours[corner] = line.get_color()
        axis.plot([bench.RIPPLE_HZ], [rows[corner]], "x", markersize=5, color=line.get_color())

    for corner, label, figure_db in points:
        marker = "o" if label.strip() == corner else "s"
        axis.plot([bench.RIPPLE_HZ], [figure_db], marker, markersize=4, markerfacecolor="none",
                  color=colours.get(corner, "black"), label=f"transistors {label}: {figure_db:.2f} dB")

    axis.plot([], [], "x", color="grey", label="model bench's psrr_db, each corner")
    axis.axhline(LIMIT_DB, color="red", linewidth=0.7, label=f"limit {LIMIT_DB:.0f} dB")
    axis.axvline(bench.RIPPLE_HZ, color="grey", linewidth=0.4)
    axis.set_xlim(*SWEEP_HZ)
    axis.set_ylim(0.0, max(100.0, max(f for _, _, f in points) + 5.0) if points else 100.0)
    axis.set_xlabel("ripple frequency on vdd (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection at the ladder output (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.25)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0),
                title=f"transistor points:\n{points_run}", title_fontsize=6)
    axis.set_title(title, fontsize=7.5)
    figure.tight_layout()
    figure.savefig(out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's supply rejection over frequency.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a model bench run folder, with parameters.json and command.log")
    parser.add_argument("--point", action="append", default=[], metavar="LABEL=DB",
                        help="a transistor figure at 201.6 Hz, its label starting with the corner")
    parser.add_argument("--points-run", help="the run that printed the transistor figures")
    parser.add_argument("--work", required=True, help="folder for the sweep's own model runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the records")
    args = parser.parse_args(argv)
    if args.point and not args.points_run:
        parser.error("--point needs --points-run")

    points = [transistor_point(text) for text in args.point]
    freqs = np.array(sorted(set(np.geomspace(*SWEEP_HZ, SWEEP_POINTS))
                            | set(np.arange(*EDGE_HZ, EDGE_STEP_HZ)) | {bench.RIPPLE_HZ}))
    curves, rows = {}, {}
    for run in args.runs:
        corner, _, folder = run.partition("=")
        if corner not in CORNERS or not folder:
            parser.error(f"{run!r} is not CORNER=FOLDER with a corner of {', '.join(CORNERS)}")
        folder = Path(folder)
        curves[corner] = rejection_sweep(folder, Path(args.work) / corner, freqs)
        rows[corner] = bench_psrr(folder)
        at_ripple = curves[corner][np.searchsorted(freqs, bench.RIPPLE_HZ)]
        print(f"{corner}: {at_ripple:.3f} dB at {bench.RIPPLE_HZ} Hz (bench {rows[corner]:.3f} dB), "
              f"least {curves[corner].min():.2f} dB at {freqs[np.argmin(curves[corner])]:.1f} Hz")
        if abs(at_ripple - rows[corner]) > AGREE_DB:
            raise MeasureError(f"{corner}: the sweep reads {at_ripple:.3f} dB at {bench.RIPPLE_HZ} Hz "
                               f"against the bench's {rows[corner]:.3f} dB")

    plot(freqs, curves, rows, points, args.points_run, args.title, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
