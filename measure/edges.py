# ============================================================================
# edges.py  --  rising edges and period error of a digital signal
# ============================================================================

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, read, run_command

FAILED_PCT  = 100.0
GAP_PERIODS = 1.05
LEAST_EDGES = 3


def rising_edges(time, signal, supply, t_start=None, t_stop=None):
    """Instants at which signal rises through half of supply, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    level = signal - 0.5 * np.broadcast_to(np.asarray(supply, dtype=float), signal.shape)

    index = np.nonzero((level[:-1] < 0.0) & (level[1:] >= 0.0))[0]
    fraction = -level[index] / (level[index + 1] - level[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])

    if t_start is not None:
        instants = instants[instants >= t_start]
    if t_stop is not None:
        instants = instants[instants <= t_stop]
    return instants


def period_error_pct(edges, freq, t_start, t_stop):
    """Worst deviation of a rising-edge interval from 1/freq, in percent of 1/freq."""
    if freq <= 0.0:
        raise MeasureError(f"nominal frequency {freq} Hz is not positive")
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start} to {t_stop} s is empty")

    period = 1.0 / freq
    edges = np.asarray(edges, dtype=float)

    # A comparator that starts late or stops early must fail, not pass on the
    # few intervals that it did give.
    if len(edges) < LEAST_EDGES:
        return FAILED_PCT
    if edges[0] - t_start > GAP_PERIODS * period or t_stop - edges[-1] > GAP_PERIODS * period:
        return FAILED_PCT

    deviation = np.abs(np.diff(edges) - period)
    return float(np.max(deviation) / period * 100.0)


def edges_in_record(record, signal, supply, t_start, t_stop):
    """Rising edges of one column of a record, with the threshold from another."""
    time = record.time
    if time[0] > t_start or time[-1] < t_stop:
        raise MeasureError(
            f"{record.path}: record spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"window is {t_start:.6g} to {t_stop:.6g} s"
        )
    return rising_edges(time, record[signal], record[supply], t_start, t_stop)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.edges", description="Rising-edge period error of a digital signal."
    )
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="digital vector, e.g. 'v(tone)'")
    parser.add_argument("--supply", default="v(vdd)", help="supply vector for the threshold")
    parser.add_argument("--freq", type=float, required=True, help="nominal frequency in Hz")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    args = parser.parse_args(argv)

    t_start, t_stop = args.window
    record = read(args.file)
    edges = edges_in_record(record, args.signal, args.supply, t_start, t_stop)
    error = period_error_pct(edges, args.freq, t_start, t_stop)

    print(f"period_error_pct = {error:.6g}")
    print(f"edges = {len(edges)}")


if __name__ == "__main__":
    sys.exit(run_command(main))
