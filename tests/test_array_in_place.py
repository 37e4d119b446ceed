# ============================================================================
# test_array_in_place.py  --  build stop for the schematic array
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import array_in_place  # noqa: E402

SCHEMATIC = """.subckt cap_array a b c vss
XCca_v1_pu a b cap_cmim w=12.855e-6 l=12.855e-6 m=10
XCca_v1_pf a b cap_cmim w=12.640e-6 l=12.640e-6 m=1
.ends
"""


def write_config(path, netlist):
    path.write_text('include = "x"\n[[cell]]\nname = "cap_array"\n'
                    f'netlist = "{netlist}"\n')


def test_the_project_simulates_the_extracted_array():
    assert array_in_place.problems(ROOT / "signoff" / "squelch.toml",
                                   ROOT / "build" / "netlist" / "cap_array.spice") == []


def test_config_without_the_extracted_netlist_stops(tmp_path):
    config, schematic = tmp_path / "a.toml", tmp_path / "s.spice"
    schematic.write_text(SCHEMATIC)
    write_config(config, "build/netlist/cap_array.spice")
    found = array_in_place.problems(config, schematic)
    assert len(found) == 1 and "would simulate the schematic" in found[0]

    config.write_text('include = "x"\n')
    assert array_in_place.problems(config, schematic)


def test_schematic_devices_are_counted_and_m_is_seen(tmp_path):
    schematic = tmp_path / "s.spice"
    schematic.write_text(SCHEMATIC)
    params = array_in_place.devices(schematic)
    assert len(params) == 2 and "m=10" in params[0]
