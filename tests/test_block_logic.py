import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BENCH = CASES / "mi_incprio16_tb.v"
MODEL = ROOT / "block" / "mi_incprio16_model.v"
NETLIST = ROOT / "block" / "mi_incprio16.v"
CELLS = ["mi_majb_1", "mi_incb_1", "mi_prio_1", "mi_gp_1"]

# 512 slice vectors, then 26 words at inc = 0 and 1
VECTORS = 512 + 2 * 26
FINAL = re.compile(r"(PASS|FAIL) (\d+) vectors, (\d+) mismatches")
TIMEOUT = 60


def _kit_models():
    base = os.environ.get("PDK_ROOT")
    if not base:
        pytest.fail("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = Path(base) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def compare(netlist, run):
    """The bench's final line on `netlist` against the model, as (verdict, vectors, mismatches)."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH")
    sources = [BENCH, MODEL, netlist, *(ROOT / "verilog" / f"{cell}.v" for cell in CELLS), *_kit_models()]
    for source in sources:
        if not source.is_file():
            pytest.fail(f"{source} is missing")

    # The kit's cells need their UDPs from primitives.v, and its FUNCTIONAL flops take
    # `UNIT_DELAY, so both are given even though the block holds no flop.
    binary = run / "mi_incprio16_tb.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                               "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT, cwd=run)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    result = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True,
                            timeout=TIMEOUT, cwd=run)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.strip().splitlines()
    final = FINAL.fullmatch(lines[-1]) if lines else None
    if final is None:
        pytest.fail(f"the bench printed no final line\n{result.stdout}{result.stderr}")
    return final[1], int(final[2]), int(final[3]), result.stdout


def test_netlist_matches_the_model(tmp_path):
    verdict, vectors, mismatches, output = compare(NETLIST, tmp_path)
    assert (verdict, vectors, mismatches) == ("PASS", VECTORS, 0), output


def test_comparison_sees_a_wrong_netlist(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch must be on PATH")
    (tmp_path / "block").mkdir()
    shutil.copy(NETLIST, tmp_path / "block")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "maj1_true_operand.patch")],
                             capture_output=True, text=True, cwd=tmp_path)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    verdict, vectors, mismatches, output = compare(tmp_path / "block" / "mi_incprio16.v", tmp_path)
    assert verdict == "FAIL" and vectors == VECTORS and mismatches > 0, output
