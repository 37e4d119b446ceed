# ============================================================================
# test_model.py  --  channel model against known answers
# ============================================================================

import math

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench, match
from scripts import ladder_ratios

# ----------------------------------------------------------------------------
# Parameters of a design-value channel
# ----------------------------------------------------------------------------

UNIT = 0.25e-12


def design(gain=3000.0, coupling=1e-4, offsets=(2e-3, -1e-3)):
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    capacitors = {"CA_" + node: value * UNIT for node, value in integ.items()}
    capacitors.update({c["name"]: c["value"] * UNIT for c in caps})
    ota = {p: {"gain": [gain, gain * 1.2], "coupling_re": [coupling, -coupling / 2],
               "coupling_im": [0.0, 0.0], "offset": list(offsets)} for p in bench.POSITIONS}
    return {"capacitors_f": capacitors, "ota": ota,
            "comparator": {"rise_v": 0.01, "fall_v": -0.01,
                           "delay_rise_s": 1e-6, "delay_fall_s": 1e-6},
            "aa_filter": {"r1_ohm": 1.1e6, "c1_f": 66e-12, "r2_ohm": 16e6, "c2_f": 2.7e-12},
            "smooth": {"r_ohm": 3.5e6, "c_f": 27e-12}}


def ideal(values):
    """No anti-alias section and OTAs of huge gain, so the ladder stands alone."""
    values = dict(values)
    values.update(R_SOURCE=1.0, AA_R1=1.0, AA_C1=1e-18, AA_R2=1.0, AA_C2=1e-12)
    for position in bench.POSITIONS:
        values[f"GAIN_{position}"] = 1e9
        values[f"COUPLING_{position}"] = 0.0
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


# ----------------------------------------------------------------------------
# Worst values and signs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gains", [[2000.0, 5000.0], [5000.0, 2000.0]])
def test_worst_gain_is_the_lowest_in_either_order(gains):
    assert bench.worst_gain({"gain": gains}, "V1") == 2000.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_coupling_is_the_largest_magnitude_in_either_order(order):
    entry = {"coupling_re": [1e-4, -3e-4][::order], "coupling_im": [0.0, 4e-4][::order]}
    assert bench.worst_coupling(entry, "V1") == pytest.approx(5e-4)


def test_missing_or_garbled_parameters_fail():
    found = design()
    del found["capacitors_f"]["CQ23"]
    with pytest.raises(MeasureError):
        bench.model_parameters(found)
    found = design()
    found["ota"]["I4"]["gain"] = ["nan"]
    with pytest.raises(MeasureError):
        bench.model_parameters(found)
    found = design()
    found["ota"]["V3"]["coupling_im"] = [0.0]
    with pytest.raises(MeasureError):
        bench.model_parameters(found)
    found = design()
    found["comparator"]["rise_v"], found["comparator"]["fall_v"] = -0.01, 0.01
    with pytest.raises(MeasureError):
        bench.model_parameters(found)


def offsets_at_v1(found, offsets):
    """found with every seed's offset at V1 alone, so that each seed's
    comparator-referred offset is the V1 gain times it."""
    for position in bench.POSITIONS:
        found["ota"][position]["offset"] = [0.0] * len(offsets)
    found["ota"]["V1"]["offset"] = list(offsets)
    return found


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pair, expected", [((3e-3, -4e-3), -4e-3), ((-3e-3, 4e-3), 4e-3)])
def test_worst_offset_is_the_largest_of_either_sign_in_both_orders(order, pair, expected):
    found = offsets_at_v1(design(), list(pair)[::order])
    gain = bench.offset_gains(found["capacitors_f"])["V1"]
    offset, at_positions = bench.worst_offset(found)
    assert offset == pytest.approx(gain * expected, rel=1e-12)
    assert at_positions["V1"] == expected
    assert all(at_positions[p] == 0.0 for p in bench.POSITIONS if p != "V1")


def test_offsets_are_applied_with_their_sign_and_mirrored():
    values = bench.model_parameters(design())
    assert all(values[f"OFFSET_{p}"] == 0.0 for p in bench.POSITIONS)
    offsets = dict(zip(bench.POSITIONS, (1e-3, -2e-3, 3e-3, -4e-3, 5e-3)))
    for sign in (1, -1):
        chosen = bench.with_offsets(values, offsets, sign)
        assert [chosen[f"OFFSET_{p}"] for p in bench.POSITIONS] == \
            [sign * offsets[p] for p in bench.POSITIONS]
        assert chosen["GAIN_V1"] == values["GAIN_V1"]


@pytest.mark.parametrize("garble", ["missing", "nan", "text"])
def test_missing_or_garbled_offsets_fail(garble):
    found = design()
    if garble == "missing":
        del found["ota"]["I4"]["offset"]
    else:
        found["ota"]["I4"]["offset"] = [1e-3, {"nan": "nan", "text": "abc"}[garble]]
    with pytest.raises(MeasureError, match="I4"):
        bench.worst_offset(found)


def test_signs_make_the_phasors_add():
    phasors = [1.0, -2.0, 0.5j, -0.1]
    signs = bench.adding_signs(phasors)
    assert signs[:2] == (1, -1) and signs[3] == -1
    total = abs(sum(s * p for s, p in zip(signs, phasors)))
    assert total == pytest.approx(abs(3.1 + 0.5j))


def test_flatness_and_attenuation_known_answer():
    gains = {67.0: 1.0, 120.0: 0.4, 150.0: 0.8, 254.1: 1.3, 300.0: -30.0, 1000.0: 5.0}
    flatness, attenuation = bench.flatness_and_attenuation(gains)
    assert flatness == pytest.approx(0.9)
    assert attenuation == pytest.approx(30.8)
    del gains[300.0]
    with pytest.raises(MeasureError):
        bench.flatness_and_attenuation(gains)


# ----------------------------------------------------------------------------
# The model's equations against the ratio script's state equations
# ----------------------------------------------------------------------------

def test_ladder_matches_the_ratio_script(folder):
    values = ideal(bench.model_parameters(design()))
    binary = bench.compile_bench(values, folder, "ideal", [bench.MODEL, bench.CHANNEL])
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    for freq in (100.0, 250.0, 300.0):
        gain = bench.response(binary, folder, [freq])[freq]
        x, index = ladder_ratios.response(integ, caps, [freq])
        expected = 20 * math.log10(abs(x[0, index["V5"]]))
        # the output is held for a period, which the script's samples are not
        held = 20 * math.log10(math.cos(math.pi * freq / bench.CLOCK_HZ / 2))
        assert gain == pytest.approx(expected + held, abs=0.01)


def test_finite_gain_moves_the_response_as_the_script_does(folder):
    values = ideal(bench.model_parameters(design()))
    for position in bench.POSITIONS:
        values[f"GAIN_{position}"] = 100.0
    binary = bench.compile_bench(values, folder, "low_gain", [bench.MODEL, bench.CHANNEL])
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    gain = bench.response(binary, folder, [250.0])[250.0]
    x, index = ladder_ratios.response(integ, caps, [250.0], gain=100.0)
    held = 20 * math.log10(math.cos(math.pi * 250.0 / bench.CLOCK_HZ / 2))
    assert gain == pytest.approx(20 * math.log10(abs(x[0, index["V5"]])) + held, abs=0.02)


def test_anti_alias_section_is_its_rc_response(folder):
    # C2 far above the input capacitor, so the section is a plain RC pair
    values = ideal(bench.model_parameters(design()))
    r1, c1, r2, c2 = 100e3, 10e-9, 100e3, 5e-9
    values.update(R_SOURCE=0.0, AA_R1=r1, AA_C1=c1, AA_R2=r2, AA_C2=c2)
    binary = bench.compile_bench(values, folder, "rc", [bench.MODEL, bench.CHANNEL])
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    freq = 200.0
    gain = bench.response(binary, folder, [freq])[freq]
    s = 2j * math.pi * freq
    section = 1 / (1 + s * (r1 * c1 + r1 * c2 + r2 * c2) + s * s * r1 * c1 * r2 * c2)
    x, index = ladder_ratios.response(integ, caps, [freq])
    held = 20 * math.log10(math.cos(math.pi * freq / bench.CLOCK_HZ / 2))
    expected = 20 * math.log10(abs(x[0, index["V5"]] * section)) + held
    assert 20 * math.log10(abs(section)) < -3.0
    assert gain == pytest.approx(expected, abs=0.05)


# ----------------------------------------------------------------------------
# OTA offsets through the model's ladder
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("position", bench.POSITIONS)
def test_offset_reaches_the_output_through_its_dc_gain(folder, position):
    # 20 time constants of the slowest mode after release, no input
    values = ideal(bench.model_parameters(design()))
    values[f"OFFSET_{position}"] = 2e-3
    binary = bench.compile_bench(values, folder, f"offset_{position}", [bench.MODEL, bench.CHANNEL])
    record = bench.simulate(binary, folder, f"offset_{position}.dat", release_s=bench.RELEASE_S,
                            stop_s=0.25, record_from_s=0.24)
    gain = bench.offset_gains(design()["capacitors_f"])[position]
    assert record["ladder"][-1] == pytest.approx(gain * 2e-3, rel=1e-4)


def test_offset_leaves_the_fitted_response(folder):
    values = ideal(bench.model_parameters(design()))
    offsets = dict(zip(bench.POSITIONS, (4e-3, -3e-3, 5e-3, 2e-3, -6e-3)))
    gains = {}
    for sign in (0, 1, -1):
        binary = bench.compile_bench(bench.with_offsets(values, offsets, sign), folder,
                                     f"response_{sign:+d}", [bench.MODEL, bench.CHANNEL])
        gains[sign] = bench.response(binary, folder, [250.0])[250.0]
    assert gains[1] == pytest.approx(gains[0], abs=1e-4)
    assert gains[-1] == pytest.approx(gains[0], abs=1e-4)


# ----------------------------------------------------------------------------
# Comparator edges
# ----------------------------------------------------------------------------

def edges_with(folder, name, **changes):
    values = bench.model_parameters(design())
    values.update(changes)
    binary = bench.compile_bench(values, folder, name, [bench.MODEL, bench.CHANNEL])
    record = bench.simulate(binary, folder, f"{name}.dat", tone_hz=100.0, tone_vrms=0.1,
                            release_s=bench.RELEASE_S, stop_s=0.1)
    from measure.edges import rising_edges
    rises = rising_edges(record.time, record["tone"], record["vdd"])
    falls = rising_edges(record.time, record["vdd"] - record["tone"], record["vdd"])
    return rises, falls


def test_rise_and_fall_delays_move_their_own_edges(folder):
    rises, falls = edges_with(folder, "quick", DELAY_RISE=1e-6, DELAY_FALL=1e-6)
    late_rises, late_falls = edges_with(folder, "late_rise", DELAY_RISE=101e-6, DELAY_FALL=1e-6)
    assert len(rises) == len(late_rises) > 5
    assert np.allclose(late_rises - rises, 100e-6, atol=1e-9)
    assert np.allclose(late_falls, falls, atol=1e-9)


def test_threshold_sets_the_rising_edge(folder):
    # a higher rising threshold is met later on the rising slope
    rises, _ = edges_with(folder, "low_threshold", VTH_RISE=0.005)
    later, _ = edges_with(folder, "high_threshold", VTH_RISE=0.05)
    assert len(rises) == len(later)
    assert np.all(later - rises > 20e-6)


def test_tone_period_is_the_tones(folder):
    rises, _ = edges_with(folder, "period")
    assert np.mean(np.diff(rises[2:])) == pytest.approx(0.01, rel=1e-3)


def test_offset_moves_the_rising_edges_later(folder):
    # on the rising slope the input must go further to beat the offset
    rises, _ = edges_with(folder, "no_offset")
    later, _ = edges_with(folder, "low_offset", OFFSET_V5=-10e-3)
    assert len(later) == len(rises)
    assert np.all(later[3:] - rises[3:] > 20e-6)


# ----------------------------------------------------------------------------
# Least tone level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.0371, 0.0049, 0.0998])
def test_least_level_lands_within_a_step_above_the_threshold(threshold):
    tried = []

    def keeps(level):
        tried.append(level)
        return level >= threshold

    found = bench.least_level(keeps, 0.1)
    assert threshold <= found <= threshold + bench.LEVEL_STEP_VRMS
    assert len(tried) < 14


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_band_tone_ignores_points_out_of_band(order):
    points = [(67.0, -0.2), (150.0, 0.1), (254.1, -0.4), (300.0, -33.0), (1000.0, -60.0)][::order]
    assert bench.weakest_band_tone(dict(points)) == 254.1
    with pytest.raises(MeasureError):
        bench.weakest_band_tone({300.0: -33.0})


def test_least_level_fails_when_the_top_loses_edges():
    with pytest.raises(MeasureError, match="lost"):
        bench.least_level(lambda level: False, 0.1)


def test_least_tone_is_a_model_figure(folder):
    # a larger offset needs a larger tone to reach both thresholds
    values = bench.model_parameters(design())
    levels = []
    for offset in (0.0, 20e-3):
        chosen = dict(values, OFFSET_V5=offset / bench.offset_gains(design()["capacitors_f"])["V5"])
        binary = bench.compile_bench(chosen, folder, f"least_{offset:g}", [bench.MODEL, bench.CHANNEL])
        levels.append(bench.least_tone(binary, folder, bench.TONE_HZ))
    assert levels[1] - levels[0] > 10e-3
    assert levels[0] > 3e-3


# ----------------------------------------------------------------------------
# Decoder printout and edge pairing
# ----------------------------------------------------------------------------

def printout(named=49, opens=0):
    lines = [f"tone {n} named after 100 ms" for n in range(1, named + 1)]
    lines += ["miss: tone 50 254.1 Hz not named in 154 ms"] * (50 - named)
    lines += ["miss: interferer alone named tone 3"] * opens
    lines += [f"tones_named = {named}", f"false_opens = {opens}",
              f"failures = {50 - named + opens}"]
    return "\n".join(lines) + "\n"


def test_decoder_printout_is_read():
    counts, misses = bench.decoder_counts(printout(49, 1))
    assert counts == {"tones_named": 49, "false_opens": 1, "failures": 2}
    assert len(misses) == 2


def test_decoder_printout_that_does_not_add_up_fails():
    with pytest.raises(MeasureError):
        bench.decoder_counts(printout(49).replace("failures = 1", "failures = 0"))
    with pytest.raises(MeasureError):
        bench.decoder_counts(printout(50).replace("tones_named = 50\n", ""))
    with pytest.raises(MeasureError):
        bench.decoder_counts("")


def test_edge_error_known_answer_both_ways():
    transistor = [1.0e-3, 5.0e-3, 10.04e-3, 15.0e-3]
    model = [1.5e-3, 5.02e-3, 10.0e-3, 14.93e-3]
    assert match.edge_error(transistor, model) == pytest.approx(70e-6)
    assert match.edge_error(model, transistor) == pytest.approx(70e-6)


def test_first_edges_are_not_judged():
    assert match.edge_error([1e-3, 5e-3], [2e-3, 5e-3]) == pytest.approx(0.0)


def test_missing_or_extra_edge_fails():
    with pytest.raises(MeasureError):
        match.edge_error([1e-3, 5e-3, 10e-3], [1e-3, 5e-3])
    with pytest.raises(MeasureError):
        match.edge_error([1e-3], [1e-3])


def test_deck_figures_are_forwarded_once():
    text = ("power_uw = 5.110000e+01\n"
            "cm_at_release = -7.2e-03\n"
            "cm_release_mv_v1 = -7.200000e+00\n"
            "cm_at_release = -4.1e-03\n"
            "cm_release_mv_i2 = -4.100000e+00\n"
            "power_avg = 5.11e-05 from= 5.0e-04 to= 2.55e-02\n")
    figures = match.printed_figures(text)
    assert figures == {"power_uw": pytest.approx(51.1), "cm_release_mv_v1": pytest.approx(-7.2),
                       "cm_release_mv_i2": pytest.approx(-4.1)}


def test_deck_without_figures_fails():
    with pytest.raises(MeasureError):
        match.printed_figures("Note: no figures here\n")
    with pytest.raises(MeasureError):
        match.printed_figures("")


def test_tone_deck_is_run_whole(tmp_path):
    deck = match.transistor_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert deck.splitlines()[0] == match.TONE_DECK.read_text().splitlines()[0]
    assert ".param tstop = {trelease + 25m}" in deck
    assert f".include {tmp_path / 'header.spice'}" in deck.splitlines()[1]
    assert deck.rstrip().endswith(".end")


def test_comparison_takes_the_nominal_ota():
    found = design(gain=3000.0, coupling=1e-4, offsets=(40e-3, -50e-3))
    found["ota_nominal"] = {p: {"gain": 4500.0, "coupling_re": 3e-5, "coupling_im": -4e-5,
                                "offset": 1e-3}
                            for p in bench.POSITIONS}
    values = match.nominal_parameters(found)
    for position in bench.POSITIONS:
        assert values[f"GAIN_{position}"] == pytest.approx(4500.0)
        assert values[f"COUPLING_{position}"] == pytest.approx(5e-5)
        assert values[f"OFFSET_{position}"] == 0.0
    assert bench.model_parameters(found)["GAIN_V1"] == pytest.approx(3000.0)


def test_comparison_without_a_nominal_ota_fails():
    found = design()
    with pytest.raises(MeasureError):
        match.nominal_parameters(found)
    found["ota_nominal"] = {p: {"gain": 4500.0, "coupling_re": 0.0, "coupling_im": 0.0}
                            for p in bench.POSITIONS if p != "I4"}
    with pytest.raises(MeasureError):
        match.nominal_parameters(found)
    found["ota_nominal"]["I4"] = {"gain": 0.0, "coupling_re": 0.0, "coupling_im": 0.0}
    with pytest.raises(MeasureError):
        match.nominal_parameters(found)
