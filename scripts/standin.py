#!/usr/bin/env python3
# ============================================================================
# standin.py  --  channel decks on the gate-current-off scratch models
# ============================================================================
# The stand-in for the channel rows while ngspice stops on the kit's PSP
# gate-current model. Each deck of the configuration runs at each corner
# with the models of build/nogate, the configuration's options and the same
# post scripts; every printed figure is recorded, marked as a stand-in.
# Nothing is judged here: the limits stay with signoff.

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "signoff" / "squelch.toml"
NOGATE  = ROOT / "build" / "nogate" / "models"
BENCHES = ["tone", "startup", "supply_ripple"]
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I)


def configuration():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    samples = {}
    for row in limits.get("spec", []):
        if "samples" in row:
            name = row["figure"].split(".")[0]
            count, names = samples.get(name, (0, []))
            for corner in row.get("corners", ["tt"]):
                if corner not in names:
                    names.append(corner)
            samples[name] = (max(count, int(row["samples"])), names)
    return config, limits["corner"], benches, samples


# Mismatch samples run at the corners that their row names, the typical one
# where it names none, as signoff runs them: the mismatch sections of every
# library but the diodes', and one seed a sample.
def sample_corners(corners, count, names=("tt",)):
    chosen = []
    for name in names:
        corner = next((corner for corner in corners if corner["name"] == name), None)
        if corner is None:
            raise SystemExit(f"no corner {name} for the mismatch samples")
        chosen += [dict(corner, name=f"{name}_sample_{seed}", seed=seed) for seed in range(1, count + 1)]
    return chosen


def header(corner, options):
    process = corner["process"]
    mismatch = "_mismatch" if "seed" in corner else ""
    seed = f"seed={corner['seed']} " if "seed" in corner else ""
    lines = [
        f".lib {NOGATE}/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {NOGATE}/cornerMOShv.lib mos_{process}{mismatch}",
        f".lib {NOGATE}/cornerRES.lib res_{corner.get('res', 'typ')}{mismatch}",
        f".lib {NOGATE}/cornerCAP.lib cap_{corner.get('cap', 'typ')}{mismatch}",
        f".lib {NOGATE}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}{mismatch}",
        f".lib {NOGATE}/cornerDIO.lib dio_{process}",
        f".option {seed}{options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def inline(path, seen=()):
    """A deck with its .include lines replaced by the files they name."""
    text = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found:
            target = (path.parent / found.group(1)).resolve()
            if target in seen:
                raise SystemExit(f"{path}: include loop at {target}")
            text.append(inline(target, seen + (target,)))
        else:
            text.append(line)
    return "\n".join(text)


def summary(bench, corner, status, lines):
    figures = ", ".join(f"{FIGURE.match(line).group(1)}={float(FIGURE.match(line).group(2)):.5g}" for line in lines)
    return f"{bench['name']} {corner['name']} (stand-in, gate current off): {status}; {figures or 'no figures'}"


def run(bench, corner, options, init, cells, work):
    folder = work / f"{bench['name']}_{corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # as signoff sets it up: ten digits in wrdata keep close time points apart
    (folder / ".spiceinit").write_text(
        "set ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + "".join(f"osdi {kit}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
        + "".join(f"{line}\n" for line in init)
    )
    if "command" in bench:
        return run_command(bench, corner, options, cells, folder)
    deck = inline(ROOT / bench["deck"]).splitlines()
    title, body = deck[0], "\n".join(deck[1:])
    (folder / "run.sp").write_text(f"{title}\n{header(corner, options)}{cells}\n{body}\n")

    log = folder / "run.log"
    with log.open("w") as out:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    printed = log.read_text()
    stop = re.search(r"Timestep too small; time = [^,]*", printed)
    lines = [line for line in printed.splitlines() if FIGURE.match(line)]
    status = "stopped: " + stop.group(0) if stop else f"ngspice exit {simulation.returncode}"

    if "post" in bench and not stop and simulation.returncode == 0:
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        lines += [line for line in post.stdout.splitlines() if FIGURE.match(line)]
        if post.returncode:
            status += f", post failed: {post.stderr.strip().splitlines()[-1:]}"
    return summary(bench, corner, status, lines)


# A command bench (tone) gets the scratch models through the same variables
# that signoff sets for it, and writes its decks below its own folder.
def run_command(bench, corner, options, cells, folder):
    (folder / "header.spice").write_text(header(corner, options))
    (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner["name"],
                       SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
                       SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(bench["command"], shell=True, cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    lines = [line for line in done.stdout.splitlines() if FIGURE.match(line)]
    stop = re.search(r"Timestep too small[^,\n]*", done.stdout + done.stderr, re.IGNORECASE)
    if stop:
        status = "stopped: " + stop.group(0)
    elif done.returncode:
        status = f"failed: {done.stderr.strip().splitlines()[-1:]}"
    else:
        status = "exit 0"
    return summary(bench, corner, status, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel decks on the gate-current-off models.")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--corners", nargs="+", help="corner names; all by default")
    parser.add_argument("--options", help="solver options in place of the configuration's")
    parser.add_argument("--out", default="build/standin", help="run folder, relative to the root")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--samples", choices=("with", "only", "none"), default="with",
                        help="the mismatch samples of the benches whose rows have them")
    args = parser.parse_args(argv)

    if not (NOGATE / ".made").is_file():
        raise SystemExit(f"{NOGATE} is missing: run make nogate-models")
    config, corners, benches, samples = configuration()
    netlists = {cell["name"]: cell["netlist"] for cell in config.get("cell", []) if "netlist" in cell}
    cells = "".join((ROOT / netlists.get(cell, config["library"]["schematic"].format(cell=cell))).read_text()
                    for cell in config["library"]["cells"])
    options = args.options or config["spice"]["options"]
    every_corner = corners
    if args.corners:
        corners = [corner for corner in corners if corner["name"] in args.corners]
    work = ROOT / args.out

    jobs = []
    if args.samples != "only":
        jobs += [(benches[name], corner) for name in args.benches for corner in corners]
    if args.samples != "none":
        for name in args.benches:
            if name in samples:
                count, names = samples[name]
                if args.corners:
                    names = [corner for corner in names if corner in args.corners]
                jobs += [(benches[name], corner) for corner in sample_corners(every_corner, count, names)]
    if not jobs:
        raise SystemExit("no bench and corner to run")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, options, config["spice"].get("init", []), cells, work), jobs))
    print(f"options: {options}")
    for line in results:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
