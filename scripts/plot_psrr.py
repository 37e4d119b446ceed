#!/usr/bin/env python3
# ============================================================================
# plot_psrr.py  --  supply rejection at each corner from sign-off tables
# ============================================================================

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_rows(paths, row):
    """(corner, value) of one row from spec/values.csv files of signoff."""
    found = []
    for path in paths:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["row"] == row and entry["value"]:
                    found.append((entry["where"].split()[0], float(entry["value"])))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot supply rejection at each corner.")
    parser.add_argument("series", nargs="+", metavar="LABEL=ROW=FILE[,FILE]",
                        help="a legend label, the row, and the values.csv files that hold it")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the runs that made the tables")
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    offsets = [0.2 * (k - (len(args.series) - 1) / 2) for k in range(len(args.series))]
    for offset, series in zip(offsets, args.series):
        label, row, files = series.split("=", 2)
        found = [(c, v) for c, v in read_rows(files.split(","), row) if c in CORNERS]
        if not found:
            raise SystemExit(f"no values of row {row} in {files}")
        axis.plot([CORNERS.index(c) + offset for c, _ in found], [v for _, v in found],
                  "o", markersize=4, label=label)
    axis.axhline(40.0, color="red", linewidth=0.6, label="limit 40 dB")
    axis.axhline(55.0, color="grey", linewidth=0.6, linestyle="--", label="goal 55 dB at tt")
    axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axis.set_ylabel("supply rejection at 201.6 Hz (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6)
    axis.set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
