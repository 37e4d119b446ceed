# ============================================================================
# test_standin.py  --  model headers of the stand-in runs
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import pytest

import standin

CORNERS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs"},
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
]


def test_samples_take_the_mismatch_sections_and_their_own_seed():
    samples = standin.sample_corners(CORNERS, 3)
    assert [sample["name"] for sample in samples] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    text = standin.header(samples[2], "reltol=1e-3")
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "dio_tt\n" in text
    assert ".option seed=3 reltol=1e-3" in text
    assert ".param vdd=1.2" in text


def test_nominal_corner_has_no_mismatch_and_no_seed():
    text = standin.header(CORNERS[0], "reltol=1e-3")
    assert "mismatch" not in text and "seed" not in text
    assert "mos_ss\n" in text and "res_wcs\n" in text and ".temp -20" in text


def test_samples_run_at_each_named_corner_in_order():
    samples = standin.sample_corners(CORNERS, 2, ["tt", "ss_cold"])
    assert [sample["name"] for sample in samples] == ["tt_sample_1", "tt_sample_2", "ss_cold_sample_1", "ss_cold_sample_2"]
    text = standin.header(samples[3], "reltol=1e-3")
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and ".option seed=2 " in text
    assert ".temp -20" in text and ".param vdd=1.08" in text


def test_sample_count_and_corners_come_from_the_limits():
    _, _, _, samples = standin.configuration()
    assert samples == {"supply_ripple": (4, ["tt", "ss_cold", "ff_hot"])}


def test_samples_need_a_typical_corner():
    with pytest.raises(SystemExit):
        standin.sample_corners(CORNERS[:1], 2)


def test_samples_need_each_named_corner():
    with pytest.raises(SystemExit):
        standin.sample_corners(CORNERS, 2, ["tt", "ff_hot"])
