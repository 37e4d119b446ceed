# ============================================================================
# test_array_ratios.py  --  ladder flatness from array capacitances
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

from measure import array_ratios
from measure.waveform import MeasureError
from scripts import ladder_ratios

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^XC(\w+)_([pn])[uf] (\S+) (\S+) cap_cmim")
UNIT_F = 250e-15
DESIGN_FLATNESS_DB = 0.512


def design_halves(scale=None):
    units = array_ratios.design_units()
    scale = scale or {}
    return {(name, half): units[name] * UNIT_F * scale.get((name, half), 1.0)
            for name, half, _, _ in array_ratios.branch_table()}


def table_of(halves, strays=()):
    nets = {(name, half): (top, bottom)
            for name, half, top, bottom in array_ratios.branch_table()}
    table = {nets[key]: value for key, value in halves.items()}
    table.update(strays)
    return table


def fake_array(path, halves, cross=None):
    """cap_array of ideal capacitors; cross puts one branch half on the other line."""
    ports = []
    for _, _, top, bottom in array_ratios.branch_table():
        for net in (top, bottom):
            if net not in ports:
                ports.append(net)
    ports.append("vss")
    lines = [f".subckt cap_array {' '.join(ports[:10])}",
             f"+ {' '.join(ports[10:])}"]
    for index, (name, half, top, bottom) in enumerate(array_ratios.branch_table()):
        if (name, half) == cross:
            bottom = bottom[:-1] + array_ratios.OPPOSITE[bottom[-1]]
        lines.append(f"c{index} {top} {bottom} {halves[(name, half)]:.6e}")
        lines.append(f"cs{index} {bottom} vss 20f")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_design_values_give_the_design_flatness():
    found = array_ratios.figures(design_halves())
    assert found["flatness_db"] == pytest.approx(DESIGN_FLATNESS_DB, abs=0.005)
    assert found["attenuation_300_db"] == pytest.approx(33.21, abs=0.05)
    assert found["ratio_error_pct"] < 1e-9
    assert found["unit_ff"] == pytest.approx(250.0, rel=1e-9)


def test_common_scale_leaves_the_figures():
    doubled = {key: 2 * value for key, value in design_halves().items()}
    found = array_ratios.figures(doubled)
    assert found["flatness_db"] == pytest.approx(DESIGN_FLATNESS_DB, abs=0.005)
    assert found["unit_ff"] == pytest.approx(500.0, rel=1e-9)


def test_doubled_integrating_capacitor_spoils_the_flatness():
    halves = design_halves({("CA_V3", "p"): 2.0, ("CA_V3", "n"): 2.0})
    found = array_ratios.figures(halves)
    assert found["flatness_db"] > 3.0
    assert found["ratio_error_pct"] == pytest.approx(50.0, rel=1e-6)


def test_one_half_moves_the_ladder_by_half_as_much():
    one = array_ratios.figures(design_halves({("CQ12", "p"): 1.02}))
    both = array_ratios.figures(design_halves({("CQ12", "p"): 1.01, ("CQ12", "n"): 1.01}))
    assert one["flatness_db"] == pytest.approx(both["flatness_db"], abs=1e-9)
    assert one["half_mismatch_pct"] == pytest.approx(2.0, rel=1e-6)
    assert both["half_mismatch_pct"] < 1e-9


# ----------------------------------------------------------------------------
# Worst of several, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.003, 1.001), (1.001, 1.003)])
def test_worst_ratio_and_half_in_both_orders(first, second):
    halves = design_halves({("CIN", "p"): first, ("CIN", "n"): first,
                            ("CQ54", "p"): second, ("CQ54", "n"): second * 1.002})
    found = array_ratios.figures(halves)
    assert found["ratio_error_pct"] == pytest.approx(
        max(first, second * 1.001) * 100 - 100, rel=1e-3)
    assert found["half_mismatch_pct"] == pytest.approx(100 / 1.002 * 0.002, rel=1e-3)


@pytest.mark.parametrize("first, second", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_largest_stray_in_both_orders(first, second):
    table = table_of(design_halves(), {("v1_sump", "i2_outp"): first,
                                        ("v3_sumn", "i4_outn"): second,
                                        ("v1_topp", "i2_outp"): 9e-15})
    assert array_ratios.stray_to_outputs(table) == pytest.approx(3e-15)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_branch_fails():
    table = table_of(design_halves())
    del table[("v1_sumn", "v3_outp")]
    with pytest.raises(MeasureError, match="CC31 half n"):
        array_ratios.branch_capacitances(table)


def test_negative_branch_fails():
    table = table_of(design_halves())
    table[("v5_topp", "cd5_botp")] = -250e-15
    with pytest.raises(MeasureError, match="not positive"):
        array_ratios.branch_capacitances(table)


@pytest.mark.parametrize("text, message", [
    ("", "no capacitance lines"),
    ("cap v1_sump v1_outp\n", "unread"),
    ("cap v1_sump v1_outp abc\n", "not a number"),
    ("cap v1_sump v1_outp nan\n", "not finite"),
    ("cap v1_sump v1_outp 1e-13\ncap v1_sump v1_outp 1e-13\n", "twice"),
])
def test_garbled_printout_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        array_ratios.read_capacitances(text)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no header"):
        array_ratios.main(["--header", str(tmp_path / "none.lib"),
                           "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)])


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nc1 a b 1p\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit cap_array"):
        array_ratios.subckt_ports(netlist)


# ----------------------------------------------------------------------------
# p/n balance of the wiring
# ----------------------------------------------------------------------------

def wiring_netlist(path, couplings):
    """Extracted-style cap_array: the ports, two units and the given wiring."""
    ports = []
    for _, _, top, bottom in array_ratios.branch_table():
        for net in (top, bottom):
            if net not in ports:
                ports.append(net)
    lines = [f".subckt cap_array {' '.join(ports[:20])}", f"+ {' '.join(ports[20:])} vss",
             "X0 v1_sump v1_outp cap_cmim l=12.855u w=12.855u",
             "X1 v1_sumn v1_outn cap_cmim l=12.855u w=12.855u"]
    lines += [f"Cw{index} {first} {second} {value}"
              for index, (first, second, value) in enumerate(couplings)]
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


BALANCED = [("v1_sump", "vss", "120f"), ("v1_sumn", "vss", "120f"),
            ("v1_outp", "v3_outn", "50f"), ("v1_outn", "v3_outp", "50f"),
            ("v1_sump", "v1_sumn", "30f")]


def test_balanced_wiring_reads_zero(tmp_path):
    ports, table = array_ratios.wiring_capacitances(wiring_netlist(tmp_path / "a.spice", BALANCED))
    worst = array_ratios.pn_asymmetry(ports, table)
    assert worst["all"][0] == 0.0
    assert worst["sum_top"][0] == 0.0
    assert worst["sum_top"][1] == ("v1_sumn", "vss")
    assert table[("v1_sump", "vss")] == pytest.approx(120e-15)


@pytest.mark.parametrize("planted, pair, mirrored", [
    (("v1_sump", "v5_sumn"), ("v1_sump", "v5_sumn"), ("v1_sumn", "v5_sump")),
    (("v1_sumn", "v5_sump"), ("v1_sumn", "v5_sump"), ("v1_sump", "v5_sumn")),
])
def test_planted_coupling_on_one_half(tmp_path, planted, pair, mirrored):
    netlist = wiring_netlist(tmp_path / "a.spice", BALANCED + [(*planted, "23.9f")])
    worst = array_ratios.pn_asymmetry(*array_ratios.wiring_capacitances(netlist))
    value, found, twin_pair, here, there = worst["sum_top"]
    assert value == pytest.approx(23.9e-15)
    assert (found, twin_pair) == (pair, mirrored)
    assert (here, there) == (pytest.approx(23.9e-15), 0.0)
    assert worst["all"][0] == pytest.approx(23.9e-15)


@pytest.mark.parametrize("ground_p, ground_n, outputs_p, outputs_n, larger, smaller", [
    ("104.5f", "140.2f", "218.1f", "183.8f", "i2_sumn", "i2_sump"),
    ("140.2f", "104.5f", "183.8f", "218.1f", "i2_sump", "i2_sumn"),
])
def test_worst_of_every_pair_and_of_the_sensitive_ones(tmp_path, ground_p, ground_n, outputs_p,
                                                       outputs_n, larger, smaller):
    netlist = wiring_netlist(tmp_path / "a.spice", [
        ("i2_sump", "vss", ground_p), ("i2_sumn", "vss", ground_n),
        ("v1_outp", "v3_outn", outputs_p), ("v1_outn", "v3_outp", outputs_n),
        ("v3_sumn", "v5_topp", "21.3f"), ("v3_sump", "v5_topn", "20.3f")])
    worst = array_ratios.pn_asymmetry(*array_ratios.wiring_capacitances(netlist))
    value, pair, mirrored, here, there = worst["sum_top"]
    assert value == pytest.approx(35.7e-15)
    assert (pair, mirrored) == ((larger, "vss"), (smaller, "vss"))
    assert (here, there) == (pytest.approx(140.2e-15), pytest.approx(104.5e-15))
    assert worst["all"] == worst["sum_top"]


def test_output_pair_is_worst_when_larger(tmp_path):
    netlist = wiring_netlist(tmp_path / "a.spice", [
        ("v1_outp", "v3_outn", "60f"), ("v1_outn", "v3_outp", "20f"),
        ("v3_sumn", "v5_topp", "21.3f"), ("v3_sump", "v5_topn", "20.3f")])
    worst = array_ratios.pn_asymmetry(*array_ratios.wiring_capacitances(netlist))
    assert worst["all"][0] == pytest.approx(40e-15)
    assert worst["all"][1] == ("v1_outp", "v3_outn")
    assert worst["sum_top"][0] == pytest.approx(1e-15)
    assert worst["sum_top"][1] == ("v3_sumn", "v5_topp")


def test_couplings_add_and_values_take_suffixes(tmp_path):
    netlist = wiring_netlist(tmp_path / "a.spice", [
        ("v1_sump", "vss", "1e-13"), ("vss", "v1_sump", "0.02p"), ("v1_sumn", "vss", "110f")])
    ports, table = array_ratios.wiring_capacitances(netlist)
    assert table[("v1_sump", "vss")] == pytest.approx(120e-15)
    worst = array_ratios.pn_asymmetry(ports, table)
    assert worst["sum_top"][0] == pytest.approx(10e-15)
    lines = array_ratios.asymmetry_lines(worst)
    assert "pn_asymmetry_sum_top_ff = 10" in lines
    assert "pn_asymmetry_sum_top_pair: v1_sump vss 120 fF against v1_sumn vss 110 fF" in lines


def test_wiring_is_read_through_an_include(tmp_path):
    array = wiring_netlist(tmp_path / "array.spice", BALANCED + [("v3_sump", "v5_sumn", "2f")])
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{array}"\n')
    worst = array_ratios.pn_asymmetry(*array_ratios.wiring_capacitances(cells))
    assert worst["sum_top"][0] == pytest.approx(2e-15)


@pytest.mark.parametrize("coupling, message", [
    (("v1_sump", "vss", "abc"), "unread value"),
    (("v1_sump", "vss", "1e400"), "not finite"),
    (("v1_sump", "vss", "-2f"), "negative"),
    (("v1_sump", "inner_node", "2f"), "not a port"),
])
def test_garbled_wiring_fails(tmp_path, coupling, message):
    netlist = wiring_netlist(tmp_path / "a.spice", BALANCED + [coupling])
    with pytest.raises(MeasureError, match=message):
        array_ratios.wiring_capacitances(netlist)


def test_capacitor_line_with_extra_fields_fails(tmp_path):
    netlist = wiring_netlist(tmp_path / "a.spice", BALANCED)
    netlist.write_text(netlist.read_text().replace(".ends", "Cw9 v1_sump vss 2f m=2\n.ends"))
    with pytest.raises(MeasureError, match="unread capacitor line"):
        array_ratios.wiring_capacitances(netlist)


def test_unextracted_array_fails(tmp_path):
    netlist = wiring_netlist(tmp_path / "a.spice", [])
    with pytest.raises(MeasureError, match="no wiring capacitors"):
        array_ratios.wiring_capacitances(netlist)


def test_missing_array_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        array_ratios.wiring_capacitances(tmp_path / "none.spice")


def test_net_without_twin_fails(tmp_path):
    netlist = tmp_path / "a.spice"
    netlist.write_text(".subckt cap_array v1_sump v1_sumn clk vss\n"
                       "C0 v1_sump clk 1f\nC1 v1_sumn clk 1f\n.ends\n")
    ports, table = array_ratios.wiring_capacitances(netlist)
    with pytest.raises(MeasureError, match="clk has no p/n twin"):
        array_ratios.pn_asymmetry(ports, table)


def test_wiring_without_a_sensitive_net_fails(tmp_path):
    netlist = wiring_netlist(tmp_path / "a.spice", [("v1_outp", "vss", "2f")])
    with pytest.raises(MeasureError, match="sum_top"):
        array_ratios.pn_asymmetry(*array_ratios.wiring_capacitances(netlist))


# ----------------------------------------------------------------------------
# Whole run in ngspice
# ----------------------------------------------------------------------------

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")


@needs_ngspice
def test_ngspice_reads_the_design_back(tmp_path, capsys):
    header = tmp_path / "header.lib"
    header.write_text("* no models needed\n")
    fake_array(tmp_path / "cap_array.spice", design_halves())
    array_ratios.main(["--header", str(header), "--netlist", str(tmp_path / "cap_array.spice"),
                       "--dir", str(tmp_path / "run")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["flatness_db"]) == pytest.approx(DESIGN_FLATNESS_DB, abs=0.005)
    assert float(printed["unit_ff"]) == pytest.approx(250.0, rel=1e-4)
    assert float(printed["stray_to_outputs_ff"]) < 1e-3
    assert float(printed["pn_asymmetry_ff"]) == 0.0
    assert float(printed["pn_asymmetry_sum_top_ff"]) == 0.0


@needs_ngspice
def test_ngspice_run_prints_a_planted_asymmetry(tmp_path, capsys):
    header = tmp_path / "header.lib"
    header.write_text("* no models needed\n")
    netlist = tmp_path / "cap_array.spice"
    fake_array(netlist, design_halves())
    netlist.write_text(netlist.read_text().replace(
        ".ends", "cw1 v1_sump v5_sumn 23.9f\ncw2 i2_sumn vss 140.2f\ncw3 i2_sump vss 104.5f\n.ends"))
    array_ratios.main(["--header", str(header), "--netlist", str(netlist),
                       "--dir", str(tmp_path / "run")])
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["pn_asymmetry_ff"]) == pytest.approx(35.7, rel=1e-6)
    assert float(printed["pn_asymmetry_sum_top_ff"]) == pytest.approx(35.7, rel=1e-6)
    assert "pn_asymmetry_pair: i2_sumn vss 140.2 fF against i2_sump vss 104.5 fF" in lines


@needs_ngspice
def test_ngspice_finds_a_half_on_the_wrong_line(tmp_path):
    header = tmp_path / "header.lib"
    header.write_text("* no models needed\n")
    fake_array(tmp_path / "cap_array.spice", design_halves(), cross=("CC13", "p"))
    with pytest.raises(MeasureError, match="CC13 half p"):
        array_ratios.main(["--header", str(header),
                           "--netlist", str(tmp_path / "cap_array.spice"),
                           "--dir", str(tmp_path / "run")])


def test_branch_nets_follow_the_ladder_netlist():
    # spot checks against spice/ladder.spice and xschem/cap_array.sch
    nets = {(name, half): (top, bottom)
            for name, half, top, bottom in array_ratios.branch_table()}
    assert nets[("CA_V5", "n")] == ("v5_sumn", "v5_outn")
    assert nets[("CC31", "p")] == ("v1_sump", "v3_outn")
    assert nets[("CC53", "n")] == ("v3_sumn", "v5_outp")
    assert nets[("CQ45", "p")] == ("i4_topp", "cq45_botp")
    assert len(nets) == 2 * (len(ladder_ratios.NODES) + len(ladder_ratios.branches()))


def test_branch_nets_match_every_schematic_device():
    netlist = ROOT / "build" / "netlist" / "cap_array.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make netlist first")
    nets = {(name.lower(), half): (top, bottom)
            for name, half, top, bottom in array_ratios.branch_table()}
    seen = set()
    for line in netlist.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name, half, top, bottom = match.groups()
            assert nets[(name, half)] == (top, bottom), line
            seen.add((name, half))
    assert seen == set(nets)


def test_ports_are_found_through_an_include(tmp_path):
    array = tmp_path / "array.spice"
    array.write_text(".subckt cap_array a b vss\nc1 a b 1p\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{array}"\n.subckt ota a b\n.ends\n')
    assert array_ratios.subckt_ports(cells) == ["a", "b", "vss"]
    cells.write_text("* cells\n.subckt ota a b\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit cap_array"):
        array_ratios.subckt_ports(cells)
