"""MSB carry of a routed block: OpenSTA's inc to cout arrivals against ngspice's on its extraction."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import extract, tech
from ..characterise import settings as characterise_settings
from ..characterise import session
from ..characterise.settings import CharacteriseError
from ..errors import ViewError
from . import RESULTS

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block" / "msb_carry.tcl"
EXTRACTED = Path("build/extracted")
EDGES = ("rise", "fall")
PREFIX = "mi_"

# The carry ripples at about 0.25 ns a bit at tt and 0.4 ns at ss, so each
# edge gets 12 ns before the next one starts.
EDGE_START_NS = (1.0, 13.0)
STOP_NS = 25.0
STEP_NS = 0.01

# Inputs of the block held during the run, and the one that switches
SWITCHED, HIGH, OUTPUT = "inc", re.compile(r"a\[\d+\]"), "cout"
SUPPLIES = {"VDD": "{vdd}", "VSS": "0"}


class MsbCarryError(ViewError):
    pass


@dataclass(frozen=True)
class Arrivals:
    rise: float
    fall: float

    def __getitem__(self, edge):
        return getattr(self, edge)


def error_pct(sta, spice):
    """|STA - ngspice| / ngspice of each edge, in percent."""
    return {edge: abs(sta[edge] - spice[edge]) / spice[edge] * 100 for edge in EDGES}


# OpenSTA

def liberty_files(corner):
    """Liberty of the kit and of our cells at one corner. A kit block reads ours too, unused."""
    kit = tech.kit_file("libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner.condition}.lib")
    files = [kit, ROOT / "lib" / f"{corner.library}.lib"]
    for path in files:
        if not Path(path).is_file():
            raise MsbCarryError(f"no Liberty {path} for corner {corner.name}")
    return files


def run_sta(results, design, liberty, slew, load, log, wiring=True):
    """Run block/msb_carry.tcl on a routed block and return its report."""
    results = Path(results)
    for name in ("6_final.v", "6_final.spef")[:2 if wiring else 1]:
        if not (results / name).is_file():
            raise MsbCarryError(f"the routed block has no {name} in {results}")
    sta = shutil.which("sta")
    if sta is None:
        raise MsbCarryError("sta is not on PATH")
    environment = dict(os.environ, RESULTS=str(results), DESIGN=design,
                       LIBERTY=" ".join(map(str, liberty)), SLEW=f"{slew:g}", LOAD=f"{load:g}",
                       WIRING="spef" if wiring else "none")
    result = subprocess.run([sta, "-no_init", "-exit", str(SCRIPT)], env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    problems = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b|msb_carry.tcl: error", line)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise MsbCarryError(f"OpenSTA failed on {results}: {detail} (log {log})")
    return text


ROW = re.compile(r"^\s*(?:(?P<cap>[\d.]+)\s+)?(?P<slew>[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>-?[\d.]+)"
                 r"\s+(?P<sense>[\^v])\s+(?P<pin>\S+)\s+\((?P<kind>[^)]+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$")


def parse_sta(text, slew, tolerance=1e-4, wiring=True):
    """Arrival at cout of each edge from the report, in ns.

    The input's own row must show the reference slew and a zero arrival, so
    that a driving cell or an input delay from elsewhere can't slip in."""
    sections = re.split(r"(?m)^msb_carry\.tcl: (?:edge )?(\w+)\s*$", text)
    found = dict(zip(sections[1::2], sections[2::2]))
    if wiring and "annotation" not in found:
        raise MsbCarryError("the OpenSTA report has no section on the SPEF's annotation")
    if not wiring and ("annotation" in found or "unwired" not in found):
        raise MsbCarryError("the OpenSTA report without wiring has read a SPEF")
    unannotated = _unannotated(found["annotation"]) if wiring else set()
    arrivals = {}
    for edge in EDGES:
        if edge not in found:
            raise MsbCarryError(f"the OpenSTA report has no section for the {edge} edge")
        section = found[edge]
        if "No paths found" in section:
            raise MsbCarryError(f"OpenSTA found no {edge} path from {SWITCHED} to {OUTPUT}")
        rows = [ROW.match(line) for line in section.splitlines()]
        rows = [row for row in rows if row]
        start = [row for row in rows if row["pin"] == SWITCHED and row["kind"] == "in"]
        end = [row for row in rows if row["pin"] == OUTPUT and row["kind"] == "out"]
        times = [ARRIVAL.match(line) for line in section.splitlines()]
        times = [float(match[1]) for match in times if match]
        if len(start) != 1 or len(end) != 1 or len(times) != 1:
            raise MsbCarryError(f"the OpenSTA report of the {edge} edge has no path from {SWITCHED} (in) "
                                f"to {OUTPUT} (out) with one data arrival time")
        sense = "^" if edge == "rise" else "v"
        if start[0]["sense"] != sense or end[0]["sense"] != sense:
            raise MsbCarryError(f"the OpenSTA path of the {edge} edge does not {edge} at both {SWITCHED} and {OUTPUT}")
        if abs(float(start[0]["slew"]) - slew) > tolerance or abs(float(start[0]["time"])) > tolerance:
            raise MsbCarryError(f"the {edge} edge starts at {SWITCHED} with slew {start[0]['slew']} ns and arrival "
                                f"{start[0]['time']} ns, not the reference slew {slew:g} ns at zero")
        bare = [row["pin"] for row in rows if row["cap"] and row["pin"] in unannotated]
        if bare:
            raise MsbCarryError(f"the SPEF leaves the nets driven by {', '.join(bare)} on the {edge} path unannotated")
        if abs(float(end[0]["time"]) - times[0]) > tolerance:
            raise MsbCarryError(f"the {edge} arrival at {OUTPUT} is not the report's data arrival time")
        arrivals[edge] = times[0]
    return Arrivals(**arrivals)


def _unannotated(section):
    """Drivers that the SPEF left wholly or partly unannotated."""
    lines = section.splitlines()
    counts = [(index, int(match[1])) for index, line in enumerate(lines)
              if (match := re.match(r"Found (\d+) (?:partially )?unannotated drivers\.", line.strip()))]
    if len(counts) != 2:
        raise MsbCarryError("the OpenSTA report does not count the unannotated and partly unannotated drivers")
    drivers = set()
    ends = [index for index, _ in counts[1:]] + [len(lines)]
    for (index, number), end in zip(counts, ends):
        listed = [line.strip() for line in lines[index + 1:end] if line.strip()]
        if len(listed) != number:
            raise MsbCarryError(f"the OpenSTA report counts {number} unannotated drivers and lists {len(listed)}")
        drivers.update(listed)
    return drivers


# Netlist for ngspice

def subcircuits(text):
    """Every .subckt of a netlist as {name: (ports, body statements)}."""
    found, current = {}, None
    for statement in extract.statements(text):
        words = statement.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MsbCarryError(f".subckt {words[1] if len(words) > 1 else ''} opens inside .subckt {current}")
            if len(words) < 2:
                raise MsbCarryError("a .subckt has no name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise MsbCarryError(".ends without its .subckt")
            current = None
        elif current is not None:
            found[current][1].append(statement)
    if current is not None:
        raise MsbCarryError(f".subckt {current} has no .ends")
    return found


def _devices(body):
    """Transistors of a subcircuit body as (terminals, model and sizes)."""
    devices = []
    for statement in body:
        words = statement.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and "=" in statement:
            plain = [word for word in words[1:] if "=" not in word]
            sizes = tuple(sorted(word for word in words if "=" in word))
            if len(plain) == 5:
                devices.append((plain[:4], (plain[4], sizes)))
    return devices


def splice(block_text, cells_text, top):
    """The block's netlist with each of our cells taken from cells_text.

    Magic lists the nodes of a cell that the block's wiring couples to as
    extra ports. Both netlists come from Magic on the same layout, so the
    transistors come in one order, and that order names each of Magic's
    nodes in the cells' netlist."""
    block = subcircuits(block_text)
    cells = subcircuits(cells_text)
    ours = [name for name in block if name.startswith(PREFIX) and name != top]
    lines = []
    for name in ours:
        if name not in cells:
            raise MsbCarryError(f"the block holds {name}, but the cells' netlist has no .subckt {name}")
        block_ports, block_body = block[name]
        cell_ports, cell_body = cells[name]
        block_devices, cell_devices = _devices(block_body), _devices(cell_body)
        if not block_devices or len(block_devices) != len(cell_devices):
            raise MsbCarryError(f"{name} has {len(block_devices)} transistors in the block and "
                                f"{len(cell_devices)} in the cells' netlist")
        names = {}
        for index, ((block_nodes, block_kind), (cell_nodes, cell_kind)) in enumerate(zip(block_devices, cell_devices)):
            if block_kind != cell_kind:
                raise MsbCarryError(f"{name}: transistor {index} is {block_kind[0]} {' '.join(block_kind[1])} in the "
                                    f"block and {cell_kind[0]} {' '.join(cell_kind[1])} in the cells' netlist")
            for block_node, cell_node in zip(block_nodes, cell_nodes):
                if names.setdefault(block_node, cell_node) != cell_node:
                    raise MsbCarryError(f"{name}: node {block_node} of the block is both {names[block_node]} "
                                        f"and {cell_node} in the cells' netlist")
        if len(set(names.values())) != len(names):
            raise MsbCarryError(f"{name}: two nodes of the block fall on one node of the cells' netlist")
        for port in cell_ports:
            if names.get(port, port) != port:
                raise MsbCarryError(f"{name}: port {port} of the cells' netlist is node {names[port]} in the block")
        missing = [port for port in block_ports if port not in names]
        if missing:
            raise MsbCarryError(f"{name}: the block's ports {', '.join(missing)} touch no transistor")
        lines += [f".subckt {name} {' '.join(names[port] for port in block_ports)}", *cell_body, ".ends", ""]
    for name, (ports, body) in block.items():
        if name not in ours:
            lines += [f".subckt {name} {' '.join(ports)}", *body, ".ends", ""]
    return "\n".join(lines)


INPUT = re.compile(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", re.MULTILINE)


def block_inputs(verilog):
    """Input bits of a routed netlist, with buses written out as name[bit]."""
    path = Path(verilog)
    if not path.is_file():
        raise MsbCarryError(f"the routed block has no netlist {path}")
    bits = set()
    for first, last, names in INPUT.findall(path.read_text(errors="replace")):
        for name in (word.strip() for word in names.split(",")):
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise MsbCarryError(f"{path}: input {name!r} is not a plain name")
            if first:
                low, high = sorted((int(first), int(last)))
                bits.update(f"{name}[{bit}]" for bit in range(low, high + 1))
            else:
                bits.add(name)
    if not bits:
        raise MsbCarryError(f"{path} declares no input")
    return bits


def without_wiring(text, top):
    """The netlist with the capacitors of the top cell taken out, which Magic
    extracts from the block's wiring and its coupling into the cells."""
    lines, inside = [], False
    for statement in extract.statements(text):
        words = statement.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == top
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Cc":
            continue
        lines.append(statement)
    return "\n".join(lines) + "\n"


def deck(top, ports, inputs, corner, slew, load, header, netlist):
    """The ngspice deck of the MSB carry: one ramp up and one down on inc."""
    missing = [port for port in (SWITCHED, OUTPUT, *SUPPLIES) if port not in ports]
    if missing:
        raise MsbCarryError(f"the block {top} has no port {', '.join(missing)}")
    unknown = sorted(set(inputs) - set(ports))
    if unknown:
        raise MsbCarryError(f"the inputs {', '.join(unknown)} are not ports of the extracted {top}")
    if SWITCHED not in inputs or not any(HIGH.fullmatch(port) for port in inputs):
        raise MsbCarryError(f"the block {top} has no input {SWITCHED} or no a bit")
    ramp = session.full_ramp(slew)
    (first, second) = EDGE_START_NS
    lines = [
        f"* MSB carry of {top}, {corner.condition}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "",
        "* supplies and held inputs",
    ]
    for port in ports:
        if port in SUPPLIES:
            lines.append(f"v{port.lower()} {port} 0 {SUPPLIES[port]}")
        elif port in inputs and HIGH.fullmatch(port):
            lines.append(f"vhigh_{_node_name(port)} {port} 0 {{vdd}}")
    lines += [
        "",
        "* straight ramps on inc, every other input low",
        f"vinc {SWITCHED} 0 pwl(0 0 {first}n 0 {first + ramp}n {{vdd}} {second}n {{vdd}} {second + ramp}n 0)",
    ]
    for port in ports:
        if port in inputs and port != SWITCHED and not HIGH.fullmatch(port):
            lines.append(f"vlow_{_node_name(port)} {port} 0 0")
    lines += [
        "",
        f"cload {OUTPUT} 0 {load * 1e3:g}f",
        f"xblock {' '.join(ports)} {top}",
        "",
        "* KLU is several times faster than ngspice's default solver on a block",
        ".option klu",
        f".tran {STEP_NS}n {STOP_NS}n",
        f".meas tran rise_ns trig v({SWITCHED}) val={{vdd/2}} rise=1 targ v({OUTPUT}) val={{vdd/2}} rise=1",
        f".meas tran fall_ns trig v({SWITCHED}) val={{vdd/2}} fall=1 targ v({OUTPUT}) val={{vdd/2}} fall=1",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _node_name(port):
    return re.sub(r"\W", "_", port).strip("_").lower()


# The characteriser's list of ngspice trouble, and what a whole deck can add to it
DECK_TROUBLE = re.compile(r"error:|no such vector|unable to find definition|simulation\(s\) aborted", re.IGNORECASE)


def _trouble(line):
    return (session.TROUBLE.search(line) and not session.HARMLESS.search(line)) or DECK_TROUBLE.search(line)


def simulate(deck_text, run):
    """Run the deck in its run folder and return the arrival of each edge in ns."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "msb_carry.sp").write_text(deck_text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MsbCarryError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", "msb_carry.sp"], cwd=run, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    log = run / "ngspice.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MsbCarryError(f"ngspice failed with exit status {result.returncode} (log {log})")
    return parse_spice(log)


def parse_spice(log):
    """Arrival of each edge in ns from an ngspice log of the deck."""
    log = Path(log)
    if not log.is_file():
        raise MsbCarryError(f"no ngspice log {log}")
    text = log.read_text(errors="replace")
    for edge in EDGES:
        if re.search(rf"(?im)^\s*(error: measure\s+{edge}_ns\b|\.meas\w*\s+tran\s+{edge}_ns\b.*failed!)", text):
            raise MsbCarryError(f"ngspice measured no {edge} arrival: {OUTPUT} never crossed half the supply "
                                f"after {SWITCHED} did (measure {edge}_ns failed; log {log})")
    trouble = [line.strip() for line in text.splitlines() if _trouble(line)]
    if trouble:
        raise MsbCarryError(f"ngspice failed: {trouble[0]} (log {log})")
    arrivals = {}
    for edge in EDGES:
        values = re.findall(rf"(?im)^\s*{edge}_ns\s*=\s*(\S+)", text)
        try:
            value = float(values[-1]) * 1e9 if values else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or value <= 0:
            raise MsbCarryError(f"ngspice printed no positive {edge}_ns, the {edge} arrival at {OUTPUT} (log {log})")
        arrivals[edge] = value
    return Arrivals(**arrivals)


# The whole comparison

def top_ports(netlist_text, top):
    blocks = subcircuits(netlist_text)
    if top not in blocks:
        raise MsbCarryError(f"the extracted netlist has no .subckt {top}")
    return blocks[top][0]


def cells_netlist(paths):
    texts = []
    for path in paths:
        if not Path(path).is_file():
            raise MsbCarryError(f"no extracted cell netlist {path}; run make extract")
        texts.append(Path(path).read_text(errors="replace"))
    return "\n".join(texts)


def measure_spice(gds, top, corner, slew, load, header, cells, run):
    """Extract the routed GDS with Magic, put our cells in from their own extraction, and simulate."""
    if not Path(gds).is_file():
        raise MsbCarryError(f"the routed block has no GDS {gds}")
    try:
        extracted = extract.extract(gds, top, run, mode="pex")
    except extract.ExtractionError as error:
        raise MsbCarryError(str(error)) from None
    text = splice(extracted.read_text(errors="replace"), cells, top)
    netlist = Path(run) / f"{top}_spliced.spice"
    netlist.write_text(text)
    ports = top_ports(text, top)
    inputs = block_inputs(Path(gds).parent / "6_final.v")
    return simulate(deck(top, ports, inputs, corner, slew, load, header, netlist), run)


def _setup(corner_name, run):
    settings = characterise_settings.load()
    if corner_name not in settings.corners:
        raise MsbCarryError(f"no corner {corner_name} in the limits (corners: {', '.join(settings.corners)})")
    Path(run).mkdir(parents=True, exist_ok=True)
    return settings, settings.corners[corner_name]


def sta_only(corner_name, run, results=RESULTS, design="mi_incprio16"):
    """OpenSTA's arrival of each edge at one corner."""
    settings, corner = _setup(corner_name, run)
    report = run_sta(results, design, liberty_files(corner), settings.reference_slew,
                     settings.reference_load, Path(run) / "sta.log")
    return parse_sta(report, settings.reference_slew)


def compare(corner_name, run, header=None, cells=None, results=RESULTS, design="mi_incprio16"):
    """Both arrivals of both edges at one corner, and the error of each edge."""
    settings, corner = _setup(corner_name, run)
    run, results = Path(run), Path(results)
    sta = sta_only(corner_name, run, results, design)

    if header is None:
        header = session.corner_header(corner, settings.models, run / "header.spice")
    try:
        session.check_header(header, corner)
    except CharacteriseError as error:
        raise MsbCarryError(str(error)) from None
    if cells is None:
        cells = sorted(EXTRACTED.glob(f"{PREFIX}*.spice"))
    spice = measure_spice(results / "6_final.gds", design, corner, settings.reference_slew,
                          settings.reference_load, header, cells_netlist(cells), run)
    return sta, spice, error_pct(sta, spice)
