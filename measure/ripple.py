# ============================================================================
# ripple.py  --  supply ripple at the output by least-squares fit
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, read, run_command

WINDOW_PERIODS    = 2
POINTS_PER_TERM   = 2
WORST_CONDITION   = 1e4
LEAST_RAIL_PEAK   = 1e-6
LEAST_OUTPUT_PEAK = 1e-9


def load_modes(path):
    """Decaying modes as (freq_hz, tau_s) pairs from {"modes": [{...}, ...]}."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None

    if not isinstance(document, dict) or not isinstance(document.get("modes"), list):
        raise MeasureError(f"{path}: no list under \"modes\"")

    modes = []
    for number, entry in enumerate(document["modes"], 1):
        try:
            freq = float(entry["freq_hz"])
            tau = float(entry["tau_s"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: mode {number} needs numbers freq_hz and tau_s") from None
        if not (math.isfinite(freq) and math.isfinite(tau)) or freq < 0.0 or tau <= 0.0:
            raise MeasureError(f"{path}: mode {number} has freq_hz {freq} and tau_s {tau}")
        modes.append((freq, tau))
    return modes


def basis(time, freq, modes, t0):
    """Columns of the fit: DC, cosine and sine at freq, then each decaying mode."""
    omega = 2.0 * math.pi * freq
    columns = [np.ones_like(time), np.cos(omega * time), np.sin(omega * time)]

    since = time - t0
    for mode_freq, tau in modes:
        decay = np.exp(-since / tau)
        if mode_freq == 0.0:
            columns.append(decay)
        else:
            columns.append(decay * np.cos(2.0 * math.pi * mode_freq * since))
            columns.append(decay * np.sin(2.0 * math.pi * mode_freq * since))
    return np.column_stack(columns)


def fit_phasor(time, values, freq, modes=(), t0=None):
    """Phasor P of the freq part, values = Re(P exp(j omega t)) + DC + modes."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    t0 = time[0] if t0 is None else t0

    matrix = basis(time, freq, modes, t0)
    if len(time) < POINTS_PER_TERM * matrix.shape[1]:
        raise MeasureError(f"{len(time)} points for {matrix.shape[1]} fitted terms")

    # A mode close to freq makes the fit ambiguous, so it is refused rather
    # than trusted. The three ladder modes give a condition number near 20.
    condition = np.linalg.cond(matrix / np.linalg.norm(matrix, axis=0))
    if not condition < WORST_CONDITION:
        raise MeasureError(f"fit is ill-conditioned (condition number {condition:.3g})")

    solution, _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
    return complex(solution[1], -solution[2])


def fit_instants(time, start, stop, sample_period=None, sample_offset=0.0):
    """Record points in the window, or fixed instants offset + k * period in it."""
    if sample_period is None:
        return time[(time >= start) & (time <= stop)]
    if sample_period <= 0.0:
        raise MeasureError(f"sample period {sample_period} s is not positive")
    first = math.ceil((start - sample_offset) / sample_period - 1e-9)
    last = math.floor((stop - sample_offset) / sample_period + 1e-9)
    return sample_offset + sample_period * np.arange(first, last + 1)


def supply_rejection(record, outputs, rail, freq, modes, window=None,
                     sample_period=None, sample_offset=0.0):
    """Supply rejection and coupling at freq of a differential output."""
    if freq <= 0.0:
        raise MeasureError(f"ripple frequency {freq} Hz is not positive")
    if not 1 <= len(outputs) <= 2:
        raise MeasureError("the output is one column or a pair of columns")

    time = record.time
    if window is None:
        window = (time[-1] - WINDOW_PERIODS / freq, time[-1])
    start, stop = window
    if stop <= start:
        raise MeasureError(f"window {start} to {stop} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{record.path}: record spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"window is {start:.6g} to {stop:.6g} s"
        )

    output = record[outputs[0]]
    if len(outputs) == 2:
        output = output - record[outputs[1]]
    supply = record[rail]

    instants = fit_instants(time, start, stop, sample_period, sample_offset)
    output_phasor = fit_phasor(instants, np.interp(instants, time, output), freq, modes, start)
    rail_phasor = fit_phasor(instants, np.interp(instants, time, supply), freq, (), start)

    # Below these floors the figure would come from rounding, and a wrong
    # column name (a quiet node) would read as a very high rejection.
    if abs(rail_phasor) < LEAST_RAIL_PEAK:
        raise MeasureError(f"no {freq} Hz part on {rail}")
    if abs(output_phasor) < LEAST_OUTPUT_PEAK:
        raise MeasureError(f"no {freq} Hz part at the output, so no finite rejection")

    coupling = output_phasor / rail_phasor
    return {
        "psrr_db":        -20.0 * math.log10(abs(coupling)),
        "ripple_out_uv":  abs(output_phasor) * 1e6,
        "ripple_rail_mv": abs(rail_phasor) * 1e3,
        "coupling_db":    20.0 * math.log10(abs(coupling)),
        "coupling_deg":   math.degrees(np.angle(coupling)),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.ripple", description="Supply ripple at a differential output."
    )
    parser.add_argument("file")
    parser.add_argument("--out", nargs="+", required=True, metavar="VECTOR",
                        help="output column, or the pair outp outn")
    parser.add_argument("--rail", default="v(vdd)", help="supply column")
    parser.add_argument("--freq", type=float, required=True, help="ripple frequency in Hz")
    parser.add_argument("--modes", required=True, help="JSON file of the decaying modes")
    parser.add_argument("--window", type=float, nargs=2, metavar=("START", "STOP"),
                        help="fit window in s (default: the last two ripple periods)")
    parser.add_argument("--sample-period", type=float, help="fit at instants spaced by this")
    parser.add_argument("--sample-offset", type=float, help="first such instant, in s")
    args = parser.parse_args(argv)

    if args.sample_offset is not None and args.sample_period is None:
        parser.error("--sample-offset needs --sample-period")
    if len(args.out) > 2:
        parser.error("--out takes one column or a pair")

    modes = load_modes(args.modes)
    record = read(args.file)
    figures = supply_rejection(record, args.out, args.rail, args.freq, modes, args.window,
                               args.sample_period, args.sample_offset or 0.0)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(run_command(main))
