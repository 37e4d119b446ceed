#!/usr/bin/env python3
# ============================================================================
# plot_response.py  --  model response of the channel at each corner
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_response(path):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 or len(rows) < 10:
        raise SystemExit(f"{path}: expected two columns, frequency and gain")
    return rows[:, 0], rows[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's response at each corner.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FILE",
                        help="response.txt written by the model bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the records")
    args = parser.parse_args(argv)

    figure, (whole, band) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for run in args.runs:
        corner, _, path = run.partition("=")
        freq, gain = read_response(path)
        whole.plot(freq, gain, marker=".", markersize=2, linewidth=0.7, label=corner)
        inside = (freq >= 60.0) & (freq <= 260.0)
        band.plot(freq[inside], gain[inside], linewidth=0.7, label=corner)

    whole.axvline(300.0, color="grey", linewidth=0.5)
    for axis in (whole, band):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
    whole.set_ylabel("ladder output over input (dB)", fontsize=8)
    band.set_title("67.0 to 254.1 Hz", fontsize=8)
    band.legend(fontsize=7)
    figure.suptitle(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
