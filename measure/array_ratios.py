# ============================================================================
# array_ratios.py  --  ladder flatness and p/n balance of the capacitor array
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


def cell_definition(netlist, cell=CELL):
    """Ports and element lines of the cell, from the netlist or a file that
    it includes, as a bench's cell netlist includes the extracted array."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    includes = INCLUDE.findall(netlist.read_text())
    for path in [netlist] + [netlist.parent / name.strip("'\"") for name in includes]:
        if not path.is_file():
            continue
        joined = re.sub(r"\n\+", " ", path.read_text())
        match = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\s*\.ends\b", joined,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if match:
            ports = [p.lower() for p in match.group(1).split() if "=" not in p]
            return ports, match.group(2).splitlines()
    raise MeasureError(f"{netlist}: no subcircuit {cell}, neither in it nor in a file it includes")


def subckt_ports(netlist, cell=CELL):
    return cell_definition(netlist, cell)[0]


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
# p/n balance of the wiring
# ----------------------------------------------------------------------------
# The extracted netlist gives the wiring as plain capacitors and the units as
# cap_cmim instances, which are left out. A net's twin has its last letter p
# and n exchanged, and vss is its own. A coupling that the extraction leaves
# out counts as 0 F, so that a coupling on one half alone is caught.

GROUND    = "vss"
SENSITIVE = ("_sum", "_top")
SCALE     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE     = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$",
                       re.IGNORECASE)


def spice_value(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"unread value {text!r}")
    number, suffix = match.groups()
    value = float(number) * SCALE.get((suffix or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"value {text!r} is not finite")
    return value


def wiring_capacitances(netlist, cell=CELL):
    """Ports of the cell, and its wiring capacitance in F for each pair of
    nets, keyed by the sorted pair."""
    ports, lines = cell_definition(netlist, cell)
    table = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise MeasureError(f"{cell}: unread capacitor line {line.strip()!r}")
        first, second = words[1].lower(), words[2].lower()
        value = spice_value(words[3])
        if value < 0.0:
            raise MeasureError(f"{cell}: negative capacitance in {line.strip()!r}")
        for net in (first, second):
            if net not in ports:
                raise MeasureError(f"{cell}: net {net} of {words[0]} is not a port")
        if first != second:
            key = tuple(sorted((first, second)))
            table[key] = table.get(key, 0.0) + value
    if not table:
        raise MeasureError(f"{cell}: no wiring capacitors, so not an extracted netlist")
    return ports, table


def twin(net, ports):
    if net == GROUND:
        return net
    if net[-1:] in OPPOSITE:
        other = net[:-1] + OPPOSITE[net[-1]]
        if other in ports:
            return other
    raise MeasureError(f"net {net} has no p/n twin among the ports")


def pn_asymmetry(ports, table):
    """Worst |C(a, b) - C(a', b')| in F over every pair, and over the pairs
    that touch a summing-node or top-plate net. Each comes with its pair and
    the twin pair, the larger side first, and both capacitances; of equal
    differences the one on the largest capacitance is given."""
    pairs = set(table)
    for first, second in list(pairs):
        pairs.add(tuple(sorted((twin(first, ports), twin(second, ports)))))

    worst = {"all": None, "sum_top": None}
    for pair in sorted(pairs):
        mirrored = tuple(sorted(twin(net, ports) for net in pair))
        here, there = table.get(pair, 0.0), table.get(mirrored, 0.0)
        if here < there:
            continue
        entry = (here - there, pair, mirrored, here, there)
        groups = ["all"]
        if any(tag in net for net in pair for tag in SENSITIVE):
            groups.append("sum_top")
        for group in groups:
            if worst[group] is None or entry[0::3] > worst[group][0::3]:
                worst[group] = entry
    for group, entry in worst.items():
        if entry is None:
            raise MeasureError(f"no net pair for the {group} p/n balance")
    return worst


def asymmetry_lines(worst):
    lines = []
    for group, name in (("all", "pn_asymmetry"), ("sum_top", "pn_asymmetry_sum_top")):
        value, pair, mirrored, here, there = worst[group]
        lines.append(f"{name}_ff = {value * 1e15:.6g}")
        lines.append(f"{name}_pair: {' '.join(pair)} {here * 1e15:.4g} fF "
                     f"against {' '.join(mirrored)} {there * 1e15:.4g} fF")
    return lines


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
        description="Flatness of the ideal-integrator ladder built from the array's "
                    "capacitances, and the p/n balance of the array's wiring.",
    )
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    for option in ("header", "netlist"):
        path = getattr(args, option)
        if not path or not Path(path).is_file():
            raise MeasureError(f"no {option} file ({path!r})")

    netlist = Path(args.netlist).resolve()
    worst = pn_asymmetry(*wiring_capacitances(netlist))
    table = read_capacitances(run_deck(Path(args.header).resolve(), netlist, args.dir))
    found = figures(branch_capacitances(table))
    found["stray_to_outputs_ff"] = stray_to_outputs(table) * 1e15
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(asymmetry_lines(worst)))
    return 0


if __name__ == "__main__":
    raise SystemExit(run_command(main))
