#!/usr/bin/env python3
# ============================================================================
# array_in_place.py  --  build stop unless the extracted array is simulated
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CELL      = "cap_array"
EXTRACTED = "build/extracted/cap_array.spice"
DEVICE    = re.compile(r"^x\S*\s.*\bcap_cmim\b(.*)$", re.IGNORECASE)


def devices(netlist):
    """cap_cmim lines of the cell's subcircuit, with their parameters."""
    inside, found = False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            break
        elif inside:
            match = DEVICE.match(line)
            if match:
                found.append(match.group(1))
    return found


def problems(config_path, schematic_path):
    config = tomllib.loads(Path(config_path).read_text())
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    entry = cells.get(CELL)
    if entry is None or entry.get("netlist") != EXTRACTED:
        return [f"{config_path}: no [[cell]] {CELL} with netlist = \"{EXTRACTED}\", "
                "so the channel benches would simulate the schematic array"]

    extracted = ROOT / EXTRACTED
    if not extracted.is_file():
        return [f"{extracted} is missing: run make extract"]
    drawn, schematic = devices(extracted), devices(schematic_path)
    found = []
    if not drawn:
        found.append(f"{extracted}: no cap_cmim in subcircuit {CELL}")
    if any(re.search(r"\bm\s*=", params) for params in drawn):
        found.append(f"{extracted}: devices with m=, as in the schematic")
    if len(drawn) <= len(schematic):
        found.append(f"{extracted}: {len(drawn)} devices, no more than the schematic's "
                     f"{len(schematic)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stops the build unless the channel "
                                     "simulates the extracted capacitor array.")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "squelch.toml"))
    parser.add_argument("--schematic", default=str(ROOT / "build" / "netlist" / f"{CELL}.spice"))
    args = parser.parse_args(argv)

    found = problems(args.config, args.schematic)
    for line in found:
        print(f"error: {line}", file=sys.stderr)
    if not found:
        print(f"{CELL}: channel benches simulate {EXTRACTED}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
