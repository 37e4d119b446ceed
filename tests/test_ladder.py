# ============================================================================
# test_ladder.py  --  ladder ratios and the capacitor array schematic
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ladder_ratios  # noqa: E402

DEVICE = re.compile(r"name=C(\w+)_([pn])([uf]) model=cap_cmim "
                    r"w=([\d.]+)e-6 l=([\d.]+)e-6 m=(\d+)")
LABEL = re.compile(r"^T \{(\w+) ([\d.]+) units\}", re.MULTILINE)


# ----------------------------------------------------------------------------
# Capacitor array against the ratios
# ----------------------------------------------------------------------------

def plate_f(width_um, length_um):
    return (ladder_ratios.MIM_AREA_F_PER_UM2 * width_um * length_um
            + 2 * ladder_ratios.MIM_EDGE_F_PER_UM * (width_um + length_um))


def ratio_rows():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    return [("CA_" + n, integ[n]) for n in ladder_ratios.NODES] + \
        [(c["name"], c["value"]) for c in caps]


def schematic_pieces():
    text = (ROOT / "xschem" / "cap_array.sch").read_text()
    pieces = {}
    for name, half, piece, width, length, count in DEVICE.findall(text):
        key = (name.upper(), half)
        pieces.setdefault(key, {})[piece] = (float(width), float(length), int(count))
    return pieces


def ratio_pieces():
    unit = ladder_ratios.rounded_side(ladder_ratios.unit_side_um())
    pieces = {}
    for name, value in ratio_rows():
        whole, fraction, side, _ = ladder_ratios.realised(value)
        for half in ("p", "n"):
            entry = pieces.setdefault((name, half), {})
            if whole:
                entry["u"] = (round(unit, 3), round(unit, 3), whole)
            if fraction:
                entry["f"] = (round(side, 3), round(side, 3), 1)
    return pieces


def test_array_capacitances_match_ratios():
    unit = ladder_ratios.rounded_side(ladder_ratios.unit_side_um())
    unit_f = plate_f(unit, unit)
    drawn = schematic_pieces()
    assert sorted(drawn) == sorted(ratio_pieces())
    for name, value in ratio_rows():
        _, _, _, built = ladder_ratios.realised(value)
        for half in ("p", "n"):
            total = sum(count * plate_f(width, length)
                        for width, length, count in drawn[(name, half)].values())
            assert math.isclose(total, built * unit_f, rel_tol=1e-6), (name, half)


def test_array_splits_units_as_the_ratios_do():
    assert schematic_pieces() == ratio_pieces()


def test_array_labels_match_printed_units():
    text = (ROOT / "xschem" / "cap_array.sch").read_text()
    labels = {name: float(units) for name, units in LABEL.findall(text)}
    assert labels == {name: round(value, 4) for name, value in ratio_rows()}


# ----------------------------------------------------------------------------
# Whole and fractional units
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, whole", [(2.9999999, 3), (3.0000001, 3),
                                          (1 - 1e-9, 1), (1 + 1e-9, 1),
                                          (3.0, 3)])
def test_split_snaps_counts_near_an_integer(value, whole):
    assert ladder_ratios.split_units(value) == (whole, 0.0)


def test_split_keeps_a_fraction_far_from_an_integer():
    whole, fraction = ladder_ratios.split_units(2.5)
    assert whole == 2
    assert math.isclose(fraction, 0.5)


def test_split_folds_a_small_remainder_into_the_fraction():
    whole, fraction = ladder_ratios.split_units(3.05)
    assert whole == 2
    assert math.isclose(fraction, 1.05)


def test_smallest_capacitor_of_each_node_is_one_whole_unit():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    for node in ladder_ratios.NODES:
        smallest = min([integ[node]] + [c["value"] for c in caps if c["into"] == node])
        assert ladder_ratios.split_units(smallest) == (1, 0.0), node


# ----------------------------------------------------------------------------
# Ladder response
# ----------------------------------------------------------------------------

def test_slowest_mode_is_the_high_q_pair():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    modes = ladder_ratios.modes(integ, caps)
    assert len(modes) == 3
    assert abs(modes[0]["freq_hz"] - 257.8) < 1.0
    assert 10e-3 < modes[0]["tau_s"] < 12.5e-3
    assert sum(1 for m in modes if m["freq_hz"] == 0.0) == 1


def test_response_meets_the_passband_and_300_hz():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    flatness, attenuation = ladder_ratios.flatness_and_attenuation(integ, caps, 10 ** 3)
    assert flatness < 1.0
    assert attenuation > 30.0


def test_node_scaling_puts_every_node_at_the_same_peak():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    freqs = np.linspace(1.0, ladder_ratios.CLOCK_HZ / 2, 4000)
    x, index = ladder_ratios.response(integ, caps, freqs)
    for node in ladder_ratios.NODES:
        peak = np.max(np.abs(x[:, index[node]])) * ladder_ratios.INPUT_PEAK_V
        assert math.isclose(peak, ladder_ratios.NODE_PEAK_V, rel_tol=1e-3)


def test_every_capacitor_is_built_within_a_tenth_of_a_percent():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    for value in list(integ.values()) + [c["value"] for c in caps]:
        _, _, _, built = ladder_ratios.realised(value)
        assert abs(built / value - 1) < 1e-3


def test_dc_gain_follows_the_input_capacitor():
    integ, caps, _, _ = ladder_ratios.scaled_ladder()
    x, index = ladder_ratios.response(integ, caps, [1.0])
    base = abs(x[0, index["V5"]])
    for c in caps:
        if c["name"] == "CIN":
            c["value"] *= 2
    x, index = ladder_ratios.response(integ, caps, [1.0])
    assert math.isclose(abs(x[0, index["V5"]]) / base, 2.0, rel_tol=1e-3)
