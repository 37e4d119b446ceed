# ============================================================================
# iterations.py  --  Newton iterations per clock period of a transient
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from measure.waveform import MeasureError, run_command

ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$")
PERIODS    = re.compile(r"^\s*clock periods\s*=\s*([-+0-9.eE]+)\s*$")


def read_counts(path):
    """Iteration count from ngspice's rusage line and the clock periods the deck ran."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no iteration record")

    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        for name, pattern in (("iteration count", ITERATIONS), ("clock-period count", PERIODS)):
            match = pattern.match(line)
            if match:
                if name in found:
                    raise MeasureError(f"{path}: two {name}s")
                found[name] = match.group(1)
                break
        else:
            raise MeasureError(f"{path}: unread line {line!r}")

    iterations = int(found["iteration count"]) if "iteration count" in found else None
    periods = float(found["clock-period count"]) if "clock-period count" in found else None
    if iterations is None or periods is None:
        raise MeasureError(f"{path}: iteration count or clock periods missing")
    return iterations, periods


def per_clock(iterations, periods):
    if not periods > 0.0:
        raise MeasureError(f"clock periods {periods} is not positive")
    if iterations <= 0:
        raise MeasureError(f"iteration count {iterations} is not positive")
    return iterations / periods


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.iterations",
        description="Newton iterations per clock period from a deck's rusage record.",
    )
    parser.add_argument("file")
    args = parser.parse_args(argv)

    iterations, periods = read_counts(args.file)
    print(f"iterations_per_clock = {per_clock(iterations, periods):.6g}")


if __name__ == "__main__":
    sys.exit(run_command(main))
