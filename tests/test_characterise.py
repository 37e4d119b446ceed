# ============================================================================
# test_characterise.py  --  block parameters of the channel model
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError
from measure import ngspice
from model import bench, characterise
from scripts import ladder_ratios

ROOT = Path(__file__).resolve().parents[1]

EXTRACT_HZ = 2000.0
AA = {"r1_ohm": 1.07e6, "c1_f": 67.8e-12, "r2_ohm": 16.0e6, "c2_f": 4.16e-12}
SMOOTH = {"r_ohm": 3.48e6, "c_f": 28.1e-12}


# ----------------------------------------------------------------------------
# Differential RC circuits solved node by node
# ----------------------------------------------------------------------------
# Each capacitance of the half circuit is split into a part between the two
# lines (counted twice in differential mode) and a part to ground. Source
# currents follow ngspice: i(v) flows from the circuit into the source's
# positive pin.

def solve(elements, held, frequency):
    """Node voltages and the current into each holding source."""
    s = 2j * math.pi * frequency
    nodes = sorted({node for a, b, _, _ in elements for node in (a, b) if node != "0"})
    free = [node for node in nodes if node not in held]
    index = {node: i for i, node in enumerate(free)}

    def admittance(kind, value):
        return 1 / value if kind == "r" else s * value

    matrix = np.zeros((len(free), len(free)), complex)
    rhs = np.zeros(len(free), complex)
    for a, b, kind, value in elements:
        y = admittance(kind, value)
        for node, other in ((a, b), (b, a)):
            if node not in index:
                continue
            matrix[index[node], index[node]] += y
            if other in index:
                matrix[index[node], index[other]] -= y
            elif other != "0":
                rhs[index[node]] += y * held[other]
    voltage = dict(held)
    voltage["0"] = 0.0
    if free:
        voltage.update(zip(free, np.linalg.solve(matrix, rhs)))

    current = {node: 0j for node in held}
    for a, b, kind, value in elements:
        y = admittance(kind, value)
        for node, other in ((a, b), (b, a)):
            if node in held:
                current[node] -= (voltage[node] - voltage[other]) * y
    return voltage, current


def aa_elements(values, between=(0.7, 0.4)):
    elements = []
    for side in "pn":
        elements += [(f"in{side}", f"mid{side}", "r", values["r1_ohm"]),
                     (f"mid{side}", f"out{side}", "r", values["r2_ohm"]),
                     (f"mid{side}", "0", "c", values["c1_f"] * (1 - between[0])),
                     (f"out{side}", "0", "c", values["c2_f"] * (1 - between[1]))]
    elements += [("midp", "midn", "c", values["c1_f"] * between[0] / 2),
                 ("outp", "outn", "c", values["c2_f"] * between[1] / 2)]
    return elements


def smooth_elements(values, between=0.8):
    elements = []
    for side in "pn":
        elements += [(f"in{side}", f"out{side}", "r", values["r_ohm"]),
                     (f"out{side}", "0", "c", values["c_f"] * (1 - between))]
    elements.append(("outp", "outn", "c", values["c_f"] * between / 2))
    return elements


def differential(common, swing):
    return {"p": common + swing, "n": common - swing}


def passive_printout(aa=AA, smooth=SMOOTH, between=(0.7, 0.4)):
    printed = {}
    aa_circuit = aa_elements(aa, between)
    smooth_circuit = smooth_elements(smooth, between[0])

    # DC, outputs held
    for prefix, elements in (("aa", aa_circuit), ("sm", smooth_circuit)):
        inputs = differential(0.5, 0.1)
        held = {"inp": inputs["p"], "inn": inputs["n"], "outp": 0.5, "outn": 0.5}
        dc = [element for element in elements if element[2] == "r"]
        voltage, current = solve(dc, held, 0.0)
        for net in ("inp", "inn", "outp", "outn"):
            printed[f"v({prefix}_dc_{net})"] = voltage[net].real
            printed[f"i(v{prefix}dc{net[0]}{net[-1]})"] = current[net].real
        if prefix == "aa":
            printed["v(xaadc.midp)"] = voltage["midp"].real
            printed["v(xaadc.midn)"] = voltage["midn"].real

    frequency = EXTRACT_HZ
    printed["extract_hz"] = frequency
    voltage, current = solve(aa_circuit, {"inp": 0.5, "inn": -0.5, "outp": 0, "outn": 0},
                             frequency)
    printed.update({"v(xaaa.midp)": voltage["midp"], "v(xaaa.midn)": voltage["midn"]})
    printed.update({f"i(vaaa{net[0]}{net[-1]})": current[net]
                    for net in ("inp", "inn", "outp", "outn")})

    voltage, current = solve(aa_circuit, {"inp": 0, "inn": 0, "outp": 0.5, "outn": -0.5},
                             frequency)
    printed.update({"v(xaab.midp)": voltage["midp"], "v(xaab.midn)": voltage["midn"],
                    "v(aa_b_outp)": voltage["outp"], "v(aa_b_outn)": voltage["outn"]})
    printed.update({f"i(vaab{net[0]}{net[-1]})": current[net]
                    for net in ("inp", "inn", "outp", "outn")})

    voltage, current = solve(smooth_circuit, {"inp": 0, "inn": 0, "outp": 0.5, "outn": -0.5},
                             frequency)
    printed.update({"v(sm_b_outp)": voltage["outp"], "v(sm_b_outn)": voltage["outn"]})
    printed.update({f"i(vsmb{net[0]}{net[-1]})": current[net]
                    for net in ("inp", "inn", "outp", "outn")})
    return printed


def open_response(elements, frequency):
    voltage, _ = solve(elements, {"inp": 0.5, "inn": -0.5}, frequency)
    return voltage["outp"] - voltage["outn"]


# ----------------------------------------------------------------------------
# Anti-alias and smoothing filters
# ----------------------------------------------------------------------------

def test_half_circuit_values_come_back_from_the_phasors():
    printed = passive_printout()
    aa = characterise.aa_filter_values(printed)
    smooth = characterise.smooth_values(printed)
    for name, value in AA.items():
        assert aa[name] == pytest.approx(value, rel=1e-9), name
    for name, value in SMOOTH.items():
        assert smooth[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("between", [(1.0, 1.0), (0.0, 0.0)])
def test_capacitance_between_the_lines_counts_twice(between):
    printed = passive_printout(between=between)
    aa = characterise.aa_filter_values(printed)
    assert aa["c1_f"] == pytest.approx(AA["c1_f"], rel=1e-9)
    assert aa["c2_f"] == pytest.approx(AA["c2_f"], rel=1e-9)
    assert characterise.smooth_values(printed)["c_f"] == pytest.approx(SMOOTH["c_f"], rel=1e-9)


@pytest.mark.parametrize("frequency", [*characterise.AA_CHECK_HZ, 200.0])
def test_half_circuit_predicts_the_open_output(frequency):
    simulated = open_response(aa_elements(AA), frequency)
    predicted = characterise.aa_response(AA, frequency)
    assert predicted == pytest.approx(simulated, rel=1e-9)
    assert characterise.response_error(predicted, simulated, "aa") == pytest.approx(0, abs=1e-9)

    simulated = open_response(smooth_elements(SMOOTH), frequency)
    assert characterise.smooth_response(SMOOTH, frequency) == pytest.approx(simulated, rel=1e-9)


def test_poles_are_roots_of_the_response():
    poles = characterise.aa_poles_hz(AA)
    assert poles[0] < poles[1]
    r1, c1, r2, c2 = AA.values()
    for pole in poles:
        s = -2 * math.pi * pole
        assert (1 + s * r1 * c1) * (1 + s * r2 * c2) + s * r1 * c2 == pytest.approx(0, abs=1e-9)
    assert poles[0] * poles[1] == pytest.approx(1 / (4 * math.pi ** 2 * r1 * c1 * r2 * c2))


@pytest.mark.parametrize("error, fails", [(0.009, False), (-0.009, False),
                                          (0.011, True), (-0.011, True)])
def test_check_fails_past_one_percent(error, fails):
    simulated = 0.3 - 0.4j
    predicted = simulated * (1 + error) * 1j
    if fails:
        with pytest.raises(MeasureError, match="predicts"):
            characterise.response_error(predicted, simulated, "aa")
    else:
        assert characterise.response_error(predicted, simulated, "aa") == \
            pytest.approx(error, rel=1e-9)


def test_swapped_current_sign_fails():
    printed = passive_printout()
    for side in "pn":
        printed[f"i(vsmdci{side})"] = -printed[f"i(vsmdci{side})"]
    with pytest.raises(MeasureError, match="smooth r_ohm"):
        characterise.smooth_values(printed)


# ----------------------------------------------------------------------------
# OTA gain and supply coupling
# ----------------------------------------------------------------------------

def ota_printout(gain, couplings, dc_gain=None, cm_errors=(0.0,) * 5):
    """Phasors of an OTA with out = gain*(in + c*vdd) at every position."""
    printed = {}
    for position, c, cm_error in zip(characterise.POSITIONS, couplings, cm_errors):
        key = position.lower()
        printed[f"cm_error_{key}"] = cm_error
        drive_in = 2e-4 - 1e-4j
        supply_in = 3e-5 + 2e-5j
        printed[f"dc_in_{key}"] = 1e-4 + 0j
        printed[f"dc_out_{key}"] = (dc_gain or gain) * 1e-4
        printed[f"drive_in_{key}"] = drive_in
        printed[f"drive_out_{key}"] = gain * drive_in
        printed[f"supply_in_{key}"] = supply_in
        printed[f"supply_out_{key}"] = gain * (supply_in + c)
    return printed


def operating_point(offsets, gain):
    """Node voltages of the stage in unity feedback, out = -in, with
    out = gain*(in + offset) at every position."""
    voltages = {}
    for position, offset in zip(characterise.POSITIONS, offsets):
        key = position.lower()
        out = gain * offset / (1 + gain)
        voltages.update({f"xs{key}.ap": 0.5 + out / 2, f"xs{key}.an": 0.5 - out / 2,
                         f"xs{key}.inp": 0.27 - out / 2, f"xs{key}.inn": 0.27 + out / 2})
    return voltages


NO_OFFSETS = operating_point([0.0] * 5, 4000)


@pytest.mark.parametrize("c", [2e-4 + 1e-5j, -2e-4 - 1e-5j, 3e-5j])
def test_coupling_comes_back_with_its_sign(c):
    gain = 400 - 900j
    found = characterise.coupling(gain * 1e-3, 1e-3, gain * (2e-5 + c), 2e-5)
    assert found == pytest.approx(c, rel=1e-9)


def test_ota_figures_take_the_gain_at_1_hz():
    couplings = [1e-4, -2e-4, 3e-4j, -4e-4j, 5e-5 - 5e-5j]
    found = characterise.ota_figures(ota_printout(-3000 + 200j, couplings, dc_gain=-4500),
                                     NO_OFFSETS)
    for position, c in zip(characterise.POSITIONS, couplings):
        assert found[position]["gain"] == pytest.approx(4500, rel=1e-12)
        assert found[position]["coupling_re"] == pytest.approx(c.real, abs=1e-15)
        assert found[position]["coupling_im"] == pytest.approx(complex(c).imag, abs=1e-15)


def test_ota_figures_keep_the_common_mode_error_and_its_sign():
    errors = (1.5e-3, -2.5e-3, 0.0, 4e-4, -7e-4)
    found = characterise.ota_figures(ota_printout(4000, [1e-5] * 5, cm_errors=errors), NO_OFFSETS)
    assert [found[position]["cm_error"] for position in characterise.POSITIONS] == list(errors)


@pytest.mark.parametrize("garble", ["missing", "complex"])
def test_missing_or_complex_common_mode_error_fails(garble):
    printed = ota_printout(4000, [1e-5] * 5)
    if garble == "missing":
        del printed["cm_error_v3"]
    else:
        printed["cm_error_v3"] = 1e-3 + 1e-4j
    with pytest.raises(MeasureError, match="cm_error_v3"):
        characterise.ota_figures(printed, NO_OFFSETS)
    text = "".join(f"{name} = {value.real:.6e}\n" for name, value in printed.items()
                   if name != "cm_error_v3")
    with pytest.raises(MeasureError, match="not printed: cm_error_v3"):
        characterise.read_printout(text, characterise.ota_names())


def table_of(gains, couplings):
    return {position: {"gain": list(gains), "coupling_re": [c.real for c in couplings],
                       "coupling_im": [c.imag for c in couplings]}
            for position in characterise.POSITIONS}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_and_coupling_in_both_orders(order):
    table = table_of([3000.0, 5000.0][::order], [3e-5 + 4e-5j, -1e-5 + 0j][::order])
    table["I4"]["gain"] = [4000.0, 2500.0][::order]
    table["V5"]["coupling_re"] = [0.0, -7e-5][::order]
    assert characterise.worst_gain(table) == 2500.0
    assert characterise.worst_coupling(table) == pytest.approx(math.hypot(7e-5, 0.0))


def cm_table(errors):
    """Seeds' common-mode errors (V), one list for each position."""
    return {position: {"cm_error": list(values)}
            for position, values in zip(characterise.POSITIONS, errors)}


def test_cm_error_spread_known_answer():
    # 10 values, mean -1 mV, squared deviations summing to 36 mV^2
    errors = [[-1e-3, -1e-3], [2e-3, -4e-3], [-1e-3, -1e-3], [2e-3, -4e-3], [-1e-3, -1e-3]]
    mean, sigma, worst = characterise.cm_error_spread(cm_table(errors))
    assert mean == pytest.approx(-1e-3, abs=1e-12)
    assert sigma == pytest.approx(2e-3, rel=1e-9)
    assert worst == pytest.approx(-4e-3, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pair, expected", [((3e-3, -5e-3), -5e-3), ((-3e-3, 5e-3), 5e-3)])
def test_worst_cm_error_in_both_orders(order, pair, expected):
    errors = [[1e-4, -2e-4]] * 5
    errors[3] = list(pair)[::order]
    assert characterise.cm_error_spread(cm_table(errors))[2] == expected


@pytest.mark.parametrize("garble", ["missing", "empty", "nan", "text"])
def test_missing_or_garbled_cm_errors_fail(garble):
    table = cm_table([[1e-4, -2e-4]] * 5)
    if garble == "missing":
        del table["I2"]
    elif garble == "empty":
        table["I2"]["cm_error"] = []
    elif garble == "nan":
        table["I2"]["cm_error"] = [1e-4, math.nan]
    else:
        table["I2"]["cm_error"] = [1e-4, "abc"]
    with pytest.raises(MeasureError, match="I2"):
        characterise.cm_error_spread(table)


def test_equal_couplings_mean_no_mismatch():
    runs = [characterise.ota_figures(ota_printout(4000, [1e-12] * 5), NO_OFFSETS) for _ in range(3)]
    with pytest.raises(MeasureError, match="mismatch did not act"):
        characterise.spread_check(runs)
    runs[1] = characterise.ota_figures(ota_printout(4000, [2e-5] * 5), NO_OFFSETS)
    characterise.spread_check(runs)


# ----------------------------------------------------------------------------
# OTA input offsets and their sum at the comparator
# ----------------------------------------------------------------------------

OFFSETS = (1.5e-3, -2.5e-3, 0.7e-3, -4e-3, 3e-3)


@pytest.mark.parametrize("gain", [4500.0, 40.0])
def test_offset_comes_back_with_its_sign(gain):
    # at a gain of 40 the offset is 2.5 % above the input's, which must be kept
    found = characterise.ota_figures(ota_printout(gain, [1e-5] * 5),
                                     operating_point(OFFSETS, gain))
    for position, offset in zip(characterise.POSITIONS, OFFSETS):
        assert found[position]["offset"] == pytest.approx(offset, rel=1e-9)


@pytest.mark.parametrize("garble", ["missing", "text", "complex", "nan"])
def test_missing_or_garbled_offset_fails(garble):
    voltages = operating_point(OFFSETS, 4500.0)
    lines = [f"{name} = {value:.15e}" for name, value in voltages.items()]
    target = "xsi4.inp"
    text = {"missing": "",
            "text": f"{target} = abc",
            "complex": f"{target} = 2.7e-01,1e-03",
            "nan": f"{target} = nan"}[garble]
    lines = [line for line in lines if not line.startswith(target)] + [text]
    with pytest.raises(MeasureError):
        node_voltages = characterise.read_printout("\n".join(lines) + "\n",
                                                   characterise.operating_point_names())
        characterise.ota_figures(ota_printout(4500.0, [1e-5] * 5), node_voltages)
    del voltages[target]
    with pytest.raises(MeasureError, match=target):
        characterise.ota_figures(ota_printout(4500.0, [1e-5] * 5), voltages)


def offset_table(seeds):
    """Seeds' offsets (V), one tuple of five positions for each seed."""
    return {position: {"offset": [seed[number] for seed in seeds]}
            for number, position in enumerate(characterise.POSITIONS)}


def test_comparator_offset_known_answer():
    gains = {"V1": 4.0, "I2": -2.0, "V3": 1.0, "I4": 0.5, "V5": 3.0}
    seeds = [(1e-3, 2e-3, -3e-3, 4e-3, -1e-3), (-2e-3, 0.0, 0.0, 0.0, 1e-3)]
    # 4 - 4 - 3 + 2 - 3 = -4 mV, and -8 + 3 = -5 mV
    found = bench.comparator_offsets(offset_table(seeds), gains)
    assert found == pytest.approx([-4e-3, -5e-3], abs=1e-12)
    sigma, at_comparator = characterise.offset_spread(offset_table(seeds), gains)
    assert at_comparator == pytest.approx([-4e-3, -5e-3], abs=1e-12)
    assert sigma == pytest.approx(np.std([v for s in seeds for v in s], ddof=1), rel=1e-9)


def test_ladder_offset_gains_of_the_design():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    gains = bench.offset_gains({c["name"]: c["value"] * 0.25e-12 for c in caps})
    expected = {"V1": 4.77, "I2": 1.83, "V3": 4.04, "I4": 1.42, "V5": 1.86}
    assert gains == pytest.approx(expected, abs=0.01)
    assert math.sqrt(sum(g * g for g in gains.values())) == pytest.approx(6.93, abs=0.01)


@pytest.mark.parametrize("garble", ["missing", "unequal", "text"])
def test_missing_or_garbled_offsets_in_the_table_fail(garble):
    table = offset_table([OFFSETS, OFFSETS])
    gains = dict.fromkeys(characterise.POSITIONS, 1.0)
    if garble == "missing":
        del table["V3"]["offset"]
    elif garble == "unequal":
        table["V3"]["offset"] = [1e-3]
    else:
        table["V3"]["offset"] = [1e-3, "abc"]
    with pytest.raises(MeasureError, match="offset"):
        bench.comparator_offsets(table, gains)


def test_operating_point_deck_keeps_the_circuit_and_drops_the_analyses():
    template = (characterise.DECKS / "ota_positions.sp").read_text()
    deck = characterise.operating_point_deck(template, "ota_start")
    circuit = template.split("\n.control\n")[0]
    assert deck.startswith(circuit + "\n.control\nop\nprint all > ota_start.op\n.endc")
    assert not any(line.startswith("ac ") for line in deck.splitlines())
    assert deck.rstrip().endswith(".end")
    with pytest.raises(MeasureError, match="no .control"):
        characterise.operating_point_deck(circuit, "ota_start")


def test_nodeset_keeps_node_voltages_only():
    text = ("xsv1.ap = 4.97e-01\nvdd#branch = -1e-05\n"
            "n.xsv1.xota.xm1.nsg13_lv_pmos#gp = 0.7\nxsv1.xota.tail = 6.26e-01\n")
    assert characterise.nodeset_text(text) == \
        ".nodeset v(xsv1.ap)=0.497\n.nodeset v(xsv1.xota.tail)=0.626\n"
    with pytest.raises(MeasureError, match="no node voltage"):
        characterise.nodeset_text("vdd#branch = -1e-05\n")


# ----------------------------------------------------------------------------
# Mismatch header
# ----------------------------------------------------------------------------

def sample_libraries(folder):
    sections = {"cornerMOSlv.lib": ["mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch"],
                "cornerRES.lib": ["res_typ", "res_typ_mismatch"],
                "cornerDIO.lib": ["dio_tt", "dio_tt_stat"]}
    for name, names in sections.items():
        text = "".join(f"* {section}\n.LIB {section}\n.param a=1\n.ENDL {section}\n"
                       for section in names)
        (folder / name).write_text(text)


def sample_header(folder, option=".option seed=1 reltol=1e-3 rshunt=1e12"):
    return (f"* ss_cold\n"
            f".lib {folder}/cornerMOSlv.lib mos_ss\n"
            f".lib {folder}/cornerRES.lib res_typ\n"
            f".lib {folder}/cornerDIO.lib dio_tt\n"
            f".include {folder}/sg13g2_bondpad.lib\n"
            f"{option}\n.temp -20\n.param vdd=1.2\n")


def test_header_switches_sections_and_sets_the_seed(tmp_path):
    sample_libraries(tmp_path)
    lines = characterise.mismatch_header(sample_header(tmp_path), 7).splitlines()
    assert lines == ["* ss_cold",
                     f".lib {tmp_path}/cornerMOSlv.lib mos_ss_mismatch",
                     f".lib {tmp_path}/cornerRES.lib res_typ_mismatch",
                     f".lib {tmp_path}/cornerDIO.lib dio_tt",
                     f".include {tmp_path}/sg13g2_bondpad.lib",
                     ".option seed=7 reltol=1e-3 rshunt=1e12",
                     ".temp -20", ".param vdd=1.2"]


def test_header_without_a_seed_gets_one(tmp_path):
    sample_libraries(tmp_path)
    text = characterise.mismatch_header(sample_header(tmp_path, ".option reltol=1e-3"), 12)
    assert ".option reltol=1e-3\n" in text
    assert text.endswith(".option seed=12\n")


def test_header_without_a_mos_library_fails(tmp_path):
    sample_libraries(tmp_path)
    text = "\n".join(line for line in sample_header(tmp_path).splitlines()
                     if "MOS" not in line)
    with pytest.raises(MeasureError, match="no MOS library"):
        characterise.mismatch_header(text, 1)


def test_mos_library_without_a_mismatch_section_fails(tmp_path):
    sample_libraries(tmp_path)
    text = sample_header(tmp_path).replace("mos_ss", "mos_ff")
    with pytest.raises(MeasureError, match="no section mos_ff_mismatch"):
        characterise.mismatch_header(text, 1)


def test_header_already_with_mismatch_fails(tmp_path):
    sample_libraries(tmp_path)
    text = sample_header(tmp_path).replace("mos_ss", "mos_ss_mismatch")
    with pytest.raises(MeasureError, match="already selects"):
        characterise.mismatch_header(text, 1)


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="model library"):
        characterise.mismatch_header(sample_header(tmp_path), 1)


def test_header_conditions(tmp_path):
    assert characterise.header_conditions(sample_header(tmp_path)) == (1.2, -20.0)
    with pytest.raises(MeasureError, match="no .temp"):
        characterise.header_conditions(".param vdd=1.2\n")


# ----------------------------------------------------------------------------
# Printouts
# ----------------------------------------------------------------------------

def test_printout_reads_real_and_complex_values():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "vth_rise_mv = 1.095274000000000e+01\n"
            "dc_out_v1 = 4.45e-01,-2.5e-03\n")
    printed = characterise.read_printout(text, ["vth_rise_mv", "dc_out_v1"])
    assert printed == {"vth_rise_mv": 10.95274, "dc_out_v1": 0.445 - 0.0025j}


@pytest.mark.parametrize("text, message", [
    ("vth_rise_mv = 1.0e+01\n", "not printed: vth_fall_mv"),
    ("vth_rise_mv = 1.0e+01\nvth_fall_mv = abc\n", "not a number"),
    ("vth_rise_mv = 1.0e+01\nvth_fall_mv = nan\n", "not finite"),
    ("vth_rise_mv = 1.0e+01\nvth_fall_mv = 1,2,3\n", "3 fields"),
    ("vth_rise_mv = 1.0e+01\nvth_rise_mv = 1.0e+01\nvth_fall_mv = -1\n", "printed twice"),
])
def test_garbled_or_missing_printout_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        characterise.read_printout(text, ["vth_rise_mv", "vth_fall_mv"])


def test_comparator_figures_in_si_units():
    printed = {"vth_rise_mv": 10.9, "vth_fall_mv": -10.8,
               "delay_rise_us": 0.41, "delay_fall_us": 0.38}
    found = characterise.comparator_figures(printed)
    assert found == pytest.approx({"rise_v": 0.0109, "fall_v": -0.0108,
                                   "delay_rise_s": 0.41e-6, "delay_fall_s": 0.38e-6})
    printed.update(vth_rise_mv=-10.8, vth_fall_mv=10.9)
    with pytest.raises(MeasureError, match="not above"):
        characterise.comparator_figures(printed)


def test_comparator_printout_without_a_delay_fails():
    text = "vth_rise_mv = 10.9\nvth_fall_mv = -10.8\ndelay_rise_us = 0.41\n"
    with pytest.raises(MeasureError, match="delay_fall_us"):
        characterise.read_printout(text, characterise.COMPARATOR_NAMES)


def test_comparator_deck_gets_header_and_cells_after_its_title(tmp_path):
    text = (ROOT / "benches" / "blocks" / "comparator.sp").read_text()
    deck = characterise.comparator_deck(text, tmp_path / "h.spice", tmp_path / "c.spice",
                                        tmp_path)
    lines = deck.read_text().splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == [f".include {(tmp_path / name).resolve()}" for name in ("h.spice", "c.spice")]
    assert lines[3:] == text.splitlines()[1:]
    with pytest.raises(MeasureError, match="own models or cells"):
        characterise.comparator_deck(text + ".include other.spice\n", "h", "c", tmp_path)


# ----------------------------------------------------------------------------
# Capacitors and files
# ----------------------------------------------------------------------------

def test_capacitors_are_the_mean_of_the_halves():
    names = characterise.capacitor_names()
    assert len(names) == len(ladder_ratios.NODES) + len(ladder_ratios.branches())
    halves = {(name, half): (index + 1) * 1e-13 * (1.01 if half == "p" else 0.99)
              for index, name in enumerate(names) for half in "pn"}
    means = characterise.mean_of_halves(halves)
    assert list(means) == names
    assert means["CA_V1"] == pytest.approx(1e-13)
    assert means["CC35"] == pytest.approx(len(names) * 1e-13)


def test_ngspice_error_fails(tmp_path):
    body = "v1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    deck = characterise.write_deck(tmp_path, "good", "good deck", body, [])
    assert characterise.read_printout(ngspice.run(deck), ["v(a)"]) == {"v(a)": 1.0}
    deck = characterise.write_deck(tmp_path, "broken", "broken deck",
                                   "x1 a 0 nowhere\n" + body, [])
    with pytest.raises(MeasureError, match=r"broken\.(log|err)"):
        ngspice.run(deck)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError, match="no header"):
        characterise.main(["--header", str(tmp_path / "none.spice"),
                           "--netlist", str(tmp_path / "none.spice"),
                           "--dir", str(tmp_path), "--json", str(tmp_path / "p.json")])
