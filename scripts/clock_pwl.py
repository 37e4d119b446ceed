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

# dense listing: corners through and after every edge
SEGMENT = 2e-9
SETTLE  = 100e-9
LATER   = (200e-9, 500e-9, 1e-6, 2e-6)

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

DENSE_HEADER = """\
* ============================================================================
* clock.inc  --  bench clock with densely listed edges, generated
* ============================================================================
* Written by scripts/clock_pwl.py --dense for make record-dense. The same
* waveform as benches/clock.inc, with each 20 ns edge listed in 2 ns
* segments and its final level repeated every 2 ns for 100 ns after it, then
* at 0.2, 0.5, 1 and 2 us. Every corner is a breakpoint, so the solver's steps
* stay below a nanosecond while the clock generator switches: with the kit's
* PSP models a step that failed to converge across that switching was not
* recovered at any shorter step.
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


def listed(points, segment=SEGMENT, settle=SETTLE, later=LATER):
    """The same waveform with extra corners through and after every edge."""
    out = []
    for (start, first), (end, last) in zip(points[0::2], points[1::2]):
        count = round((end - start) / segment)
        for k in range(count):
            out.append((start + k * segment, first + (last - first) * k / count))
        out.append((end, last))
        repeats = [end + k * segment for k in range(1, round(settle / segment) + 1)]
        out += [(t, last) for t in repeats + [end + delay for delay in later]]
    return out


def level_text(level):
    if level == 0:
        return "0"
    if level == 1:
        return "{vdd}"
    return f"{{{level:.2f}*vdd}}"


def deck_text(points, span=SPAN, header=None):
    rows = []
    for first in range(0, len(points), PER_ROW):
        chunk = points[first:first + PER_ROW]
        rows.append("+ " + " ".join(f"{t:.12e} {level_text(level)}" for t, level in chunk))
    header = header or HEADER.format(span_ms=span * 1e3)
    return header + "\nvclock clock 0 pwl(\n" + "\n".join(rows) + "\n+ )\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the benches' clock source.")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "benches" / "clock.inc"))
    parser.add_argument("--dense", action="store_true",
                        help="list every edge in 2 ns segments and its level for 100 ns after")
    args = parser.parse_args(argv)
    if args.dense:
        Path(args.out).write_text(deck_text(listed(corners()), header=DENSE_HEADER))
    else:
        Path(args.out).write_text(deck_text(corners()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
