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
TWIN = ROOT / "block" / "twin" / "mi_incprio16.v"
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


def compare(netlist, run, cells=CELLS):
    """The bench's final line on `netlist` against the model, as (verdict, vectors, mismatches).
    Of our cells' models only those of `cells` are compiled with it."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH")
    sources = [BENCH, MODEL, netlist, *(ROOT / "verilog" / f"{cell}.v" for cell in cells), *_kit_models()]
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


def patched(netlist, patch, run):
    """A copy of `netlist` under `run` with the deliberate bug of `patch` applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch must be on PATH")
    relative = netlist.relative_to(ROOT)
    (run / relative.parent).mkdir(parents=True)
    shutil.copy(netlist, run / relative)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], capture_output=True, text=True, cwd=run)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return run / relative


def test_comparison_sees_a_wrong_netlist(tmp_path):
    wrong = patched(NETLIST, CASES / "maj1_true_operand.patch", tmp_path)
    verdict, vectors, mismatches, output = compare(wrong, tmp_path)
    assert verdict == "FAIL" and vectors == VECTORS and mismatches > 0, output


# Kit twin, compiled without our cells' models so that an mi_ instance cannot link

def test_twin_matches_the_model(tmp_path):
    verdict, vectors, mismatches, output = compare(TWIN, tmp_path, cells=[])
    assert (verdict, vectors, mismatches) == ("PASS", VECTORS, 0), output


def test_comparison_sees_a_wrong_twin(tmp_path):
    wrong = patched(TWIN, CASES / "twin_maj1_without_inverter.patch", tmp_path)
    verdict, vectors, mismatches, output = compare(wrong, tmp_path, cells=[])
    assert verdict == "FAIL" and vectors == VECTORS and mismatches > 0, output
