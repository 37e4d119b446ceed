#!/usr/bin/env python3
# ============================================================================
# plot_match.py  --  tone run on transistors against the model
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
    parser = argparse.ArgumentParser(description="Plot a tone run against the model.")
    parser.add_argument("folder", help="run folder of the tone bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the records")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    transistors = read(folder / "transistors" / "tone.dat")
    model = read(folder / "model_tone.dat")

    figure, (ladder, tone) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.0), dpi=100)
    ladder.plot(transistors.time * 1e3,
                transistors["v(xdut.ladderp)"] - transistors["v(xdut.laddern)"],
                linewidth=0.6, label="transistors")
    ladder.step(model.time * 1e3, model["ladder"], where="post", linewidth=0.6, label="model")
    tone.plot(transistors.time * 1e3, transistors["v(tone)"], linewidth=0.6, label="transistors")
    tone.plot(model.time * 1e3, model["tone"], linewidth=0.6, linestyle="--", label="model")

    ladder.set_ylabel("ladder output,\ndifferential (V)", fontsize=8)
    tone.set_ylabel("tone (V)", fontsize=8)
    tone.set_xlabel("time (ms)", fontsize=8)
    for axis in (ladder, tone):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7, loc="upper right")
    ladder.set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
