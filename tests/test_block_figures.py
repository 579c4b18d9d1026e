"""The routed blocks' figures in the README, worked out again from the DEF, the LEFs and our Liberty."""

import os
import re
from pathlib import Path

import pytest

from mirrorcarrysizer import liberty, tech
from mirrorcarrysizer.block import RESULTS, SYNTH_RESULTS, TWIN_RESULTS, readback
from mirrorcarrysizer.characterise.tables import lookup

REPO = Path(__file__).resolve().parents[1]
ROUTED = REPO / RESULTS
REPORT_LOG = REPO / "build/block/logs/sky130hd/mi_incprio16/base/6_report.log"
WORST_PATH = REPO / "build/block/worst_path.rpt"
LIBERTY = REPO / "lib/mirrorcarry__tt_025C_1v80.lib"
PLATFORM_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"

# OpenSTA's delay calculator works on an effective load a little under the net's total
TOLERANCE = 0.03


def _built(path, target="block"):
    if not path.exists():
        pytest.fail(f"{path} is missing, run `make {target}` first")
    return path


# Sizes and rows

def macro_sizes(paths):
    sizes = {}
    for path in paths:
        text = Path(path).read_text()
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
            if size is None:
                raise ValueError(f"{path}: macro {name} has no SIZE")
            sizes[name] = float(size.group(1)) * float(size.group(2))
    return sizes


def core_area(def_path):
    """Area of the box around every ROW of a DEF, in um2."""
    text = Path(def_path).read_text()
    scale = int(re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text, re.M).group(1))
    rows = re.findall(r"^\s*ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)"
                      r"\s+STEP\s+(\d+)\s+(\d+)", text, re.M)
    if not rows:
        raise ValueError(f"{def_path}: no ROW statements")
    site_height = round(tech.ROW_HEIGHT * scale)
    x0 = min(int(x) for _, x, *_ in rows)
    y0 = min(int(y) for _, _, y, *_ in rows)
    x1 = max(int(x) + int(nx) * int(sx) for _, x, _, nx, _, sx, _ in rows)
    y1 = max(int(y) + site_height for _, _, y, *_ in rows)
    return (x1 - x0) * (y1 - y0) / scale ** 2


# Ours with our LEFs, and the two kit blocks with the kit's alone
BLOCKS = {
    "ours": ("block", ROUTED, REPORT_LOG, True),
    "kit twin": ("block-twin", REPO / TWIN_RESULTS,
                 REPO / "build/block_twin/logs/sky130hd/mi_incprio16/base/6_report.log", False),
    "synthesised": ("block-synth", REPO / SYNTH_RESULTS,
                    REPO / "build/block_synth/logs/sky130hd/mi_incprio16_model/base/6_report.log", False),
}


@pytest.mark.parametrize("block", BLOCKS)
def test_design_area_and_utilisation_by_hand(block):
    target, routed, report_log, ours = BLOCKS[block]
    found = re.search(r"Design area (\S+) um\^2 (\d+)% utilization", _built(report_log, target).read_text())
    assert found, f"{report_log}: no 'Design area' line"
    area, utilisation = float(found.group(1)), int(found.group(2))

    design = readback.read_def(_built(routed / "6_final.def", target))
    sizes = macro_sizes([PLATFORM_LEF, *(sorted(REPO.glob("lef/mi_*.lef")) if ours else [])])
    cells = [macro for macro in design.components.values() if "__fill_" not in macro]
    by_hand = sum(sizes[macro] for macro in cells)

    assert abs(by_hand - area) <= 0.5, f"the flow reports {area} um2, the LEF sizes add up to {by_hand:.2f} um2"
    assert abs(100 * by_hand / core_area(routed / "6_final.def") - utilisation) <= 0.5


# Worst path

STAGE = re.compile(r"^\s*(?P<cap>[\d.]+)?\s+(?P<slew>[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>[\d.]+)\s+"
                   r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


def path_stages(report):
    """(cell, input pin, input edge, input slew, output pin, output edge, slew, load, delay) of each
    library cell on the first path of a report_checks listing with slew, cap and input pins."""
    text = Path(report).read_text()
    first = text.split("data arrival time", 1)[0]
    if "Startpoint:" not in first:
        raise ValueError(f"{report}: no path")
    lines = [STAGE.match(line) for line in first.splitlines()]
    lines = [line for line in lines if line]
    stages = []
    for before, line in zip(lines, lines[1:]):
        if line.group("cap") is None or not line.group("cell").startswith("mi_"):
            continue
        instance, output = line.group("pin").rsplit("/", 1)
        before_instance, related = before.group("pin").rsplit("/", 1)
        if before_instance != instance:
            raise ValueError(f"{report}: no input pin line before {line.group('pin')}")
        stages.append((line.group("cell"), related, before.group("edge"), float(before.group("slew")),
                       output, line.group("edge"), float(line.group("slew")), float(line.group("cap")),
                       float(line.group("delay"))))
    return stages


def arc_tables(library, cell, related, output, same_edge):
    """cell_rise, cell_fall, rise_transition and fall_transition groups of the arc whose sense fits the edges."""
    sense = "positive_unate" if same_edge else "negative_unate"
    pin = library.find("cell", cell).find("pin", output)
    timings = [timing for timing in pin.find_all("timing")
               if timing.attributes.get("related_pin") == related
               and timing.attributes.get("timing_sense") == sense]
    assert timings, f"{cell} has no {sense} arc from {related} to {output}"
    return timings


def test_worst_path_stages_from_our_liberty():
    library = liberty.read(LIBERTY)
    stages = path_stages(_built(WORST_PATH))
    assert len(stages) >= 17, f"{WORST_PATH}: {len(stages)} stages of our cells on the worst path"
    for cell, related, in_edge, in_slew, output, out_edge, slew, load, delay in stages:
        rise = out_edge == "^"
        worst = None
        for timing in arc_tables(library, cell, related, output, in_edge == out_edge):
            table = timing.find("cell_rise" if rise else "cell_fall")
            value = lookup(*liberty.table(table), in_slew, load)
            worst = value if worst is None else max(worst, value)
        what = f"{cell} {related} {in_edge} to {output} {out_edge} at {in_slew} ns and {load} pF"
        assert abs(delay - worst) <= TOLERANCE * worst, f"{what}: OpenSTA {delay} ns, our table {worst:.4f} ns"


# Reader of the report

def test_stage_reader_on_a_short_path(tmp_path):
    report = tmp_path / "path.rpt"
    report.write_text("""Startpoint: a[0] (input port clocked by vclk)
      Cap      Slew     Delay      Time   Description
   0.0065    0.0425    0.0275    1.6275 ^ a[0] (in)
             0.0425    0.0000    1.6275 ^ inc0/A (mi_incb_1)
   0.0059    0.1797    0.2235    1.8510 ^ inc0/CO (mi_incb_1)
             0.1797    0.0001    1.8511 v prio0/HI (mi_prio_1)
   0.0102    0.2471    0.3040    2.1551 ^ prio0/GRANT (mi_prio_1)
                                 2.1551   data arrival time
""")
    assert path_stages(report) == [
        ("mi_incb_1", "A", "^", 0.0425, "CO", "^", 0.1797, 0.0059, 0.2235),
        ("mi_prio_1", "HI", "v", 0.1797, "GRANT", "^", 0.2471, 0.0102, 0.3040),
    ]


def test_stage_reader_refuses_a_report_without_a_path(tmp_path):
    report = tmp_path / "path.rpt"
    report.write_text("Error: no liberty\n")
    with pytest.raises(ValueError, match="no path"):
        path_stages(report)


def test_swapped_edges_miss_the_table():
    library = liberty.read(LIBERTY)
    timing, = arc_tables(library, "mi_incb_1", "CI", "CO", True)
    rise = lookup(*liberty.table(timing.find("cell_rise")), 0.18, 0.006)
    fall = lookup(*liberty.table(timing.find("cell_fall")), 0.18, 0.006)
    assert abs(rise - fall) > TOLERANCE * max(rise, fall)
