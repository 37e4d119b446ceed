#!/usr/bin/env python3
# ============================================================================
# cap_array_sch.py  --  writes xschem/cap_array.sch from the ratios
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ladder_ratios as ratios  # noqa: E402

HEADER = """v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
"""

NODES = ["v1", "i2", "v3", "i4", "v5"]


# ----------------------------------------------------------------------------
# Nets of each capacitor
# ----------------------------------------------------------------------------
# Half p of integrator k is the half whose output is k_outp; its summing node
# k_sump is the OTA input that k_outp feeds back to. A switched capacitor has
# its top plate on the integrator's shared plate node k_topp and its bottom
# plate on its own node NAME_botp. A coupling capacitor of positive sign is
# taken from the opposite output, because an unswitched capacitor inverts.

def plates(cap, half):
    other = "n" if half == "p" else "p"
    into = cap["into"].lower()
    if cap["kind"] == "integrate":
        return f"{into}_sum{half}", f"{into}_out{half}"
    if cap["kind"] == "coupling":
        source_half = other if cap["sign"] > 0 else half
        return f"{into}_sum{half}", f"{cap['source'].lower()}_out{source_half}"
    return f"{into}_top{half}", f"{cap['name'].lower()}_bot{half}"


def ports(caps):
    names = []
    for node in NODES:
        for kind in ("sum", "out", "top"):
            names += [f"{node}_{kind}p", f"{node}_{kind}n"]
    for cap in caps:
        if cap["kind"] in ("delayed", "direct"):
            names += [f"{cap['name'].lower()}_botp", f"{cap['name'].lower()}_botn"]
    return names


# ----------------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------------

def schematic():
    integ, caps, _, _ = ratios.scaled_ladder()
    rows = [{"name": "CA_" + n, "into": n, "source": n, "kind": "integrate",
             "sign": 0, "value": integ[n]} for n in ratios.NODES] + caps
    unit = ratios.rounded_side(ratios.unit_side_um())
    lines = [HEADER.rstrip("\n")]
    lines.append("T {Written by scripts/cap_array_sch.py from the ratios that "
                 "scripts/ladder_ratios.py prints. Do not edit by hand.} "
                 "-400 -400 0 0 0.3 0.3 {}")
    lines.append(f"T {{Unit {ratios.UNIT_F * 1e15:.0f} fF, cap_cmim {unit:.3f} um square; "
                 "each capacitor is whole units (m) plus one fractional unit} "
                 "-400 -370 0 0 0.3 0.3 {}")

    y = -300
    for number, name in enumerate(ports(caps)):
        lines.append(f"C {{iopin.sym}} -400 {y + 20 * number} 0 0 "
                     f"{{name=p{number + 1} lab={name}}}")

    label = 0
    x = 0
    for cap in rows:
        whole, fraction, side, built = ratios.realised(cap["value"])
        for half in ("p", "n"):
            top, bottom = plates(cap, half)
            pieces = []
            if whole:
                pieces.append(("u", unit, whole))
            if fraction:
                pieces.append(("f", side, 1))
            for suffix, edge, count in pieces:
                device = f"C{cap['name'].lower()}_{half}{suffix}"
                lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} 0 0 0 "
                             f"{{name={device} model=cap_cmim w={edge:.3f}e-6 "
                             f"l={edge:.3f}e-6 m={count} spiceprefix=X}}")
                label += 1
                lines.append(f"C {{lab_pin.sym}} {x} -30 0 1 {{name=l{label} lab={top}}}")
                label += 1
                lines.append(f"C {{lab_pin.sym}} {x} 30 0 1 {{name=l{label} lab={bottom}}}")
                x += 120
        lines.append(f"T {{{cap['name']} {cap['value']:.4f} units}} {x - 120 * len(pieces) * 2} "
                     f"60 0 0 0.2 0.2 {{}}")
        x += 80
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the capacitor array schematic")
    parser.add_argument("output", nargs="?", default="xschem/cap_array.sch")
    args = parser.parse_args(argv)
    Path(args.output).write_text(schematic())
    return 0


if __name__ == "__main__":
    sys.exit(main())
