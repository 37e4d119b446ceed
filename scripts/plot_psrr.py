#!/usr/bin/env python3
# ============================================================================
# plot_psrr.py  --  supply rejection at each corner from a sign-off table
# ============================================================================

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
ROWS = {"psrr": "transistors, extracted array",
        "psrr_mismatch": "transistors, mismatch samples at tt",
        "psrr_model": "model, worst OTA coupling"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot supply rejection at each corner.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the table")
    args = parser.parse_args(argv)

    found = {row: [] for row in ROWS}
    with open(args.values, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] in found and entry["value"]:
                corner = entry["where"].split()[0].split(",")[0]
                found[entry["row"]].append((corner, float(entry["value"])))
    if not any(found.values()):
        raise SystemExit(f"{args.values}: no supply-rejection rows with a value")

    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=100)
    for offset, (row, label) in zip((-0.15, 0.0, 0.15), ROWS.items()):
        places = [CORNERS.index(c) + offset for c, _ in found[row] if c in CORNERS]
        values = [v for c, v in found[row] if c in CORNERS]
        axis.plot(places, values, "o", markersize=4, label=label)
    axis.axhline(40.0, color="red", linewidth=0.6, label="limit 40 dB")
    axis.axhline(55.0, color="grey", linewidth=0.6, linestyle="--", label="goal 55 dB (tt)")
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
