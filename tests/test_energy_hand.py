import os
import re
import subprocess
from dataclasses import dataclass

import pytest

from library_views import (SUPPLIES, corner, evaluate, functions, kit_models, netlist, ngspice, ngspice_trouble,
                           output_pin)
from mirrorcarrysizer import liberty
from mirrorcarrysizer.spice_models import corner_lines

CORNER = "tt"
SLEW = 0.01                 # ns, the first row of the tables
LOAD = 0.0005               # pF, the first column
EPSILON_0 = 8.8541878128e-12
SCALE = 1e-6                # the kit's models run with .option scale=1.0u
TOLERANCE = 1.3             # hand and Liberty agree within this ratio either way


# Kit constants
#
# From continuous/models_fet.spice beside the kit's sky130.lib.spice: each device's subcircuit names
# its BSIM4 model, whose size bins all carry the same capacitance parameters (checked here).  Their
# corner factors are the .param lines of continuous/parameters_fet_tt.spice and models_global.spice.
# The models' tnom is 30 C; the 5 K to 25 C moves the junction constants by under 1%, so they are
# taken as written.

GATE = ("toxe", "epsrox", "cgso", "cgdo", "dlc", "dwc")
JUNCTION = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")


class KitParameters(dict):
    """The kit's .param values, each evaluated when first asked for."""

    def __init__(self, texts):
        super().__init__(corner_factor=1.0)
        self.texts = texts

    def __missing__(self, name):
        if name not in self.texts:
            raise KeyError(f"the kit defines no parameter {name}")
        self[name] = float(eval(self.texts[name], {"__builtins__": {}}, self))
        return self[name]


def kit_parameters(process):
    folder = kit_models().parent / "continuous"
    texts = {}
    for line in (folder / "models_global.spice").read_text().splitlines():
        match = re.match(r"^\+\s*(\w+)\s*=\s*\{?([^{}\s]+)\}?\s*$", line)
        if match:
            texts[match.group(1)] = match.group(2)

    # the Monte Carlo term after the braces is switched off outside the mc section
    for line in (folder / f"parameters_fet_{process}.spice").read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*\{([^{}]+)\}", line)
        if match:
            texts[match.group(1)] = match.group(2)
    return KitParameters(texts)


def kit_device(device, parameters):
    """Gate and junction constants of one of the kit's devices, in SI units."""
    text = (kit_models().parent / "continuous" / "models_fet.spice").read_text()
    name = re.escape(device)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^M{name}(?:\s+\S+){{4}}\s+(\w+)", text, re.MULTILINE | re.DOTALL)
    assert match, f"the kit's models_fet.spice has no subcircuit {device}"
    model = match.group(1)
    bins = re.findall(rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos\s*\n((?:[+*].*\n|\s*\n)*)", text, re.MULTILINE)
    assert bins, f"the kit's models_fet.spice has no bins of {model}"

    written = {}
    for block in bins:
        joined = " ".join(line[1:] for line in block.splitlines() if line.startswith("+"))
        for parameter in GATE + JUNCTION:
            found = re.search(rf"(?<!\w){parameter}\s*=\s*(\{{[^}}]*\}}|\S+)", joined)
            assert found, f"a bin of {model} gives no {parameter}"
            written.setdefault(parameter, set()).add(found.group(1))
    varying = sorted(parameter for parameter, texts in written.items() if len(texts) != 1)
    assert not varying, f"{model}: {', '.join(varying)} differ between size bins"
    return {parameter: float(eval(texts.pop().strip("{}"), {"__builtins__": {}}, parameters))
            for parameter, texts in written.items()}


# Capacitances of a cell

def junction_charge(area, perimeter, width, constants, volts):
    """Charge of one source or drain junction taken from zero to volts of reverse bias, C."""
    def part(unit, size, grading, built_in):
        return unit * size * built_in / (1 - grading) * ((1 + volts / built_in) ** (1 - grading) - 1)

    # the extracted perimeter includes the gate edge, which has its own constants
    return (part(constants["cjs"], area, constants["mjs"], constants["pbs"])
            + part(constants["cjsws"], perimeter - width, constants["mjsws"], constants["pbsws"])
            + part(constants["cjswgs"], width, constants["mjswgs"], constants["pbswgs"]))


def capacitances(subcircuit, devices, volts):
    """Every capacitance of the cell as (net, net, farads): wiring, then each device's gate, overlaps and junctions.

    The channel's share of the gate capacitance goes from gate to body: a device that turns on takes its
    channel charge through its source from the rail of its body.  Each junction is taken from zero to the
    full supply of reverse bias, its body on its rail, and enters as the charge of that swing over the supply.
    """
    found = list(subcircuit.wiring)
    for device in subcircuit.devices:
        assert device.model in devices, f"{subcircuit.name} {device.name}: no constants for {device.model}"
        extra = sorted(set(device.values) - {"w", "l", "ad", "as", "pd", "ps"})
        assert not extra, f"{subcircuit.name} {device.name}: unexpected parameters {', '.join(extra)}"
        constants = devices[device.model]
        width = device.values["w"] * SCALE - 2 * constants["dwc"]
        length = device.values["l"] * SCALE - 2 * constants["dlc"]
        oxide = constants["epsrox"] * EPSILON_0 / constants["toxe"]
        found.append((device.gate, device.body, oxide * width * length))
        found.append((device.gate, device.source, constants["cgso"] * width))
        found.append((device.gate, device.drain, constants["cgdo"] * width))
        for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            charge = junction_charge(device.values[area] * SCALE ** 2, device.values[perimeter] * SCALE,
                                     width, constants, volts)
            found.append((net, device.body, charge / volts))
    return found


# Events

@dataclass(frozen=True)
class Event:
    """The nets that rise, fall, stay high or stay low while one input switches in one side state.

    The side inputs hold the state; internal nets and outputs are placed by reading the netlist.
    """
    pin: str
    edge: str
    state: tuple
    rises: tuple
    falls: tuple
    high: tuple = ()
    low: tuple = ()

    def opposite(self):
        return Event(self.pin, "rise" if self.edge == "fall" else "fall", self.state,
                     self.falls, self.rises, self.high, self.low)


# Nets that stop a threshold short of a rail, such as p1 and n1 of mi_majb_1, count as full swings.
EVENTS = {
    # Y rises from z through the C device; p1 follows Y through B when A is high, n1 when B is high
    "mi_majb_1": [
        Event("C", "fall", (("A", 1), ("B", 0)), rises=("Y", "p1"), falls=("C",), high=("z",), low=("x", "n1")),
        Event("C", "fall", (("A", 0), ("B", 1)), rises=("Y", "n1"), falls=("C",), high=("z", "p1"), low=("x",)),
    ],
    # cin rises, CO falls, and S rises as the gate of abuf opens
    "mi_incb_1": [
        Event("CI", "fall", (("A", 1),), rises=("cin", "S"), falls=("CI", "CO"), high=("abuf", "p3"), low=("an",)),
    ],
    # n1 falls, both outputs rise, m2 rises with GRANT's pull-up and m1 falls with n1
    "mi_prio_1": [
        Event("REQ", "rise", (("HI", 0),), rises=("REQ", "GRANT", "HI_OUT", "m2"), falls=("n1", "m1")),
    ],
    # the NAND x rises, G falls, xn falls through x and B, P rises
    "mi_gp_1": [
        Event("A", "fall", (("B", 1),), rises=("x", "P"), falls=("A", "G", "xn"), high=("p1",), low=("n1", "n2")),
    ],
}

# Measured hand over Liberty at tt:
#
#   cell        event     ratio   opposite edge   ratio
#   mi_majb_1   C fall    1.01    C rise          0.10
#   mi_incb_1   CI fall   1.11    CI rise         0.95
#   mi_prio_1   REQ rise  0.96    REQ fall        1.01
#   mi_gp_1     A fall    1.11    A rise          0.96
#
# The C rise of mi_majb_1 draws 2.5 fJ, the small difference between the charge that Y's falling junctions
# take from VPB and the channel charge that C's p device gives back, which the hand model overstates.
# Opposite edges are checked for order only.


def levels(subcircuit, event, inputs):
    """Each net's change in units of the supply, and whether the supply, ground or a source holds it."""
    found = {net: (0, "supply" if level else "ground") for net, level in SUPPLIES.items()}
    for name, _ in event.state:
        found[name] = (0, "source")
    for nets, change in ((event.rises, 1), (event.falls, -1), (event.high, 0), (event.low, 0)):
        for net in nets:
            assert net not in found, f"{subcircuit.name}: {net} is placed twice in the {event.pin} {event.edge}"
            if net in inputs:
                holder = "source"
            elif change:
                holder = "supply" if change > 0 else "ground"
            else:
                holder = "supply" if net in event.high else "ground"
            found[net] = (change, holder)
    unplaced = sorted(subcircuit.nets() - set(found))
    assert not unplaced, f"{subcircuit.name}: the {event.pin} {event.edge} leaves {', '.join(unplaced)} unplaced"
    assert event.pin in inputs and found[event.pin][0] == (1 if event.edge == "rise" else -1)
    return found


def moves(event, outputs):
    """Output -> +1 or -1 for the outputs that the event switches, by the function table."""
    before = {**dict(event.state), event.pin: int(event.edge == "fall")}
    after = {**dict(event.state), event.pin: int(event.edge == "rise")}
    found = {output: evaluate(tree, after) - evaluate(tree, before) for output, tree in outputs.items()}
    return {output: change for output, change in found.items() if change}


def hand_energy(elements, nets, volts):
    """Energy drawn from VPWR and VPB, pJ: the charge that each capacitance takes through a net the supply holds.

    A capacitance from a net to VPWR, VPB or a node that stays high gives its charge back to the supply
    when the net rises and takes it when the net falls, so it counts on the falling edge.
    """
    charge = 0.0
    for first, second, farads in elements:
        for own, other in ((first, second), (second, first)):
            change, holder = nets[own]
            if holder == "supply":
                charge += farads * (change - nets[other][0]) * volts
    return charge * volts / 1e-12


# Liberty

def liberty_energy(library, cell, event, outputs):
    """The Liberty's energy of an event, pJ, and each switching output's share of it at the first grid point.

    Each output holds one internal_power group for each related pin and side state, with its `when`, and
    the shares of the outputs that one event switches add up to the event's energy.
    """
    condition = "&".join(name if level else f"!{name}" for name, level in event.state)
    shares = {}
    for output, change in moves(event, outputs).items():
        groups = [g for g in output_pin(library, cell, output).find_all("internal_power")
                  if g.attributes.get("related_pin") == event.pin and g.attributes.get("when") == condition]
        assert len(groups) == 1, \
            f"{cell} {output}: {len(groups)} internal_power groups for {event.pin} when {condition}"
        name = "rise_power" if change > 0 else "fall_power"
        table = groups[0].find(name)
        assert table is not None, f"{cell} {output}: no {name} for {event.pin} when {condition}"
        shares[output] = liberty.entry(table, SLEW, LOAD)[1]
    assert shares, f"{cell}: the {event.pin} {event.edge} switches no output"
    return sum(shares.values()), shares


@pytest.fixture(scope="module")
def kit():
    """Supply, Liberty and device constants at tt."""
    where = corner(CORNER)
    parameters = kit_parameters(where.process)
    devices = {}
    for cell in EVENTS:
        for device in netlist(cell).devices:
            if device.model not in devices:
                devices[device.model] = kit_device(device.model, parameters)
    return where, where.library(), devices


def energies(kit, cell, events):
    """Hand and Liberty energy of events that differ only in side state, the largest over them of each."""
    where, library, devices = kit
    subcircuit = netlist(cell)
    outputs = functions()[cell]
    inputs = subcircuit.inputs(outputs)
    elements = capacitances(subcircuit, devices, where.vdd)
    for event in events:
        placed = {o: 1 if o in event.rises else -1 for o in outputs if o in event.rises + event.falls}
        assert placed == moves(event, outputs), \
            f"{cell}: the {event.pin} {event.edge} places outputs against their functions"
    hand = max(hand_energy(elements, levels(subcircuit, event, inputs), where.vdd) for event in events)
    figure = max(liberty_energy(library, cell, event, outputs)[0] for event in events)
    return hand, figure


@pytest.mark.parametrize("cell", sorted(EVENTS))
def test_hand_energy_matches_liberty(kit, cell):
    """The hand energy of an input edge is within the tolerance of the Liberty's and nearer it than the other edge's."""
    events = EVENTS[cell]
    hand, figure = energies(kit, cell, events)
    opposite_hand, opposite_figure = energies(kit, cell, [event.opposite() for event in events])
    summary = (f"{cell} {events[0].pin} {events[0].edge}: hand {hand * 1e3:.2f} fJ, Liberty {figure * 1e3:.2f} fJ; "
               f"{events[0].opposite().edge}: hand {opposite_hand * 1e3:.2f} fJ, "
               f"Liberty {opposite_figure * 1e3:.2f} fJ")
    assert 1 / TOLERANCE < hand / figure < TOLERANCE, f"{summary}; ratio {hand / figure:.2f}"
    assert abs(hand - figure) < abs(hand - opposite_figure), f"{summary}; the edges look swapped"
    assert abs(opposite_hand - opposite_figure) < abs(opposite_hand - figure), f"{summary}; the edges look swapped"


def test_kit_constants_as_ngspice_reads_them(kit, tmp_path):
    """ngspice, loading the kit at tt, gives each device the constants that the hand calculation reads."""
    where, _, devices = kit
    sizes = {}
    for cell in EVENTS:
        for device in netlist(cell).devices:
            sizes.setdefault(device.model, device.values)
    lines = [f"* capacitance constants, {where.name}", *corner_lines(kit_models(), where.process),
             f".temp {where.temp:g}"]
    shown = []
    for number, (model, values) in enumerate(sorted(sizes.items())):
        size = " ".join(f"{key}={value:g}" for key, value in sorted(values.items()))
        lines.append(f"x{number} 0 0 0 0 {model} {size}")
        shown.append(f"showmod m.x{number}.m{model} : {' '.join(GATE + JUNCTION)}")
    lines += [".control", "set num_threads=1", "op", *shown, "quit", ".endc", ".end", ""]
    (tmp_path / "constants.sp").write_text("\n".join(lines))
    result = subprocess.run([ngspice(), "-b", "constants.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace", timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    trouble = ngspice_trouble(result.stdout + result.stderr)
    assert result.returncode == 0 and not trouble, \
        f"ngspice failed: {(trouble or [f'exit status {result.returncode}'])[0]}"

    blocks = re.split(r"^\s*model\s+\S+", result.stdout, flags=re.MULTILINE)[1:]
    assert len(blocks) == len(sizes), f"ngspice showed {len(blocks)} models for {len(sizes)} devices"
    for (model, _), block in zip(sorted(sizes.items()), blocks):
        values = dict(re.findall(r"^\s*(\w+)\s+(\S+)\s*$", block, re.MULTILINE))
        for parameter in GATE + JUNCTION:
            assert parameter in values, f"ngspice showed no {parameter} for {model}"
            expected = devices[model][parameter]
            assert float(values[parameter]) == pytest.approx(expected, rel=1e-4, abs=1e-30), \
                f"{model} {parameter}: ngspice {values[parameter]}, the kit's text {expected:.6g}"
