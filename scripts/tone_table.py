#!/usr/bin/env python3
# ============================================================================
# tone_table.py  --  the decoder's tone windows as a datasheet table
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

CYCLES = 8 * 252000.0
ENTRY = re.compile(r"6'd\s*(\d+)\s*:\s*bounds\s*=\s*\{15'd\s*(\d+),\s*15'd\s*(\d+)\};\s*//\s*([\d.]+) Hz")


def entries(source):
    found = [(int(n), float(f), int(lo), int(hi)) for n, lo, hi, f in ENTRY.findall(source)]
    numbers = [n for n, *_ in found]
    if numbers != list(range(1, 51)):
        raise SystemExit("the decoder source does not hold tones 1 to 50 in order")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the decoder's tone table in Markdown.")
    parser.add_argument("source", nargs="?", default="rtl/ctcss_decoder.sv")
    args = parser.parse_args(argv)
    rows = entries(Path(args.source).read_text())

    print("| No. | Tone (Hz) | Nominal count | Window | No. | Tone (Hz) | Nominal count | Window |")
    print("|---|---|---|---|---|---|---|---|")
    half = len(rows) // 2
    for left, right in zip(rows[:half], rows[half:]):
        cells = []
        for number, freq, lower, upper in (left, right):
            cells += [str(number), f"{freq:.1f}", f"{CYCLES / freq:,.1f}", f"{lower:,} to {upper:,}"]
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
