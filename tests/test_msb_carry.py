import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mirrorcarrysizer import cli, extract
from mirrorcarrysizer.block import RESULTS, census, msb_carry
from mirrorcarrysizer.characterise import session, settings
from mirrorcarrysizer.characterise.settings import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "msb_carry"
REPORT = CASES / "sta_tt.rpt"
SPICE_LOG = CASES / "ngspice_tt.txt"
SLEW, LOAD = 0.0531329, 0.00887357


@pytest.fixture
def corner():
    return settings.load(ROOT).corners["tt"]


def _report(old, new, count=1):
    text = REPORT.read_text()
    assert text.count(old) >= count
    return text.replace(old, new, count)


# OpenSTA report

def test_report_of_the_routed_block():
    arrivals = msb_carry.parse_sta(REPORT.read_text(), SLEW)
    assert (arrivals.rise, arrivals.fall) == (4.0398, 2.2281)


def test_arrival_is_the_sum_of_the_stages():
    """The report's own rows add up to its arrival, bit by bit."""
    for edge in msb_carry.EDGES:
        section = REPORT.read_text().split(f"msb_carry.tcl: edge {edge}")[1].split("msb_carry.tcl: edge")[0]
        rows = [msb_carry.ROW.match(line) for line in section.splitlines()]
        delays = [float(row["delay"]) for row in rows if row]
        assert sum(delays) == pytest.approx(msb_carry.parse_sta(REPORT.read_text(), SLEW)[edge], abs=1e-3)


def test_inc_starts_at_the_reference_slew_and_zero():
    # the block's SDC would give buf_2's slew and a 1.6 ns input delay
    slewed = _report("   0.0062    0.0531    0.0000    0.0000 ^ inc (in)",
                     "   0.0062    0.0825    0.0000    0.0000 ^ inc (in)")
    with pytest.raises(msb_carry.MsbCarryError, match="slew 0.0825 ns .* not the reference slew"):
        msb_carry.parse_sta(slewed, SLEW)
    delayed = _report("   0.0062    0.0531    0.0000    0.0000 v inc (in)",
                      "   0.0062    0.0531    0.0000    1.6000 v inc (in)")
    with pytest.raises(msb_carry.MsbCarryError, match="arrival 1.6000 ns"):
        msb_carry.parse_sta(delayed, SLEW)


def test_slew_just_past_the_tolerance():
    text = _report("0.0531    0.0000    0.0000 ^ inc (in)", "0.0533    0.0000    0.0000 ^ inc (in)")
    with pytest.raises(msb_carry.MsbCarryError, match="reference slew"):
        msb_carry.parse_sta(text, SLEW)
    assert msb_carry.parse_sta(REPORT.read_text(), 0.05319).rise == 4.0398


@pytest.mark.parametrize("old, new, message", [
    ("msb_carry.tcl: edge fall", "msb_carry.tcl: edge fell", "no section for the fall edge"),
    ("4.0398   data arrival time", "", "one data arrival time"),
    ("4.0398 ^ cout (out)", "4.0398 v cout (out)", "does not rise at both"),
    ("4.0398 ^ cout (out)", "4.0399 ^ cout (out)", "not the report's data arrival time"),
    ("Startpoint: inc (input port)", "No paths found.", "no rise path"),
])
def test_garbled_report(old, new, message):
    with pytest.raises(msb_carry.MsbCarryError, match=message):
        msb_carry.parse_sta(_report(old, new), SLEW)


def test_empty_report():
    with pytest.raises(msb_carry.MsbCarryError, match="no section on the SPEF's annotation"):
        msb_carry.parse_sta("", SLEW)
    with pytest.raises(msb_carry.MsbCarryError, match="no section for the rise edge"):
        msb_carry.parse_sta(REPORT.read_text().split("msb_carry.tcl: edge rise")[0], SLEW)


def test_annotation_of_the_path():
    text = _report("Found 9 unannotated drivers.\n", "Found 10 unannotated drivers.\n inc2/CO\n")
    with pytest.raises(msb_carry.MsbCarryError, match="driven by inc2/CO on the rise path unannotated"):
        msb_carry.parse_sta(text, SLEW)
    partly = _report("Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n inc\n")
    with pytest.raises(msb_carry.MsbCarryError, match="driven by inc on the rise path"):
        msb_carry.parse_sta(partly, SLEW)


@pytest.mark.parametrize("old, new, message", [
    ("msb_carry.tcl: annotation\n", "", "no section on the SPEF's annotation"),
    ("Found 9 unannotated drivers.", "Found 10 unannotated drivers.", "counts 10 unannotated drivers and lists 9"),
    ("Found 0 partially unannotated drivers.\n", "", "does not count the unannotated"),
])
def test_garbled_annotation(old, new, message):
    with pytest.raises(msb_carry.MsbCarryError, match=message):
        msb_carry.parse_sta(_report(old, new), SLEW)


def test_spef_of_one_net(tmp_path):
    """A SPEF cut down to its first net is read without a word, and must still fail."""
    routed = ROOT / RESULTS
    if not (routed / "6_final.spef").is_file():
        pytest.fail("run make block first")
    spef = (routed / "6_final.spef").read_text()
    first = spef.index("*D_NET")
    (tmp_path / "6_final.spef").write_text(spef[:spef.index("*END", first) + 4] + "\n")
    shutil.copy(routed / "6_final.v", tmp_path)
    liberty = msb_carry.liberty_files(settings.load(ROOT).corners["tt"])
    report = msb_carry.run_sta(tmp_path, "mi_incprio16", liberty, SLEW, LOAD, tmp_path / "sta.log")
    with pytest.raises(msb_carry.MsbCarryError, match="unannotated"):
        msb_carry.parse_sta(report, SLEW)


@pytest.mark.parametrize("missing", ["6_final.v", "6_final.spef"])
def test_routed_block_without(missing, tmp_path):
    for name in ("6_final.v", "6_final.spef"):
        if name != missing:
            (tmp_path / name).write_text("\n")
    with pytest.raises(msb_carry.MsbCarryError, match=f"no {missing}"):
        msb_carry.run_sta(tmp_path, "mi_incprio16", [], SLEW, LOAD, tmp_path / "sta.log")


# ngspice log

def test_log_of_the_routed_block():
    arrivals = msb_carry.parse_spice(SPICE_LOG)
    assert arrivals.rise == pytest.approx(4.0949, abs=1e-4)
    assert arrivals.fall == pytest.approx(2.2158, abs=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("rise_ns             =  4.094947e-09", "rise_ns             =  nan", "no positive rise_ns"),
    ("fall_ns             =  2.215818e-09", "", "no positive fall_ns"),
    ("Using KLU", "Error: unknown subckt: xblock.x1", "ngspice failed: Error: unknown subckt"),
])
def test_garbled_log(old, new, message, tmp_path):
    text = SPICE_LOG.read_text()
    assert old in text
    (tmp_path / "ngspice.log").write_text(text.replace(old, new))
    with pytest.raises(msb_carry.MsbCarryError, match=message):
        msb_carry.parse_spice(tmp_path / "ngspice.log")


def test_missing_log(tmp_path):
    with pytest.raises(msb_carry.MsbCarryError, match="no ngspice log"):
        msb_carry.parse_spice(tmp_path / "ngspice.log")


# The error of each edge

def test_error_by_hand():
    sta, spice = msb_carry.Arrivals(4.4, 1.8), msb_carry.Arrivals(4.0, 2.0)
    assert msb_carry.error_pct(sta, spice) == pytest.approx({"rise": 10.0, "fall": 10.0})


def test_figures_agree_within_the_limit():
    error = msb_carry.error_pct(msb_carry.parse_sta(REPORT.read_text(), SLEW), msb_carry.parse_spice(SPICE_LOG))
    assert error["rise"] < 10 and error["fall"] < 10


def test_swapped_edges_miss_far(tmp_path):
    """A copy whose OpenSTA arrivals trade edges misses by far more than 10% on both."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "mirrorcarrysizer", copy / "mirrorcarrysizer")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "swapped_edges.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = ("from mirrorcarrysizer.block import msb_carry as m\n"
              f"sta = m.parse_sta(open({str(REPORT)!r}).read(), {SLEW})\n"
              f"error = m.error_pct(sta, m.parse_spice({str(SPICE_LOG)!r}))\n"
              "print(error['rise'], error['fall'])\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rise, fall = map(float, result.stdout.split())
    assert rise > 40 and fall > 40


# Deck and simulation

def test_inputs_of_the_routed_netlist(tmp_path):
    assert msb_carry.block_inputs(CASES / "chain.v") == {"a[0]", "a[1]", "inc", "x[0]"}
    with pytest.raises(msb_carry.MsbCarryError, match="no netlist"):
        msb_carry.block_inputs(tmp_path / "6_final.v")
    (tmp_path / "6_final.v").write_text("module m (a);\n input [1:0] a b;\nendmodule\n")
    with pytest.raises(msb_carry.MsbCarryError, match="not a plain name"):
        msb_carry.block_inputs(tmp_path / "6_final.v")
    (tmp_path / "6_final.v").write_text("module m (a);\n output a;\nendmodule\n")
    with pytest.raises(msb_carry.MsbCarryError, match="declares no input"):
        msb_carry.block_inputs(tmp_path / "6_final.v")


def _deck(corner, netlist, run):
    ports = msb_carry.top_ports(netlist.read_text(), "mi_incprio16")
    inputs = msb_carry.block_inputs(CASES / "chain.v")
    return msb_carry.deck("mi_incprio16", ports, inputs, corner, SLEW, LOAD, CASES / "header_tt.spice", netlist)


def test_deck_holds_inputs_and_leaves_outputs(corner, tmp_path):
    text = _deck(corner, CASES / "chain.spice", tmp_path)
    assert "vhigh_a_0 a[0] 0 {vdd}" in text and "vhigh_a_1 a[1] 0 {vdd}" in text
    assert "vlow_x_0 x[0] 0 0" in text
    assert " co 0 " not in text and "cload cout 0 8.87357f" in text
    ramp = SLEW / 0.6
    assert f"pwl(0 0 1.0n 0 {1.0 + ramp}n {{vdd}}" in text


def test_chain_of_two_buffers(corner, tmp_path):
    arrivals = msb_carry.simulate(_deck(corner, CASES / "chain.spice", tmp_path), tmp_path)
    assert 0 < arrivals.rise < 0.1 and 0 < arrivals.fall < 0.1


def test_output_that_never_crosses(corner, tmp_path):
    with pytest.raises(msb_carry.MsbCarryError, match="cout never crossed half the supply .*rise_ns failed"):
        msb_carry.simulate(_deck(corner, CASES / "stuck.spice", tmp_path), tmp_path)


def test_deck_without_its_cells(corner, tmp_path):
    netlist = tmp_path / "chain.spice"
    netlist.write_text(CASES.joinpath("chain.spice").read_text().replace(".subckt buffer", ".subckt buffet"))
    with pytest.raises(msb_carry.MsbCarryError, match="ngspice failed"):
        msb_carry.simulate(_deck(corner, netlist, tmp_path), tmp_path / "run")


def test_block_without_cout(corner):
    with pytest.raises(msb_carry.MsbCarryError, match="no port cout"):
        msb_carry.deck("mi_incprio16", ["VDD", "VSS", "inc", "a[0]"], {"inc", "a[0]"}, corner, SLEW, LOAD,
                       "header.spice", "block.spice")


def test_missing_gds(corner, tmp_path):
    with pytest.raises(msb_carry.MsbCarryError, match="no GDS"):
        msb_carry.measure_spice(tmp_path / "6_final.gds", "mi_incprio16", corner, SLEW, LOAD,
                                CASES / "header_tt.spice", "", tmp_path)


def test_header_of_another_corner(corner, tmp_path):
    session.check_header(CASES / "header_tt.spice", corner)
    hot = tmp_path / "header.spice"
    hot.write_text(CASES.joinpath("header_tt.spice").read_text().replace(".temp 25", ".temp 100"))
    with pytest.raises(CharacteriseError, match="no .temp 25"):
        session.check_header(hot, corner)
    low = tmp_path / "low.spice"
    low.write_text(CASES.joinpath("header_tt.spice").read_text().replace("vdd=1.8", "vdd=1.6"))
    with pytest.raises(CharacteriseError, match="no .param vdd=1.8"):
        session.check_header(low, corner)
    with pytest.raises(CharacteriseError, match="no SPICE header"):
        session.check_header(tmp_path / "none.spice", corner)


# Our cells put into the block's netlist

BLOCK = """\
.subckt mi_cell VNB VPB VGND VPWR A Y a_10_20#
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.65 l=0.15
X1 a_10_20# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X2 Y a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
.ends
.subckt top VDD VSS in out
X0 VSS VDD VSS VDD in out inner mi_cell
C0 inner out 0.01f
.ends
"""

CELLS = """\
.subckt mi_cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.65 l=0.15
X1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X2 Y p1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
Cw0 A Y 1e-16
.ends
"""


def test_splice_names_the_block_nodes():
    spliced = msb_carry.subcircuits(msb_carry.splice(BLOCK, CELLS, "top"))
    ports, body = spliced["mi_cell"]
    assert ports == ["VNB", "VPB", "VGND", "VPWR", "A", "Y", "p1"]
    assert "Cw0 A Y 1e-16" in body
    assert spliced["top"][1] == ["X0 VSS VDD VSS VDD in out inner mi_cell", "C0 inner out 0.01f"]


@pytest.mark.parametrize("old, new, message", [
    (".subckt mi_cell A", ".subckt mi_other A", "no .subckt mi_cell"),
    ("ps=2 w=0.65", "ps=2 w=0.42", "transistor 0 is"),
    ("X2 Y p1", "X2 A p1", "both"),
    ("Cw0 A Y 1e-16\n", "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.65 l=0.15\n",
     "3 transistors in the block and 4"),
])
def test_splice_refuses(old, new, message):
    assert old in CELLS
    with pytest.raises(msb_carry.MsbCarryError, match=message):
        msb_carry.splice(BLOCK, CELLS.replace(old, new), "top")


def test_garbled_subcircuits():
    with pytest.raises(msb_carry.MsbCarryError, match="has no .ends"):
        msb_carry.subcircuits(".subckt a x\nR1 x 0 1\n")
    with pytest.raises(msb_carry.MsbCarryError, match="without its .subckt"):
        msb_carry.subcircuits(".ends\n")


def test_command_names_an_unknown_corner(capsys):
    assert cli.main(["msb-carry", "--corner", "nokit", "--out", "build/msb_carry/nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_without_wiring_keeps_the_cells_capacitors():
    text = msb_carry.without_wiring(BLOCK.replace("X0 VSS", "C1 in VSS 1f\nX0 VSS") + CELLS, "top")
    top = msb_carry.subcircuits(text)["top"][1]
    assert top == ["X0 VSS VDD VSS VDD in out inner mi_cell"]
    assert "Cw0 A Y 1e-16" in msb_carry.subcircuits(text)["mi_cell"][1]


def test_report_without_wiring():
    bare = REPORT.read_text().replace("msb_carry.tcl: annotation", "msb_carry.tcl: unwired")
    bare = bare.split("msb_carry.tcl: unwired")[0] + "msb_carry.tcl: unwired\n" + bare.split("partially unannotated drivers.\n")[1]
    assert msb_carry.parse_sta(bare, SLEW, wiring=False).rise == 4.0398
    with pytest.raises(msb_carry.MsbCarryError, match="without wiring has read a SPEF"):
        msb_carry.parse_sta(REPORT.read_text(), SLEW, wiring=False)


def test_bench_names_every_cell_of_ours_in_the_block():
    config = tomllib.loads((ROOT / "signoff" / "mirrorcarry.toml").read_text())
    bench = [entry for entry in config["bench"] if entry["name"] == "msb_carry"]
    ours = {cell for cell in census.count(ROOT / census.REFERENCE) if cell.startswith(msb_carry.PREFIX)}
    assert len(bench) == 1 and set(bench[0]["cell"]) == ours


# The routed block

# The fall edge has sat close to the bound. With the block of stage 4a Magic's
# top-level capacitors added 0.134 ns at tt and the SPEF 0.066 ns, a ratio of
# 0.495, and it was a listed miss. The block routed with the redrawn mi_incb_1
# gives 0.239 and 0.183 ns, a ratio of 0.766.


@pytest.fixture(scope="module")
def routed_runs(tmp_path_factory):
    """ngspice on the routed block at tt with our cells as Magic extracts them
    inside it, spliced in, and spliced without the top cell's capacitors, and
    OpenSTA with and without the SPEF."""
    run = tmp_path_factory.mktemp("routed")
    gds = ROOT / RESULTS / "6_final.gds"
    cells = sorted((ROOT / msb_carry.EXTRACTED).glob("mi_*.spice"))
    if not gds.is_file() or len(cells) != 4:
        pytest.fail("run make block and make extract first")
    corner = settings.load(ROOT).corners["tt"]
    header = session.corner_header(corner, settings.load(ROOT).models, run / "header.spice")
    text = extract.extract(gds, "mi_incprio16", run, mode="pex").read_text()
    spliced = msb_carry.splice(text, msb_carry.cells_netlist(cells), "mi_incprio16")
    netlists = {"magic": text, "spliced": spliced, "unwired": msb_carry.without_wiring(spliced, "mi_incprio16")}
    inputs = msb_carry.block_inputs(gds.parent / "6_final.v")

    def simulate(name):
        path = run / f"{name}.spice"
        path.write_text(netlists[name])
        ports = msb_carry.top_ports(netlists[name], "mi_incprio16")
        deck = msb_carry.deck("mi_incprio16", ports, inputs, corner, SLEW, LOAD, header, path)
        return msb_carry.simulate(deck, run / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        spice = dict(zip(netlists, pool.map(simulate, netlists)))
    liberty = msb_carry.liberty_files(corner)
    sta = {wiring: msb_carry.parse_sta(msb_carry.run_sta(ROOT / RESULTS, "mi_incprio16", liberty, SLEW, LOAD,
                                                         run / f"sta_{wiring}.log", wiring), SLEW, wiring=wiring)
           for wiring in (True, False)}
    return spice, sta


def test_spliced_cells_against_magic_alone(routed_runs):
    spice, _ = routed_runs
    for edge in msb_carry.EDGES:
        assert spice["spliced"][edge] == pytest.approx(spice["magic"][edge], rel=0.02)


@pytest.mark.parametrize("edge", msb_carry.EDGES)
def test_wiring_share_within_a_factor_of_two(routed_runs, edge):
    spice, sta = routed_runs
    by_sta = sta[True][edge] - sta[False][edge]
    by_spice = spice["spliced"][edge] - spice["unwired"][edge]
    assert by_spice > 0 and 0.5 < by_sta / by_spice < 2, (by_sta, by_spice)
