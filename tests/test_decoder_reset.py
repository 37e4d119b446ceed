# ============================================================================
# test_decoder_reset.py  --  decoder reset test and its planted fault
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "reset_unknown.patch"
COMMAND = ("iverilog -g2012 -o $DIR/reset.vvp rtl/ctcss_decoder.sv benches/logic/reset_test.sv"
           " && vvp -n $DIR/reset.vvp")


def copy_sources(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tree / "benches" / "logic")
    return tree


def apply_patch(tree, patch):
    # Keep git from finding a repository above the copy.
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tree.parent)}
    subprocess.run(["git", "apply", str(patch)], cwd=tree, env=env, check=True)


def run(tree):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    out = tree.parent / "build"
    out.mkdir(exist_ok=True)
    return subprocess.run(["bash", "-c", COMMAND], cwd=tree, env={**os.environ, "DIR": str(out)},
                          capture_output=True, text=True)


def unknowns(result):
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    match = re.fullmatch(r"reset_unknowns = (\d+)", lines[0])
    assert match, result.stdout
    return int(match.group(1))


def test_clean_decoder_leaves_no_unknown_output(tmp_path):
    assert unknowns(run(copy_sources(tmp_path))) == 0


def test_missing_code_reset_is_found(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    tree = copy_sources(tmp_path)
    apply_patch(tree, FAULT)
    assert unknowns(run(tree)) > 0


def test_missing_source_fails_the_command(tmp_path):
    tree = copy_sources(tmp_path)
    (tree / "rtl" / "ctcss_decoder.sv").unlink()
    assert run(tree).returncode != 0
