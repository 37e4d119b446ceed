# ============================================================================
# test_decoder_unit.py  --  decoder unit testbench and the window fault
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "decoder_window.patch"
COMMAND = ("iverilog -g2012 -o $DIR/unit.vvp rtl/ctcss_decoder.sv benches/logic/decoder_unit.sv"
           " && vvp -n $DIR/unit.vvp")


def copy_sources(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tree / "benches" / "logic")
    return tree


def apply_patch(tree, patch):
    # Keep git from finding a repository above the copy.
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tree.parent)}
    subprocess.run(["git", "apply", str(patch)], cwd=tree, env=env, check=True)


def failures(tree):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    out = tree.parent / "build"
    out.mkdir(exist_ok=True)
    result = subprocess.run(["bash", "-c", COMMAND], cwd=tree, env={**os.environ, "DIR": str(out)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


def test_every_standard_tone_is_named(tmp_path):
    count, printout = failures(copy_sources(tmp_path))
    assert count == 0, printout


def test_moved_window_is_found(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    tree = copy_sources(tmp_path)
    apply_patch(tree, FAULT)
    count, printout = failures(tree)
    assert count > 0, printout
    assert "100.000 Hz (tone 13) not named" in printout
