# ============================================================================
# test_decoder.py  --  decoder testbenches and their planted faults
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT          = Path(__file__).resolve().parents[1]
RESET_FAULT   = ROOT / "tests" / "faults" / "reset_unknown.patch"
WINDOW_FAULT  = ROOT / "tests" / "faults" / "decoder_window.patch"
RESET_COMMAND = ("iverilog -g2012 -o $DIR/reset.vvp rtl/ctcss_decoder.sv benches/logic/reset_test.sv"
                 " && vvp -n $DIR/reset.vvp")
UNIT_COMMAND  = ("iverilog -g2012 -o $DIR/unit.vvp rtl/ctcss_decoder.sv benches/logic/decoder_unit.sv"
                 " && vvp -n $DIR/unit.vvp")


def copy_sources(tmp_path, patch=None):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tree / "benches" / "logic")
    if patch:
        assert patch.read_text().startswith("Deliberate test bug")
        # Keep git from finding a repository above the copy.
        env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tree.parent)}
        subprocess.run(["git", "apply", str(patch)], cwd=tree, env=env, check=True)
    return tree


def run(tree, command):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    out = tree.parent / "build"
    out.mkdir(exist_ok=True)
    return subprocess.run(["bash", "-c", command], cwd=tree, env={**os.environ, "DIR": str(out)},
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def unknowns(result):
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    match = re.fullmatch(r"reset_unknowns = (\d+)", lines[0])
    assert match, result.stdout
    return int(match.group(1))


def test_clean_decoder_leaves_no_unknown_output(tmp_path):
    assert unknowns(run(copy_sources(tmp_path), RESET_COMMAND)) == 0


def test_missing_code_reset_is_found(tmp_path):
    assert unknowns(run(copy_sources(tmp_path, RESET_FAULT), RESET_COMMAND)) > 0


def test_missing_source_fails_the_command(tmp_path):
    tree = copy_sources(tmp_path)
    (tree / "rtl" / "ctcss_decoder.sv").unlink()
    assert run(tree, RESET_COMMAND).returncode != 0


# ----------------------------------------------------------------------------
# Unit testbench with ideal tones
# ----------------------------------------------------------------------------

def failures(tree):
    result = run(tree, UNIT_COMMAND)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


def test_every_standard_tone_is_named(tmp_path):
    count, printout = failures(copy_sources(tmp_path))
    assert count == 0, printout


def test_moved_window_is_found(tmp_path):
    count, printout = failures(copy_sources(tmp_path, WINDOW_FAULT))
    assert count > 0, printout
    assert "100.000 Hz (tone 13) not named" in printout
