# ============================================================================
# array_ratios.py  --  ladder flatness from the capacitor array's capacitances
# ============================================================================

import argparse
import math
import os
import re
from pathlib import Path

from measure import ngspice
from measure.waveform import MeasureError, run_command
from scripts import ladder_ratios

FREQUENCY_HZ = 1e3
CELL         = "cap_array"
HALVES       = ("p", "n")
OPPOSITE     = {"p": "n", "n": "p"}

# ----------------------------------------------------------------------------
# Nets of each capacitor half
# ----------------------------------------------------------------------------
# Top plate first (the summing-node side), as the array's ports name them.
# Integrating and coupling capacitors sit on the summing node; switched ones
# on their integrator's top-plate node. Coupling capacitors read the other
# line of their source, because the sign is made by crossing.

def branch_nets(name, into, source, kind, half):
    node = into.lower()
    if name.startswith("CA_"):
        return f"{node}_sum{half}", f"{node}_out{half}"
    if kind == "coupling":
        return f"{node}_sum{half}", f"{source.lower()}_out{OPPOSITE[half]}"
    return f"{node}_top{half}", f"{name.lower()}_bot{half}"


def branch_table():
    rows = [("CA_" + node, node, node, "integrate") for node in ladder_ratios.NODES]
    rows += [(name, into, source, kind)
             for name, into, source, kind, _, _ in ladder_ratios.branches()]
    return [(name, half, *branch_nets(name, into, source, kind, half))
            for name, into, source, kind in rows for half in HALVES]


# ----------------------------------------------------------------------------
# Capacitance deck
# ----------------------------------------------------------------------------
# Every port is held by a source at 0 V. Each top-plate net in turn gets
# 1 V of AC, and the current into every other port's source gives the
# capacitance from that net to it.

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subckt_ports(netlist, cell=CELL):
    """Ports of the cell, from the netlist or a file that it includes, as a
    bench's cell netlist includes the extracted array."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    includes = INCLUDE.findall(netlist.read_text())
    for path in [netlist] + [netlist.parent / name.strip("'\"") for name in includes]:
        if not path.is_file():
            continue
        joined = re.sub(r"\n\+", " ", path.read_text())
        match = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)", joined,
                          re.IGNORECASE | re.MULTILINE)
        if match:
            return [p.lower() for p in match.group(1).split() if "=" not in p]
    raise MeasureError(f"{netlist}: no subcircuit {cell}, neither in it nor in a file it includes")


def capacitance_deck(header, netlist, ports):
    tops = sorted({top for _, _, top, _ in branch_table()})
    missing = sorted(set(tops) - set(ports))
    if missing:
        raise MeasureError(f"{netlist}: {CELL} has no port {' '.join(missing)}")
    driven = [p for p in ports if p != "vss"]

    lines = ["array capacitances",
             f".include {header}",
             f".include {netlist}",
             f"xarray {' '.join(ports)} {CELL}"]
    if "vss" in ports:
        lines.append("vground vss 0 dc 0")
    lines += [f"vp_{p} {p} 0 dc 0 ac 0" for p in driven]
    lines += [".control", "set noaskquit"]
    for top in tops:
        lines.append(f"alter vp_{top} acmag = 1")
        lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
        for p in driven:
            lines.append(f"let c_{p} = imag(i(vp_{p})) / (2 * pi * {FREQUENCY_HZ:g})")
            lines.append(f"echo cap {top} {p} $&c_{p}")
        lines.append(f"alter vp_{top} acmag = 0")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading the printout
# ----------------------------------------------------------------------------

CAP_LINE = re.compile(r"^cap\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_capacitances(text):
    """Capacitance in F from each driven top net to each port."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("cap "):
            continue
        match = CAP_LINE.match(line)
        if not match:
            raise MeasureError(f"line {number}: unread capacitance line {line!r}")
        top, net, value = match.groups()
        try:
            farad = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line!r}") from None
        if not math.isfinite(farad):
            raise MeasureError(f"line {number}: value that is not finite")
        if (top, net) in table:
            raise MeasureError(f"line {number}: {top} to {net} given twice")
        table[(top, net)] = farad
    if not table:
        raise MeasureError("no capacitance lines in the printout")
    return table


def branch_capacitances(table):
    """Each half's capacitance from its top net to its bottom net, in F."""
    found = {}
    for name, half, top, bottom in branch_table():
        if (top, bottom) not in table:
            raise MeasureError(f"{name} half {half}: no capacitance from {top} to {bottom}")
        value = table[(top, bottom)]
        if not value > 0.0:
            raise MeasureError(f"{name} half {half}: {value:.4g} F from {top} to {bottom} "
                               "is not positive")
        found[(name, half)] = value
    return found


# ----------------------------------------------------------------------------
# Ladder from the capacitances
# ----------------------------------------------------------------------------
# The differential ladder sees the mean of its two halves. Only ratios
# within each integrator matter, so the farads go in as they are.

def ladder_from(halves):
    mean = {}
    for (name, _), value in halves.items():
        mean[name] = mean.get(name, 0.0) + value / len(HALVES)
    integ = {node: mean["CA_" + node] for node in ladder_ratios.NODES}
    caps = [{"name": name, "into": into, "source": source, "kind": kind,
             "sign": sign, "value": mean[name]}
            for name, into, source, kind, sign, _ in ladder_ratios.branches()]
    return integ, caps


def design_units():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    units = {"CA_" + node: value for node, value in integ.items()}
    units.update({c["name"]: c["value"] for c in caps})
    return units


def figures(halves):
    integ, caps = ladder_from(halves)
    flatness, attenuation = ladder_ratios.flatness_and_attenuation(integ, caps)

    # ratio to each integrator's own capacitor, against the design
    design = design_units()
    worst_ratio = 0.0
    for name, into, *_ in ladder_ratios.branches():
        built = (halves[(name, "p")] + halves[(name, "n")]) / \
                (halves[("CA_" + into, "p")] + halves[("CA_" + into, "n")])
        wanted = design[name] / design["CA_" + into]
        worst_ratio = max(worst_ratio, abs(built / wanted - 1.0) * 100)

    worst_half = max(abs(halves[(name, "p")] / halves[(name, "n")] - 1.0) * 100
                     for name in design)
    unit = halves[("CD1", "p")] / design["CD1"]
    return {"flatness_db": flatness, "attenuation_300_db": attenuation,
            "ratio_error_pct": worst_ratio, "half_mismatch_pct": worst_half,
            "unit_ff": unit * 1e15}


def stray_to_outputs(table):
    """Largest capacitance from a summing node to an OTA output it is not wired to."""
    wired = {(top, bottom) for _, _, top, bottom in branch_table()}
    outputs = {bottom for name, _, _, bottom in branch_table() if "_out" in bottom}
    worst = 0.0
    for (top, net), value in table.items():
        if "_sum" in top and net in outputs and (top, net) not in wired:
            worst = max(worst, abs(value))
    return worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_deck(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "array_ratios.sp"
    deck.write_text(capacitance_deck(header, netlist, subckt_ports(netlist)))
    return ngspice.run(deck)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.array_ratios",
        description="Flatness of the ideal-integrator ladder built from the array's capacitances.",
    )
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    for option in ("header", "netlist"):
        path = getattr(args, option)
        if not path or not Path(path).is_file():
            raise MeasureError(f"no {option} file ({path!r})")

    table = read_capacitances(run_deck(Path(args.header).resolve(),
                                       Path(args.netlist).resolve(), args.dir))
    found = figures(branch_capacitances(table))
    found["stray_to_outputs_ff"] = stray_to_outputs(table) * 1e15
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run_command(main))
