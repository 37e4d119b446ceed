# ============================================================================
# test_ladder.py  --  ladder ratios and the capacitor array schematic
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cap_array_sch  # noqa: E402
import ladder_ratios  # noqa: E402


def test_committed_array_matches_ratios():
    committed = (ROOT / "xschem" / "cap_array.sch").read_text()
    assert committed == cap_array_sch.schematic()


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
