"""Our block beside the kit twin and the synthesised block, as one generated table."""

import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..compare import list_table_row
from . import RESULTS, SYNTH_RESULTS, TWIN_RESULTS, census, msb_carry

OUT = Path("doc/block_table.rst")
CORNERS = ("tt", "ss")
PHYSICAL = re.compile(r"__(tapvpwrvgnd|fill|decap)_")


@dataclass(frozen=True)
class Block:
    label: str
    results: Path
    design: str
    simulated: bool

    @property
    def work(self):
        return self.results.parents[3]

    @property
    def metrics(self):
        return self.work / "logs" / "sky130hd" / self.design / "base" / "6_report.json"

    @property
    def worst_path(self):
        return self.work / "worst_path.rpt"


BLOCKS = (
    Block("ours", RESULTS, "mi_incprio16", True),
    Block("kit twin", TWIN_RESULTS, "mi_incprio16", True),
    Block("synthesised", SYNTH_RESULTS, "mi_incprio16_model", False),
)


class TableError(msb_carry.MsbCarryError):
    pass


def flow_metrics(path):
    """Design area, die area and cell counts as the flow's final report gives them."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no flow report {path}")
    try:
        data = json.loads(path.read_text())
        return {"design_area": float(data["finish__design__instance__area"]),
                "utilisation": float(data["finish__design__instance__utilization"]),
                "die_area": float(data["finish__design__die__area"])}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} lacks the final design and die area ({error})") from None


def logic_cells(netlist):
    """Instances of the routed netlist less taps, fills and decaps."""
    return sum(number for cell, number in census.count(netlist).items() if not PHYSICAL.search(cell))


def port_to_port(report, start="a[0]", end="grant[15]"):
    """Delay of the named path in a worst-path report, less its input delay, in ns."""
    path = Path(report)
    if not path.is_file():
        raise TableError(f"no worst-path report {path}")
    found = []
    for section in path.read_text(errors="replace").split("Startpoint: ")[1:]:
        head = section.splitlines()[0].split()
        ending = re.search(r"(?m)^Endpoint: (\S+)", section)
        if not head or head[0] != start or not ending or ending[1] != end or "Path Type: max" not in section:
            continue
        delay = re.search(r"(?m)^\s+(-?[\d.]+)\s+(-?[\d.]+)\s+[\^v] input external delay", section)
        arrival = re.search(r"(?m)^\s+(-?[\d.]+)\s+data arrival time", section)
        if not delay or not arrival:
            raise TableError(f"{path}: the path from {start} to {end} has no input delay or arrival")
        found.append(float(arrival[1]) - float(delay[2]))
    if not found:
        raise TableError(f"{path} has no max path from {start} to {end}")
    if max(found) - min(found) > 1e-4:
        raise TableError(f"{path} gives the path from {start} to {end} twice, at {min(found):.4f} and {max(found):.4f} ns")
    return found[0]


def slower_ratio(ours, twin):
    """Our slower edge over the twin's slower edge."""
    return max(ours.rise, ours.fall) / max(twin.rise, twin.fall)


def measure(block, corner, out):
    run = Path(out) / f"{block.work.name}_{corner}"
    if block.simulated:
        sta, spice, _ = msb_carry.compare(corner, run, results=block.results, design=block.design)
        return sta, spice
    return msb_carry.sta_only(corner, run, block.results, block.design), None


def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise TableError("git can't name the commit of this run") from None
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _edges(arrivals):
    return f"{arrivals.rise:.3f} / {arrivals.fall:.3f}" if arrivals else "not simulated"


def write(out=OUT, runs="build/block_table", jobs=2):
    jobs_list = [(block, corner) for block in BLOCKS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        measured = dict(zip(jobs_list, pool.map(lambda job: measure(*job, runs), jobs_list)))
    rows = []
    for block in BLOCKS:
        metrics = flow_metrics(block.metrics)
        rows.append([
            block.label,
            *(_edges(measured[block, corner][0]) for corner in CORNERS),
            *(_edges(measured[block, corner][1]) for corner in CORNERS),
            f"{port_to_port(block.worst_path):.3f}",
            f"{metrics['design_area']:.1f} ({metrics['utilisation'] * 100:.0f}%)",
            str(logic_cells(block.results / "6_final.v")),
            f"{metrics['die_area']:.1f}",
        ])
    header = ["Block", "MSB carry, OpenSTA, tt (ns)", "MSB carry, OpenSTA, ss (ns)",
              "MSB carry, ngspice, tt (ns)", "MSB carry, ngspice, ss (ns)",
              "a[0] to grant[15], tt (ns)", "Design area (um2)", "Logic cells", "Die area (um2)"]

    ratios = []
    for corner in CORNERS:
        for index, tool in enumerate(("OpenSTA", "ngspice")):
            ours, twin = measured[BLOCKS[0], corner][index], measured[BLOCKS[1], corner][index]
            ratios.append(f"{slower_ratio(ours, twin):.3f} at {corner} by {tool}")

    lines = [
        ".. Generated by mirrorcarrysizer block-table (make block-table) from the three routed blocks; "
        "rebuild it, do not edit.",
        "",
        f"Made by ``make block-table`` at {_commit()}, after ``make cells block block-twin block-synth``.",
        "Each MSB carry cell gives the rise and the fall arrival at cout, inc to cout with every a bit at 1.",
        "",
        ".. list-table:: Our block beside the kit twin and the synthesised block",
        "   :header-rows: 1",
        "",
    ]
    for row in [header, *rows]:
        list_table_row(lines, row)
    lines += ["", "Our MSB carry over the twin's, slower edge against slower edge: " + ", ".join(ratios) + ".", ""]
    Path(out).write_text("\n".join(lines))
    return Path(out)
