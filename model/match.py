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
# Transistor run: the tone bench's deck, shortened to 15 ms
# ----------------------------------------------------------------------------

def transistor_deck(header, netlist, run_s=RUN_S):
    text = TONE_DECK.read_text()
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            line = f".include {(TONE_DECK.parent / found.group(1)).resolve()}"
        body.append(line)
    deck = "\n".join(body)
    shortened = re.sub(r"(?m)^\.param tstop = \{trelease \+ 25m\}$",
                       f".param tstop = {{trelease + {run_s * 1e3:g}m}}", deck)
    if shortened == deck:
        raise MeasureError(f"{TONE_DECK}: no line '.param tstop = {{trelease + 25m}}' to shorten")
    end = shortened.rfind(".end")
    return (f"model_match: the tone bench's deck, {run_s * 1e3:g} ms from release\n"
            f".include {header}\n.include {netlist}\n{shortened[:end]}.end\n")


def run_transistors(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "tone.sp"
    deck.write_text(transistor_deck(header, netlist))
    ngspice.run(deck)
    return read(folder / "tone.dat")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.match",
                                     description="Comparator edges, transistors against the model.")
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
    values = bench.model_parameters(bench.characterise(folder))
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
        record = run_transistors(Path(args.header).resolve(), Path(args.netlist).resolve(),
                                 folder / "transistors")
    transistor_edges = edge_measure.edges_in_record(record, "v(tone)", "v(vdd)",
                                                    bench.RELEASE_S, stop)

    error = edge_error(transistor_edges, model_edges)
    print(f"transistor_edges = {len(transistor_edges)}")
    print(f"model_edges = {len(model_edges)}")
    print(f"edge_error_us = {error * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
