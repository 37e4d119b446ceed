#!/usr/bin/env python3
# ============================================================================
# plot_tone.py  --  tone run plot: input, ladder output, tone
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import read  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a tone bench record.")
    parser.add_argument("record", help="tone.dat written by benches/tone.sp")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the record")
    args = parser.parse_args(argv)

    record = read(args.record)
    time_ms = record.time * 1e3
    source = record["v(inp)"] - record["v(inn)"]
    ladder = record["v(xdut.ladderp)"] - record["v(xdut.laddern)"]
    tone = record["v(tone)"]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.0, 4.6), dpi=100)
    for axis, values, label in zip(axes, (source, ladder, tone),
                                   ("input, differential (V)", "ladder output,\ndifferential (V)", "tone (V)")):
        axis.plot(time_ms, values, linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time (ms)", fontsize=8)
    axes[0].set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
