#!/usr/bin/env python3
# ============================================================================
# clock_pwl.py  --  writes benches/clock.inc, the benches' 8.064 kHz clock
# ============================================================================

import argparse
import sys
from pathlib import Path

FREQ    = 8064.0
EDGE    = 20e-9
SPAN    = 52e-3
PER_ROW = 4

HEADER = """\
* ============================================================================
* clock.inc  --  8.064 kHz bench clock, every edge listed
* ============================================================================
* Written by scripts/clock_pwl.py; do not edit.
*
* A repeating pulse or PWL source finds its place in the period with a
* floor(), which rounds down at some edges (the 34th at 1/8064 s), so
* ngspice sets no breakpoint at the end of that rising edge and steps across
* it. Listing every corner up to {span_ms:g} ms avoids the wrap-around. The
* source drives node clock; each bench joins it to the channel's clk.
"""


def corners(freq=FREQ, edge=EDGE, span=SPAN):
    """(time, level) pairs of the clock, level 0 or 1, from 0 s to span."""
    period = 1.0 / freq
    points = []
    k = 0
    while k * period <= span:
        start = k * period
        points += [(start, 0), (start + edge, 1), (start + period / 2, 1), (start + period / 2 + edge, 0)]
        k += 1
    return points


def deck_text(points, span=SPAN):
    rows = []
    for first in range(0, len(points), PER_ROW):
        chunk = points[first:first + PER_ROW]
        rows.append("+ " + " ".join(f"{t:.12e} {'{vdd}' if level else '0'}" for t, level in chunk))
    return HEADER.format(span_ms=span * 1e3) + "\nvclock clock 0 pwl(\n" + "\n".join(rows) + "\n+ )\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the benches' clock source.")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "benches" / "clock.inc"))
    args = parser.parse_args(argv)
    Path(args.out).write_text(deck_text(corners()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
