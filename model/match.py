# ============================================================================
# match.py  --  comparator edges on transistors against the model
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import edges as edge_measure
from measure import ngspice
from measure.waveform import MeasureError, read, run_command
from model import bench

TONE_DECK = bench.ROOT / "benches" / "tone.sp"
RUN_S     = 15e-3


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

def edge_error(transistor, model):
    """Largest distance from a rising edge after the first to the nearest
    edge of the other record, both ways. Unequal counts fail."""
    transistor = np.sort(np.asarray(transistor, dtype=float))
    model = np.sort(np.asarray(model, dtype=float))
    if len(transistor) < 2 or len(model) < 2:
        raise MeasureError(f"{len(transistor)} transistor and {len(model)} model edges, "
                           "at least two each are needed")
    if len(transistor) != len(model):
        raise MeasureError(f"{len(transistor)} transistor edges against {len(model)} model edges")

    def farthest(ours, theirs):
        return max(np.min(np.abs(theirs - t)) for t in ours[1:])

    return max(farthest(transistor, model), farthest(model, transistor))


# ----------------------------------------------------------------------------
# Model parameters of the nominal run
# ----------------------------------------------------------------------------
# The transistor run has no mismatch, so the model takes each OTA's nominal
# gain and coupling and no offset, and the characterisation runs the fewest
# seeds it accepts, which it still checks for mismatch acting. A seed's
# offset here would move every rising edge by hundreds of microseconds, an
# error of the comparison and not of the channel.

FEWEST_SEEDS = 2


def nominal_parameters(found):
    values = bench.model_parameters(found)
    try:
        nominal = found["ota_nominal"]
    except (KeyError, TypeError):
        raise MeasureError("parameters: no nominal OTA") from None
    for position in bench.POSITIONS:
        entry = nominal.get(position)
        if not entry:
            raise MeasureError(f"parameters: no nominal OTA at {position}")
        gain = float(entry["gain"])
        if not gain > 0.0:
            raise MeasureError(f"parameters: nominal gain at {position} is not positive")
        values[f"GAIN_{position}"] = gain
        values[f"COUPLING_{position}"] = abs(complex(entry["coupling_re"], entry["coupling_im"]))
        values[f"OFFSET_{position}"] = 0.0
    return values


# ----------------------------------------------------------------------------
# Transistor run: the tone bench's deck, whole
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def transistor_deck(header, netlist):
    lines = TONE_DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            line = f".include {(TONE_DECK.parent / found.group(1)).resolve()}"
        body.append(line)
    deck = "\n".join(body)
    end = deck.rfind(".end")
    if end < 0:
        raise MeasureError(f"{TONE_DECK}: no .end line")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{deck[:end]}.end\n"


# A name that the deck prints more than once (cm_at_release, measured for
# each stage in turn) is a working value, not a figure, and is left out.
def printed_figures(text):
    """The deck's own figures, 'name = number' lines of its printout."""
    values = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            values.setdefault(found.group(1), []).append(float(found.group(2)))
    figures = {name: printed[0] for name, printed in values.items() if len(printed) == 1}
    if not figures:
        raise MeasureError("the deck printed no figures")
    return figures


def run_transistors(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "tone.sp"
    deck.write_text(transistor_deck(header, netlist))
    figures = printed_figures(ngspice.run(deck))
    return read(folder / "tone.dat"), figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.match",
                                     description="The tone run on transistors, its comparator edges "
                                                 "over the first 15 ms against the model.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--record", help="a tone record of an earlier transistor run, taken "
                        "in place of the run (for records outside sign-off)")
    args = parser.parse_args(argv)
    for option in ("header", "netlist"):
        path = getattr(args, option)
        if not path or not Path(path).is_file():
            raise MeasureError(f"no {option} file ({path!r})")
    folder = Path(args.dir).resolve()

    # model first: it is quick, and a broken characterisation fails early
    values = nominal_parameters(bench.characterise(folder, seeds=FEWEST_SEEDS))
    binary = bench.compile_bench(values, folder, "match", [bench.MODEL, bench.CHANNEL])
    stop = bench.RELEASE_S + RUN_S
    model = bench.simulate(binary, folder, "model_tone.dat", tone_hz=bench.TONE_HZ,
                           tone_vrms=bench.TONE_VRMS, interferer_hz=bench.INTERFERER_HZ,
                           interferer_vrms=bench.INTERFERER_VRMS, release_s=bench.RELEASE_S,
                           stop_s=stop + 1e-3)
    model_edges = edge_measure.edges_in_record(model, "tone", "vdd", bench.RELEASE_S, stop)

    if args.record:
        record = read(args.record)
    else:
        record, figures = run_transistors(Path(args.header).resolve(), Path(args.netlist).resolve(),
                                          folder / "transistors")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    transistor_edges = edge_measure.edges_in_record(record, "v(tone)", "v(vdd)",
                                                    bench.RELEASE_S, stop)

    error = edge_error(transistor_edges, model_edges)
    print(f"transistor_edges = {len(transistor_edges)}")
    print(f"model_edges = {len(model_edges)}")
    print(f"edge_error_us = {error * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
