# ============================================================================
# bench.py  --  channel model runs and their figures
# ============================================================================

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import edges as edge_measure
from measure import ripple as ripple_measure
from measure.waveform import MeasureError, read, run_command
from scripts import ladder_ratios

ROOT      = Path(__file__).resolve().parent.parent
MODEL     = ROOT / "model" / "squelch_model.sv"
CHANNEL   = ROOT / "model" / "channel_tb.sv"
DECODER   = ROOT / "rtl" / "ctcss_decoder.sv"
TONES     = ROOT / "model" / "decoder_tb.sv"
POSITIONS = ("V1", "I2", "V3", "I4", "V5")

# ----------------------------------------------------------------------------
# Stimuli, as the transistor benches apply them
# ----------------------------------------------------------------------------

CLOCK_HZ        = 8064.0
RELEASE_S       = 500e-6
SOURCE_OHM      = 10e3
TONE_HZ         = 203.5
TONE_VRMS       = 0.1
INTERFERER_HZ   = 1000.0
INTERFERER_VRMS = 0.2
RIPPLE_HZ       = 201.6
RIPPLE_VPP      = 0.05
RIPPLE_RUN_S    = 15e-3
EDGE_WINDOW_S   = (60e-3, 200e-3)

# response: settle for 13 time constants of the slowest mode, then fit
BAND_HZ         = (67.0, 254.1)
BAND_POINTS     = 76
SETTLE_S        = 0.15
FIT_S           = 0.1
LEVEL_VRMS      = 0.1

# least tone level: a lost edge doubles an interval and an extra one leaves
# one of half a period or less, so every interval within half a period of
# the tone's means that every edge is kept
EDGES_KEPT_PCT  = 50.0
LEVEL_STEP_VRMS = 0.1e-3


# ----------------------------------------------------------------------------
# Parameters of the model from the characterisation
# ----------------------------------------------------------------------------

def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what}: {number} is not finite")
    return number


def worst_gain(entry, position):
    """Lowest OTA gain over the mismatch seeds."""
    gains = [_number(g, f"ota {position} gain") for g in entry.get("gain", [])]
    if not gains:
        raise MeasureError(f"ota {position}: no gains")
    if min(gains) <= 1.0:
        raise MeasureError(f"ota {position}: gain {min(gains):.4g} is not an amplifier's")
    return min(gains)


def worst_coupling(entry, position):
    """Largest supply coupling magnitude over the mismatch seeds."""
    real = entry.get("coupling_re", [])
    imaginary = entry.get("coupling_im", [])
    if not real or len(real) != len(imaginary):
        raise MeasureError(f"ota {position}: coupling lists missing or of unequal length")
    return max(abs(complex(_number(re_, f"ota {position} coupling"),
                           _number(im_, f"ota {position} coupling")))
               for re_, im_ in zip(real, imaginary))


def model_parameters(found):
    """Module parameters of squelch_model, couplings as magnitudes."""
    try:
        caps = found["capacitors_f"]
        ota = found["ota"]
        aa = found["aa_filter"]
        smooth = found["smooth"]
        comparator = found["comparator"]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"parameters: no {error}") from None

    names = ["CA_" + node for node in ladder_ratios.NODES]
    names += [name for name, *_ in ladder_ratios.branches()]
    values = {}
    for name in names:
        if name not in caps:
            raise MeasureError(f"parameters: no capacitor {name}")
        values[name] = _number(caps[name], name)
        if values[name] <= 0.0:
            raise MeasureError(f"parameters: capacitor {name} is not positive")

    for position in POSITIONS:
        if position not in ota:
            raise MeasureError(f"parameters: no OTA at {position}")
        values[f"GAIN_{position}"] = worst_gain(ota[position], position)
        values[f"COUPLING_{position}"] = worst_coupling(ota[position], position)
        values[f"OFFSET_{position}"] = 0.0

    values["R_SOURCE"] = SOURCE_OHM
    for key, name in (("r1_ohm", "AA_R1"), ("c1_f", "AA_C1"), ("r2_ohm", "AA_R2"), ("c2_f", "AA_C2")):
        values[name] = _number(aa.get(key), f"aa_filter {key}")
    values["SMOOTH_R"] = _number(smooth.get("r_ohm"), "smooth r_ohm")
    values["SMOOTH_C"] = _number(smooth.get("c_f"), "smooth c_f")
    for key, name in (("rise_v", "VTH_RISE"), ("fall_v", "VTH_FALL"),
                      ("delay_rise_s", "DELAY_RISE"), ("delay_fall_s", "DELAY_FALL")):
        values[name] = _number(comparator.get(key), f"comparator {key}")
    if not values["VTH_RISE"] > values["VTH_FALL"]:
        raise MeasureError("comparator: rising threshold is not above the falling one")
    for name in ("AA_R1", "AA_C1", "AA_R2", "AA_C2", "SMOOTH_R", "SMOOTH_C", "DELAY_RISE", "DELAY_FALL"):
        if values[name] <= 0.0:
            raise MeasureError(f"parameters: {name} is not positive")
    return values


def with_couplings(values, signs):
    """The same parameters with each coupling given its sign (+1, -1 or 0)."""
    chosen = dict(values)
    for position, sign in zip(POSITIONS, signs):
        chosen[f"COUPLING_{position}"] = sign * values[f"COUPLING_{position}"]
    return chosen


# ----------------------------------------------------------------------------
# OTA offsets referred to the comparator
# ----------------------------------------------------------------------------
# At DC the summing nodes rest at the OTAs' offsets e, and in every period
# each switched capacitor's top plate moves by e. The charge balance of a
# node in steady state is therefore
#     sum of sign * C * source = -(sum of C) * e
# over its switched capacitors, CIN's source being the input (zero here).
# The coupling capacitors carry no charge at DC. The five rows solved for V5
# give each offset's gain to the comparator.

def offset_gains(capacitors):
    """DC gain from each OTA's input offset to the ladder output V5."""
    index = {node: number for number, node in enumerate(ladder_ratios.NODES)}
    rows = np.zeros((len(index), len(index)))
    switched = np.zeros(len(index))
    for name, into, source, kind, sign, _ in ladder_ratios.branches():
        if kind == "coupling":
            continue
        if name not in capacitors:
            raise MeasureError(f"offset gains: no capacitor {name}")
        value = _number(capacitors[name], name)
        switched[index[into]] += value
        if source != "IN":
            rows[index[into], index[source]] += sign * value
    try:
        transfer = -np.linalg.solve(rows, np.diag(switched))
    except np.linalg.LinAlgError:
        raise MeasureError("offset gains: the ladder's DC equations are singular") from None
    return {node: float(transfer[index["V5"], index[node]]) for node in POSITIONS}


def seed_offsets(table, position):
    values = table.get(position, {}).get("offset")
    if not values:
        raise MeasureError(f"ota {position}: no input offsets")
    return [_number(value, f"ota {position} offset") for value in values]


def comparator_offsets(table, gains):
    """Each seed's offset at the comparator, the sum over positions of the
    OTA's input offset times its gain to V5."""
    offsets = {position: seed_offsets(table, position) for position in POSITIONS}
    counts = {len(values) for values in offsets.values()}
    if len(counts) != 1:
        raise MeasureError("ota offsets: unequal numbers of seeds at the positions")
    for position in POSITIONS:
        if position not in gains:
            raise MeasureError(f"offset gains: none at {position}")
    return [sum(_number(gains[position], f"offset gain {position}") * offsets[position][seed]
                for position in POSITIONS)
            for seed in range(counts.pop())]


def worst_offset(found):
    """The seed whose comparator-referred offset is largest in magnitude:
    that offset and the OTA offsets that give it."""
    try:
        table = found["ota"]
        capacitors = found["capacitors_f"]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"parameters: no {error}") from None
    offsets = comparator_offsets(table, offset_gains(capacitors))
    seed = max(range(len(offsets)), key=lambda number: abs(offsets[number]))
    return offsets[seed], {position: seed_offsets(table, position)[seed] for position in POSITIONS}


def with_offsets(values, offsets, sign):
    """The same parameters with each OTA's offset, times sign (+1 or -1)."""
    chosen = dict(values)
    for position in POSITIONS:
        chosen[f"OFFSET_{position}"] = sign * offsets[position]
    return chosen


def adding_signs(phasors):
    """Signs for which the outputs' phasors add to the largest magnitude."""
    best, chosen = -1.0, None
    for signs in itertools.product((1, -1), repeat=len(phasors)):
        if signs[0] < 0:
            continue
        size = abs(sum(s * p for s, p in zip(signs, phasors)))
        if size > best:
            best, chosen = size, signs
    return chosen


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def write_parameters(values, path):
    items = ", ".join(f".{name}({value:.9e})" for name, value in sorted(values.items()))
    Path(path).write_text("// Written by model/bench.py from the characterisation of this run.\n"
                          f"`define MODEL_PARAMETERS {items}\n")


def compile_bench(values, folder, name, sources):
    folder = Path(folder).resolve()
    header = folder / f"{name}.svh"
    write_parameters(values, header)
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), str(header)] + [str(s) for s in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return binary


def run_vvp(binary, folder, arguments=()):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"\b(error|fatal)\b", text, re.IGNORECASE):
        raise MeasureError(f"vvp {binary.name}: {text.strip()[-400:]}")
    return text


def simulate(binary, folder, record, **settings):
    settings.setdefault("vdd", float(os.environ.get("SIGNOFF_VDD", 1.2)))
    run_vvp(binary, folder, [f"+record={record}"] + [f"+{key}={value:.12g}"
                                                     for key, value in settings.items()])
    return read(Path(folder) / record)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def held(record, column, since, clock_hz=CLOCK_HZ):
    """The held output in the middle of every clock phase from since on. Rows
    written at tone edges fall between phases, so they are never picked."""
    half = 0.5 / clock_hz
    first = math.ceil(since / half)
    instants = (np.arange(first, math.floor(record.time[-1] / half)) + 0.5) * half
    rows = np.searchsorted(record.time, instants, side="right") - 1
    if len(instants) < 8 or rows[0] < 0:
        raise MeasureError(f"{record.path}: too few clock phases after {since} s")
    return instants, record[column][rows]


def gain_db(record, freq, level_vrms, since):
    instants, values = held(record, "ladder", since)
    phasor = ripple_measure.fit_phasor(instants, values, freq)
    return 20.0 * math.log10(abs(phasor) / (math.sqrt(2.0) * level_vrms))


def flatness_and_attenuation(gains):
    """gains: {freq_hz: dB}. Flatness over the band, 150 Hz less 300 Hz."""
    band = [g for f, g in gains.items() if BAND_HZ[0] - 1e-9 <= f <= BAND_HZ[1] + 1e-9]
    if len(band) < 3 or 150.0 not in gains or 300.0 not in gains:
        raise MeasureError("response lacks band points, 150 Hz or 300 Hz")
    return max(band) - min(band), gains[150.0] - gains[300.0]


def response_points():
    band = np.linspace(BAND_HZ[0], BAND_HZ[1], BAND_POINTS)
    return sorted(set(float(f) for f in band) | {150.0, 300.0})


def response(binary, folder, points):
    gains = {}
    for freq in points:
        record = simulate(binary, folder, "response.dat", tone_hz=freq, tone_vrms=LEVEL_VRMS,
                          stop_s=RELEASE_S + SETTLE_S + FIT_S, release_s=RELEASE_S,
                          record_from_s=RELEASE_S + SETTLE_S)
        gains[freq] = gain_db(record, freq, LEVEL_VRMS, RELEASE_S + SETTLE_S)
    return gains


def tone_error(binary, folder, tone_hz=TONE_HZ, tone_vrms=TONE_VRMS, name="tone.dat"):
    start, stop = (RELEASE_S + t for t in EDGE_WINDOW_S)
    record = simulate(binary, folder, name, tone_hz=tone_hz, tone_vrms=tone_vrms,
                      interferer_hz=INTERFERER_HZ, interferer_vrms=INTERFERER_VRMS,
                      release_s=RELEASE_S, stop_s=stop + 1e-3)
    found = edge_measure.edges_in_record(record, "tone", "vdd", start, stop)
    return edge_measure.period_error_pct(found, tone_hz, start, stop), len(found)


def least_level(keeps, high, step=LEVEL_STEP_VRMS):
    """Least level, within step, at which keeps(level) holds, by bisection
    below high, which must hold."""
    if not keeps(high):
        raise MeasureError(f"edges are lost already at {high * 1e3:.4g} mVrms")
    low = 0.0
    while high - low > step:
        middle = (low + high) / 2
        if keeps(middle):
            high = middle
        else:
            low = middle
    return high


def least_tone(binary, folder, tone_hz):
    """Least tone level, with the interferer, that keeps every comparator edge."""
    return least_level(lambda level: tone_error(binary, folder, tone_hz, level,
                                                "least_tone.dat")[0] < EDGES_KEPT_PCT,
                       TONE_VRMS)


def weakest_band_tone(gains):
    """The band frequency that reaches the ladder output weakest, and so
    needs the most level to keep its edges."""
    band = {f: g for f, g in gains.items() if BAND_HZ[0] - 1e-9 <= f <= BAND_HZ[1] + 1e-9}
    if not band:
        raise MeasureError("response has no band points")
    return min(band, key=band.get)


def ladder_modes(values):
    integ = {node: values["CA_" + node] for node in ladder_ratios.NODES}
    caps = [{"name": name, "into": into, "source": source, "kind": kind, "sign": sign,
             "value": values[name]} for name, into, source, kind, sign, _ in ladder_ratios.branches()]
    return [(m["freq_hz"], m["tau_s"]) for m in ladder_ratios.modes(integ, caps)]


def ripple_phasor(binary, folder, values):
    record = simulate(binary, folder, "ripple.dat", ripple_hz=RIPPLE_HZ, ripple_vpp=RIPPLE_VPP,
                      release_s=RELEASE_S, stop_s=RELEASE_S + RIPPLE_RUN_S, record_from_s=RELEASE_S)
    return ripple_measure.supply_rejection(record, ["ladder"], "vdd", RIPPLE_HZ, ladder_modes(values))


def supply_rejection(values, folder):
    """Each OTA's coupling alone, then all five with the signs that add."""
    phasors = []
    for position in POSITIONS:
        alone = [1 if p == position else 0 for p in POSITIONS]
        binary = compile_bench(with_couplings(values, alone), folder, f"ripple_{position}",
                               [MODEL, CHANNEL])
        figures = ripple_phasor(binary, folder, values)
        phasors.append(10 ** (figures["coupling_db"] / 20) * np.exp(1j * np.radians(figures["coupling_deg"])))
    signs = adding_signs(phasors)
    binary = compile_bench(with_couplings(values, signs), folder, "ripple_all", [MODEL, CHANNEL])
    figures = ripple_phasor(binary, folder, values)
    return figures["psrr_db"], signs


def tone_decoding(values, folder, name="decoder"):
    """The decoder's printout for every standard tone and the interferer alone."""
    binary = compile_bench(values, folder, name, [MODEL, DECODER, TONES])
    text = run_vvp(binary, folder)
    (Path(folder) / f"{name}.log").write_text(text)
    return text


def decoder_counts(text):
    """tones_named, false_opens, failures and the listed misses of a printout."""
    counts = {}
    for name in ("tones_named", "false_opens", "failures"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"decoder printout: {len(found)} lines of {name}")
        counts[name] = int(found[0])
    misses = re.findall(r"^miss: .*$", text, re.MULTILINE)
    if len(misses) != counts["failures"]:
        raise MeasureError(f"decoder printout: {len(misses)} misses listed, failures = {counts['failures']}")
    if counts["tones_named"] + counts["failures"] - counts["false_opens"] != 50:
        raise MeasureError("decoder printout: named tones and misses do not add to 50")
    return counts, misses


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def characterise(folder, seeds=None):
    path = Path(folder) / "parameters.json"
    command = [sys.executable, "-m", "model.characterise", "--json", str(path),
               "--dir", str(Path(folder) / "characterise")]
    if seeds is not None:
        command += ["--seeds", str(seeds)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise MeasureError(f"characterisation failed: {done.stderr.strip()[-600:]}")
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Channel model figures at the corner.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--parameters", help="a characterisation's JSON, for work on the model only")
    parser.add_argument("--decoder", action="store_true",
                        help="only the decoder's self-checking run, printing failures")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if args.parameters:
        found = json.loads(Path(args.parameters).read_text())
    else:
        found = characterise(folder)
    values = model_parameters(found)

    # The worst seed's offsets and their mirror image, a die as likely
    offset, offsets = worst_offset(found)
    cases = [(sign * offset, name, with_offsets(values, offsets, sign))
             for sign, name in ((1, "worst"), (-1, "mirror"))]
    print(f"offset_mv = {offset * 1e3:.6g}")

    if args.decoder:
        failures = 0
        for applied, name, chosen in cases:
            counts, misses = decoder_counts(tone_decoding(chosen, folder, f"decoder_{name}"))
            for line in misses:
                print(f"{line} (offset {applied * 1e3:+.2f} mV)")
            failures += counts["failures"]
        print(f"failures = {failures}")
        return 0

    binaries = {name: compile_bench(chosen, folder, f"channel_{name}", [MODEL, CHANNEL])
                for _, name, chosen in cases}

    # The response is fitted with a DC term, so it is the same for either
    # sign of the offset and runs once, with the seed's own.
    gains = response(binaries["worst"], folder, response_points())
    flatness, attenuation = flatness_and_attenuation(gains)
    with open(folder / "response.txt", "w") as handle:
        for freq, gain in sorted(gains.items()):
            handle.write(f"{freq:.4f} {gain:.6f}\n")
    weakest = weakest_band_tone(gains)

    # Edges, least tone level and decoding with each sign
    runs = []
    for applied, name, chosen in cases:
        binary = binaries[name]
        error, count = tone_error(binary, folder, name=f"tone_{name}.dat")
        level = least_tone(binary, folder, weakest)
        counts, misses = decoder_counts(tone_decoding(chosen, folder, f"decoder_{name}"))
        runs.append({"offset": applied, "error": error, "edges": count, "level": level,
                     "counts": counts, "misses": misses})
        print(f"offset {applied * 1e3:+.3f} mV: period error {error:.4g} %, {count} edges, "
              f"least tone {level * 1e3:.4g} mVrms at {weakest:.1f} Hz, "
              f"{counts['tones_named']} tones named, {counts['false_opens']} false opens")

    # The supply rejection runs keep no offset. Its step at release left
    # 0.13 to 0.17 dB of residue in the ripple fit at tt, which belongs to
    # the fit and not to the supply path.
    psrr, signs = supply_rejection(values, folder)

    edges = max(runs, key=lambda run: run["error"])
    print(f"flatness_db = {flatness:.6g}")
    print(f"attenuation_300_db = {attenuation:.6g}")
    print(f"tone_period_error_pct = {edges['error']:.6g}")
    print(f"tone_edges = {edges['edges']}")
    print(f"least_tone_mvrms = {max(run['level'] for run in runs) * 1e3:.6g}")
    print(f"least_tone_hz = {weakest:.6g}")
    print(f"psrr_db = {psrr:.6g}")
    print("coupling signs, V1 to V5: " + " ".join(f"{s:+d}" for s in signs))
    for run in runs:
        for line in run["misses"]:
            print(f"{line} (offset {run['offset'] * 1e3:+.2f} mV)")
    print(f"tones_named = {min(run['counts']['tones_named'] for run in runs)}")
    print(f"false_opens = {max(run['counts']['false_opens'] for run in runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
