# ============================================================================
# characterise.py  --  block parameters of the channel model
# ============================================================================

import argparse
import json
import math
import os
import re
from pathlib import Path

from measure import array_ratios, ngspice
from measure.waveform import MeasureError, run_command
from model import bench
from scripts import ladder_ratios

ROOT            = Path(__file__).resolve().parents[1]
DECKS           = Path(__file__).resolve().parent / "decks"
COMPARATOR_DECK = ROOT / "benches" / "blocks" / "comparator.sp"
STAGE           = ROOT / "benches" / "ota_stage.inc"

POSITIONS       = ("V1", "I2", "V3", "I4", "V5")
SEEDS           = 20
AA_CHECK_HZ     = (1000.0, 7810.0)
SMOOTH_CHECK_HZ = 8064.0
CHECK_TOLERANCE = 0.01
OPERATING_POINT = "@operating_point@"

COMPARATOR_NAMES = ("vth_rise_mv", "vth_fall_mv", "delay_rise_us", "delay_fall_us")


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------
# ngspice prints a real scalar as "name = 1.5e-01" and a complex one as
# "name = 1.5e-01,-2.0e-03". Only the names asked for are read.

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")


def parse_value(text, where):
    parts = [part.strip() for part in text.split(",")]
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise MeasureError(f"{where}: not a number in {text!r}") from None
    if len(numbers) > 2:
        raise MeasureError(f"{where}: {len(numbers)} fields in {text!r}")
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{where}: value that is not finite")
    return numbers[0] if len(numbers) == 1 else complex(*numbers)


def read_printout(text, names, source="printout"):
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{source}:{number}: {name} printed twice")
        found[name] = parse_value(value, f"{source}:{number}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: not printed: {' '.join(missing)}")
    return found


def real_value(printed, name):
    if name not in printed:
        raise MeasureError(f"not printed: {name}")
    value = printed[name]
    if isinstance(value, complex):
        raise MeasureError(f"{name}: complex value {value} where a real one is expected")
    return value


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{what} {path}: {error.strerror}") from None


def write_deck(folder, name, title, body, includes):
    lines = [title] + [f".include {Path(path).resolve()}" for path in includes]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


# ----------------------------------------------------------------------------
# Mismatch header
# ----------------------------------------------------------------------------
# Every ".lib FILE SECTION" whose file also defines SECTION_mismatch is
# switched to it, and the seed option is set. Every MOS library must switch,
# or the seeds would all give the nominal OTA.

LIB_USE     = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\S+)\s*$", re.IGNORECASE)
LIB_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
OPTION      = re.compile(r"^\s*\.options?\b", re.IGNORECASE)
SEED        = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)


def library_sections(path):
    text = read_text(path, "model library")
    return {section.lower() for section in LIB_SECTION.findall(text)}


def mismatch_header(text, seed, sections=library_sections):
    lines = []
    mos_lines = 0
    seeded = False
    for line in text.splitlines():
        use = LIB_USE.match(line)
        if use:
            lead, path, gap, section = use.groups()
            library = path.strip("'\"")
            is_mos = "mos" in Path(library).name.lower()
            if section.lower().endswith("_mismatch"):
                raise MeasureError(f"header already selects {section}: no nominal case")
            wanted = section + "_mismatch"
            if wanted.lower() in sections(library):
                line = f"{lead}{path}{gap}{wanted}"
                mos_lines += is_mos
            elif is_mos:
                raise MeasureError(f"{library} has no section {wanted}")
        elif OPTION.match(line) and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not mos_lines:
        raise MeasureError("header has no MOS library line")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def header_conditions(text):
    temp = re.search(r"^\s*\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    vdd = re.search(r"^\s*\.param\b.*?\bvdd\s*=\s*([^\s{}]+)", text, re.IGNORECASE | re.MULTILINE)
    if not temp or not vdd:
        raise MeasureError("header sets no .temp or no vdd parameter")
    return parse_value(vdd.group(1), "header vdd"), parse_value(temp.group(1), "header .temp")


# ----------------------------------------------------------------------------
# Ladder capacitors
# ----------------------------------------------------------------------------

def capacitor_names():
    return ["CA_" + node for node in ladder_ratios.NODES] + \
           [name for name, *_ in ladder_ratios.branches()]


def mean_of_halves(halves):
    return {name: sum(halves[(name, half)] for half in array_ratios.HALVES)
            / len(array_ratios.HALVES) for name in capacitor_names()}


def characterise_capacitors(header, netlist, folder):
    text = array_ratios.run_deck(header, netlist, folder)
    return mean_of_halves(array_ratios.branch_capacitances(array_ratios.read_capacitances(text)))


# ----------------------------------------------------------------------------
# OTA at each ladder position
# ----------------------------------------------------------------------------
# The deck prints out = v(ap) - v(an) and in = v(inp) - v(inn) of every
# position: with the differential drive at 1 Hz (dc_) and at the ripple
# frequency (drive_), then with 1 V on vdd (supply_). Before them it prints
# the output common mode at rest less vcmo (cm_error_), in volts, and it
# writes its operating point to a file of its own.

RUNS = ("dc", "drive", "supply")
OP_NODES = ("ap", "an", "inp", "inn")


def ota_names():
    return [f"{run}_{side}_{position.lower()}"
            for position in POSITIONS for run in RUNS for side in ("out", "in")] + \
           [f"cm_error_{position.lower()}" for position in POSITIONS]


def operating_point_names():
    return [f"xs{position.lower()}.{node}" for position in POSITIONS for node in OP_NODES]


def input_offset(printed, operating_point, position):
    """Input offset in out = gain*(in + offset). The stage's fixtures close
    the OTA in unity feedback at DC, so the operating point holds the offset
    across its input; the gain is the 1 Hz gain with its sign."""
    key = position.lower()
    gain = (complex(printed[f"dc_out_{key}"]) / complex(printed[f"dc_in_{key}"])).real
    if gain == 0:
        raise MeasureError(f"{position}: no gain at 1 Hz")
    node = {name: real_value(operating_point, f"xs{key}.{name}") for name in OP_NODES}
    return (node["ap"] - node["an"]) / gain - (node["inp"] - node["inn"])


def coupling(drive_out, drive_in, supply_out, supply_in):
    """c in out = gain*(in + c*vdd), from the drive run and the 1 V supply run."""
    if drive_in == 0:
        raise MeasureError("no differential input in the drive run")
    gain = drive_out / drive_in
    if gain == 0:
        raise MeasureError("no differential output in the drive run")
    return supply_out / gain - supply_in


def ota_figures(printed, operating_point):
    found = {}
    for position in POSITIONS:
        value = {f"{run}_{side}": complex(printed[f"{run}_{side}_{position.lower()}"])
                 for run in RUNS for side in ("out", "in")}
        if value["dc_in"] == 0:
            raise MeasureError(f"{position}: no differential input at 1 Hz")
        gain = abs(value["dc_out"] / value["dc_in"])
        if not gain > 0:
            raise MeasureError(f"{position}: no differential gain")
        c = coupling(value["drive_out"], value["drive_in"],
                     value["supply_out"], value["supply_in"])
        cm_error = real_value(printed, f"cm_error_{position.lower()}")
        found[position] = {"gain": gain, "coupling_re": c.real, "coupling_im": c.imag,
                           "cm_error": cm_error,
                           "offset": input_offset(printed, operating_point, position)}
    return found


def nodeset_text(operating_point):
    """.nodeset lines for every plain node voltage of an op printout."""
    lines = []
    for number, line in enumerate(operating_point.splitlines(), 1):
        match = PRINTED.match(line)
        if not match or not re.fullmatch(r"[\w.]+", match.group(1)):
            continue
        value = parse_value(match.group(2), f"operating point:{number}")
        lines.append(f".nodeset v({match.group(1)})={value!r}")
    if not lines:
        raise MeasureError("operating point printout holds no node voltage")
    return "\n".join(lines) + "\n"


def run_ota(folder, name, header, netlist, template, nodeset=None):
    body = template.replace(OPERATING_POINT, f"{name}.op")
    includes = [header, netlist, STAGE] + ([nodeset] if nodeset else [])
    deck = write_deck(folder, name, "ota positions", body, includes)

    # an operating point left by an earlier run must not pass for this one's
    operating_point = Path(folder) / f"{name}.op"
    operating_point.unlink(missing_ok=True)
    printed = read_printout(ngspice.run(deck), ota_names(), deck.with_suffix(".log").name)
    node_voltages = read_printout(read_text(operating_point, "operating point"),
                                  operating_point_names(), operating_point.name)
    return ota_figures(printed, node_voltages)


def spread_check(seeded):
    for position in POSITIONS:
        couplings = {(run[position]["coupling_re"], run[position]["coupling_im"])
                     for run in seeded}
        if len(couplings) < 2:
            raise MeasureError(f"{position}: every seed gives the same coupling, "
                               "so mismatch did not act")


def operating_point_deck(template, name):
    """The template's circuit with its operating point alone, printed to name.op."""
    circuit, found, _ = template.partition("\n.control\n")
    if not found:
        raise MeasureError("deck template has no .control block")
    return circuit + f"\n.control\nop\nprint all > {name}.op\n.endc\n\n.end\n"


def characterise_ota(header, netlist, folder, seeds):
    template = read_text(DECKS / "ota_positions.sp", "deck template")
    header_text = read_text(header, "header")

    # Every run starts Newton from the nominal operating point, found once,
    # and may take 500 iterations to leave it. From zero, or within the
    # default 100, each of a deck's four analyses fell back to gmin or
    # source stepping, and a mismatched run took up to fifteen times as long,
    # with the same figures.
    start = Path(folder) / "ota_start.op"
    start.unlink(missing_ok=True)
    ngspice.run(write_deck(folder, "ota_start", "ota positions, operating point",
                           operating_point_deck(template, "ota_start"), [header, netlist, STAGE]))
    nodeset = Path(folder) / "ota_nodeset.inc"
    nodeset.write_text(".option itl1=500\n" +
                       nodeset_text(read_text(start, "operating point")))

    nominal = run_ota(folder, "ota_nominal", header, netlist, template, nodeset)

    seeded = []
    for seed in seeds:
        seed_header = Path(folder) / f"header_seed_{seed:02d}.spice"
        seed_header.write_text(mismatch_header(header_text, seed))
        seeded.append(run_ota(folder, f"ota_seed_{seed:02d}", seed_header, netlist,
                              template, nodeset))
    spread_check(seeded)

    table = {position: {key: [run[position][key] for run in seeded]
                        for key in ("gain", "coupling_re", "coupling_im", "cm_error", "offset")}
             for position in POSITIONS}
    return table, nominal


def worst_gain(table):
    return min(bench.worst_gain(entry, position) for position, entry in table.items())


def worst_coupling(table):
    return max(bench.worst_coupling(entry, position) for position, entry in table.items())


def spread(values):
    """Mean and sample sigma."""
    if len(values) < 2:
        raise MeasureError("a spread needs at least two values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def offset_spread(table, gains):
    """Sigma of the OTAs' input offsets over every seed and position, and
    the comparator-referred offset of each seed."""
    offsets = [value for position in POSITIONS for value in bench.seed_offsets(table, position)]
    return spread(offsets)[1], bench.comparator_offsets(table, gains)


def cm_error_spread(table):
    """Mean, sample sigma and the largest in magnitude, with its sign, of the
    output common-mode errors of every seed and position."""
    errors = []
    for position in POSITIONS:
        values = table.get(position, {}).get("cm_error")
        if not values:
            raise MeasureError(f"ota {position}: no output common-mode errors")
        errors += [bench._number(value, f"ota {position} cm_error") for value in values]
    mean, sigma = spread(errors)
    return mean, sigma, max(errors, key=abs)


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def comparator_deck(text, header, netlist, folder):
    lines = text.splitlines()
    if not lines:
        raise MeasureError("comparator deck is empty")
    for line in lines[1:]:
        if re.match(r"^\s*\.(lib|include|subckt)\b", line, re.IGNORECASE):
            raise MeasureError(f"comparator deck carries its own models or cells: {line.strip()}")
    return write_deck(folder, "comparator", lines[0], "\n".join(lines[1:]) + "\n",
                      [header, netlist])


def comparator_figures(printed):
    value = {name: real_value(printed, name) for name in COMPARATOR_NAMES}
    found = {"rise_v": value["vth_rise_mv"] * 1e-3, "fall_v": value["vth_fall_mv"] * 1e-3,
             "delay_rise_s": value["delay_rise_us"] * 1e-6,
             "delay_fall_s": value["delay_fall_us"] * 1e-6}
    if not found["rise_v"] > found["fall_v"]:
        raise MeasureError(f"rising threshold {value['vth_rise_mv']:.4g} mV is not above "
                           f"the falling one {value['vth_fall_mv']:.4g} mV")
    if not (found["delay_rise_s"] > 0 and found["delay_fall_s"] > 0):
        raise MeasureError("comparator delay that is not positive")
    return found


def characterise_comparator(header, netlist, folder):
    deck = comparator_deck(read_text(COMPARATOR_DECK, "comparator deck"), header, netlist, folder)
    printed = read_printout(ngspice.run(deck), COMPARATOR_NAMES, deck.with_suffix(".log").name)
    return comparator_figures(printed)


# ----------------------------------------------------------------------------
# Anti-alias and smoothing filters
# ----------------------------------------------------------------------------
# R comes from a DC run with the outputs held: the differential current and
# the differential voltage across each resistor. C comes from AC runs near
# the poles, the node's differential current over its voltage, by Kirchhoff's
# law at the node: with the outputs held and the inputs driven for the middle
# node, then with the inputs held and the outputs driven for the output node,
# less the middle node's own current. ngspice gives i(v) as the current into
# the source's positive pin, which leaves the cell.

def half(printed, positive, negative):
    return (printed[positive] - printed[negative]) / 2


def cell_current(printed, positive, negative):
    return -half(printed, positive, negative)


def capacitance(admittance, frequency):
    return admittance.imag / (2 * math.pi * frequency)


def aa_filter_values(printed):
    frequency = real_value(printed, "extract_hz")
    v_in = half(printed, "v(aa_dc_inp)", "v(aa_dc_inn)")
    v_mid = half(printed, "v(xaadc.midp)", "v(xaadc.midn)")
    v_out = half(printed, "v(aa_dc_outp)", "v(aa_dc_outn)")
    r1 = (v_in - v_mid) / cell_current(printed, "i(vaadcip)", "i(vaadcin)")
    r2 = (v_mid - v_out) / half(printed, "i(vaadcop)", "i(vaadcon)")

    # middle node, outputs held
    v_mid = half(printed, "v(xaaa.midp)", "v(xaaa.midn)")
    into = cell_current(printed, "i(vaaaip)", "i(vaaain)")
    out = half(printed, "i(vaaaop)", "i(vaaaon)")
    middle = (into - out) / v_mid

    # output node, inputs held
    v_out = half(printed, "v(aa_b_outp)", "v(aa_b_outn)")
    v_mid = half(printed, "v(xaab.midp)", "v(xaab.midn)")
    into = cell_current(printed, "i(vaabop)", "i(vaabon)")
    back = half(printed, "i(vaabip)", "i(vaabin)")
    output = (into - back - middle * v_mid) / v_out

    values = {"r1_ohm": r1, "c1_f": capacitance(middle, frequency),
              "r2_ohm": r2, "c2_f": capacitance(output, frequency)}
    return positive_values(values, "aa_filter")


def smooth_values(printed):
    frequency = real_value(printed, "extract_hz")
    v_in = half(printed, "v(sm_dc_inp)", "v(sm_dc_inn)")
    v_out = half(printed, "v(sm_dc_outp)", "v(sm_dc_outn)")
    r = (v_in - v_out) / cell_current(printed, "i(vsmdcip)", "i(vsmdcin)")

    v_out = half(printed, "v(sm_b_outp)", "v(sm_b_outn)")
    into = cell_current(printed, "i(vsmbop)", "i(vsmbon)")
    back = half(printed, "i(vsmbip)", "i(vsmbin)")
    values = {"r_ohm": r, "c_f": capacitance((into - back) / v_out, frequency)}
    return positive_values(values, "smooth")


def positive_values(values, cell):
    for name, value in values.items():
        if isinstance(value, complex):
            raise MeasureError(f"{cell} {name}: complex DC value {value}")
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{cell} {name}: {value:.4g} is not a positive value")
    return values


def aa_response(values, frequency):
    s = 2j * math.pi * frequency
    r1, c1, r2, c2 = (values[key] for key in ("r1_ohm", "c1_f", "r2_ohm", "c2_f"))
    return 1 / ((1 + s * r1 * c1) * (1 + s * r2 * c2) + s * r1 * c2)


def smooth_response(values, frequency):
    return 1 / (1 + 2j * math.pi * frequency * values["r_ohm"] * values["c_f"])


def aa_poles_hz(values):
    r1, c1, r2, c2 = (values[key] for key in ("r1_ohm", "c1_f", "r2_ohm", "c2_f"))
    product = r1 * c1 * r2 * c2
    total = r1 * c1 + r2 * c2 + r1 * c2
    root = math.sqrt(total * total - 4 * product)
    return sorted(((total - sign * root) / (2 * product)) / (2 * math.pi) for sign in (1, -1))


def response_error(predicted, simulated, label):
    if simulated == 0:
        raise MeasureError(f"{label}: no simulated response")
    error = abs(predicted) / abs(simulated) - 1
    if abs(error) > CHECK_TOLERANCE:
        raise MeasureError(f"{label}: the half circuit predicts {abs(predicted):.5g}, "
                           f"the cell gives {abs(simulated):.5g} ({error * 100:+.2f} %)")
    return error


def passive_names():
    names = []
    for prefix in ("aa", "sm"):
        names += [f"v({prefix}_dc_{net}{side})" for net in ("in", "out") for side in "pn"]
        names += [f"i(v{prefix}dc{port}{side})" for port in ("i", "o") for side in "pn"]
    names += ["v(xaadc.midp)", "v(xaadc.midn)", "v(xaaa.midp)", "v(xaaa.midn)",
              "v(xaab.midp)", "v(xaab.midn)", "v(aa_b_outp)", "v(aa_b_outn)",
              "v(sm_b_outp)", "v(sm_b_outn)"]
    names += [f"i(v{prefix}{port}{side})" for prefix in ("aaa", "aab", "smb")
              for port in ("i", "o") for side in "pn"]
    names += ["extract_hz"] + [f"aa_open_{frequency:.0f}" for frequency in AA_CHECK_HZ]
    names += [f"smooth_open_{SMOOTH_CHECK_HZ:.0f}"]
    return names


def characterise_passives(header, netlist, folder):
    body = read_text(DECKS / "passives.sp", "deck template")
    deck = write_deck(folder, "passives", "passives", body, [header, netlist])
    printed = read_printout(ngspice.run(deck), passive_names(), deck.with_suffix(".log").name)

    aa = aa_filter_values(printed)
    smooth = smooth_values(printed)
    errors = [response_error(aa_response(aa, frequency), printed[f"aa_open_{frequency:.0f}"],
                             f"aa_filter at {frequency:g} Hz") for frequency in AA_CHECK_HZ]
    smooth_error = response_error(smooth_response(smooth, SMOOTH_CHECK_HZ),
                                  printed[f"smooth_open_{SMOOTH_CHECK_HZ:.0f}"],
                                  f"smooth at {SMOOTH_CHECK_HZ:g} Hz")
    return aa, smooth, max(abs(error) for error in errors), abs(smooth_error)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def decibels(value):
    return 20 * math.log10(value)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.characterise",
        description="Block parameters of the channel model at one corner, as JSON.",
    )
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--json", required=True)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args(argv)

    for option in ("header", "netlist"):
        path = getattr(args, option)
        if not path or not Path(path).is_file():
            raise MeasureError(f"no {option} file ({path!r})")
    if not args.dir:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    if args.seeds < 2:
        raise MeasureError("at least two seeds are needed to see the mismatch act")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")

    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = header_conditions(read_text(header, "header"))
    seeds = list(range(1, args.seeds + 1))

    capacitors = characterise_capacitors(header, netlist, folder)
    aa, smooth, aa_error, smooth_error = characterise_passives(header, netlist, folder)
    comparator = characterise_comparator(header, netlist, folder)
    table, nominal = characterise_ota(header, netlist, folder, seeds)

    gains = bench.offset_gains(capacitors)
    ota_sigma, at_comparator = offset_spread(table, gains)

    parameters = {"corner": corner, "vdd": vdd, "temp": temp,
                  "capacitors_f": capacitors, "ota": table, "ota_nominal": nominal,
                  "offset_gains": gains, "comparator_offset_v": at_comparator,
                  "comparator": comparator, "aa_filter": aa, "smooth": smooth,
                  "seeds": seeds}
    output = Path(args.json)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(parameters, indent=2) + "\n")

    cm_mean, cm_sigma, cm_worst = cm_error_spread(table)
    cm_nominal = max((entry["cm_error"] for entry in nominal.values()), key=abs)
    figures = {
        "a0_worst_db":                decibels(worst_gain(table)),
        "a0_nominal_db":              decibels(min(entry["gain"] for entry in nominal.values())),
        "coupling_worst_db":          decibels(worst_coupling(table)),
        "ota_cm_error_nominal_mv":    cm_nominal * 1e3,
        "ota_cm_error_mean_mv":       cm_mean * 1e3,
        "ota_cm_error_sigma_mv":      cm_sigma * 1e3,
        "ota_cm_error_worst_mv":      cm_worst * 1e3,
        "ota_offset_sigma_mv":        ota_sigma * 1e3,
        "comparator_offset_sigma_mv": spread(at_comparator)[1] * 1e3,
        "vth_rise_mv":                comparator["rise_v"] * 1e3,
        "vth_fall_mv":                comparator["fall_v"] * 1e3,
        "delay_us":                   max(comparator["delay_rise_s"], comparator["delay_fall_s"]) * 1e6,
        "aa_pole1_hz":                aa_poles_hz(aa)[0],
        "aa_pole2_hz":                aa_poles_hz(aa)[1],
        "aa_check_error_pct":         aa_error * 100,
        "smooth_pole_hz":             1 / (2 * math.pi * smooth["r_ohm"] * smooth["c_f"]),
        "smooth_check_error_pct":     smooth_error * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run_command(main))
