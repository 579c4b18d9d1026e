"""The routed DEF read back into KLayout through the layer map of the block."""

import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from . import RESULTS

DEF = RESULTS / "6_final.def"
MAP = Path("block/sky130hd_def.map")
OUR_LEFS = "lef/mi_*.lef"
PLATFORM_LEFS = ("sky130_fd_sc_hd.tlef", "sky130_fd_sc_hd_merged.lef")
FLOW_HOME = "/opt/orfs/flow"

# Kit GDS layers as (layer, datatype)
OUTLINE = tech.LAYERS["prBoundary.boundary"]
PIN_LAYERS = {name: tech.LAYERS[f"{name}.pin"]
              for name in ("li1", "met1", "met2", "met3", "met4", "met5", "nwell", "pwell")}
VIA_LAYERS = {name: tech.LAYERS[f"{name}.drawing"] for name in ("mcon", "via", "via2", "via3", "via4")}

# Map file purposes as KLayout's LEF/DEF reader knows them
PURPOSES = {"LEFPIN", "PIN", "LEFPINNAME", "PINNAME", "FILL", "FILLOPC", "LEFOBS",
            "SPNET", "NET", "VIA", "BLOCKAGE", "ALL"}
REGIONS = {"FENCE", "GUIDE", "NONE", "ALL"}

PIN_PROPERTY = "PIN"
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
WORKER = "mirrorcarrysizer.block.readback"
PACKAGE_ROOT = Path(__file__).resolve().parents[2]
TIMEOUT = 600   # s

NO_MAPPING = re.compile(r"Warning: No mapping for (?:layer '(?P<layer>[^']*)', )?purpose '(?P<purpose>[^']*)'"
                        r"(?: Mask \d+)? - layer is ignored(?: \((?P<where>[^)]*)\))?")


class ReadbackError(RuntimeError):
    pass


@dataclass
class Design:
    name: str
    die: list           # (x, y) in um
    pins: dict          # pin -> LEF layers of its ports
    components: dict    # instance -> macro
    placed: Counter     # macro -> placed instances


@dataclass
class Report:
    design: str
    die: list
    die_polygons: int
    def_pins: tuple             # found, expected
    lef_pins: dict              # LEF layer -> [found, expected]
    instances: tuple            # found, expected
    macros: int
    problems: list = field(default_factory=list)

    def table(self):
        xs = [x for x, _ in self.die]
        ys = [y for _, y in self.die]
        rows = [("die polygons", self.die_polygons, 1), ("DEF pins", *self.def_pins)]
        rows += [(f"LEF pins on {layer}", *counts) for layer, counts in sorted(self.lef_pins.items())]
        rows.append(("placed instances", *self.instances))
        lines = [f"readback of {self.design}, die {min(xs):g} {min(ys):g} {max(xs):g} {max(ys):g} um, "
                 f"LEF pins checked once in each of {self.macros} placed macros",
                 f"{'':<20} {'found':>8} {'expected':>8}"]
        lines += [f"{name:<20} {found:>8} {expected:>8}" for name, found, expected in rows]
        return "\n".join(lines)


def default_lefs():
    flow = Path(os.environ.get("FLOW_HOME") or FLOW_HOME) / "platforms" / "sky130hd" / "lef"
    ours = sorted(Path().glob(OUR_LEFS))
    if not ours:
        raise ReadbackError(f"no LEF matches {OUR_LEFS}")
    return [flow / name for name in PLATFORM_LEFS] + ours


def _uncommented(text):
    return re.sub(r"#[^\n]*", "", text)


# Layer map

def read_map(path):
    """Entries of a layer map as (line, name, purposes, layers, datatypes); a line that is no entry fails."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        entry = _map_entry(text.split())
        if entry is None:
            raise ReadbackError(f"{path}:{number}: not a layer map entry: {text}")
        entries.append((number, *entry))
    return entries


def _map_entry(fields):
    if len(fields) != 4:
        return None
    name, purposes = fields[0], fields[1].split(",")
    numbers = [_numbers(text) for text in fields[2:]]
    if None in numbers:
        return None
    if name == "DIEAREA":
        known = purposes == ["ALL"]
    elif name == "REGION":
        known = len(purposes) == 1 and purposes[0] in REGIONS
    elif name == "NAME":
        known = all(re.fullmatch(r"[^/]+(/(PIN|LEFPIN))?", purpose) for purpose in purposes)
    else:
        known = all(purpose.upper().split(":")[0] in PURPOSES for purpose in purposes)
    return (name, purposes, *numbers) if known else None


def _numbers(text):
    parts = text.split(",")
    if not all(re.fullmatch(r"\d+", part) for part in parts):
        return None
    return [int(part) for part in parts]


# DEF

def read_def(path):
    text = _uncommented(Path(path).read_text())

    name = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    area = re.search(r"^\s*DIEAREA\s+([^;]*);", text, re.M)
    for keyword, found in (("DESIGN", name), ("UNITS DISTANCE MICRONS", units), ("DIEAREA", area)):
        if not found:
            raise ReadbackError(f"{path}: no {keyword}")
    scale = int(units.group(1))
    points = re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", area.group(1))
    die = [(int(x) / scale, int(y) / scale) for x, y in points]
    if len(die) == 2:
        (x0, y0), (x1, y1) = die
        die = [(x0, y0), (x0, y1), (x1, y1), (x1, y0)]
    if len(die) < 3:
        raise ReadbackError(f"{path}: DIEAREA is not a rectangle or polygon: {area.group(1).strip()}")

    pins = {}
    for tokens in _statements(path, text, "PINS"):
        pins[tokens[1]] = {tokens[index + 1] for index, token in enumerate(tokens[:-1])
                           if token in ("LAYER", "POLYGON") and tokens[index - 1] == "+"}

    components, placed = {}, Counter()
    for tokens in _statements(path, text, "COMPONENTS"):
        components[tokens[1]] = tokens[2]
        if PLACEMENTS & set(tokens):
            placed[tokens[2]] += 1

    return Design(name.group(1), die, pins, components, placed)


def _statements(path, text, section):
    """Token lists of the statements of a DEF section, none if the section is absent."""
    found = re.search(rf"^\s*{section}\s+(\d+)\s*;(.*?)^\s*END\s+{section}\b", text, re.M | re.S)
    if not found:
        return []
    statements = [part.split() for part in found.group(2).split(";") if part.strip()]
    for tokens in statements:
        if tokens[0] != "-" or len(tokens) < 3:
            raise ReadbackError(f"{path}: {section} statement not understood: {' '.join(tokens)}")
    if len(statements) != int(found.group(1)):
        raise ReadbackError(f"{path}: {section} declares {found.group(1)} statements and lists {len(statements)}")
    return statements


# LEF

def read_macros(paths):
    """Macro -> pin -> LEF layers of the pin's port geometry, over all the LEFs."""
    macros = {}
    for path in paths:
        tokens = _uncommented(Path(path).read_text()).split()
        macro = pin = block = layer = None
        index = 0
        while index < len(tokens):
            token = tokens[index]
            following = tokens[index + 1] if index + 1 < len(tokens) else None
            if macro is None:
                if token == "MACRO":
                    macro, pins = following, {}
                    macros[macro] = pins
                    index += 1
            elif block:
                if token == "END":
                    block = None
                elif block == "PORT" and token == "LAYER":
                    layer = following
                    index += 1
                elif block == "PORT" and token in ("RECT", "POLYGON", "PATH"):
                    pins[pin].add(layer)
            elif token in ("PORT", "OBS"):
                block, layer = token, None
            elif token == "PIN":
                pin = following
                pins.setdefault(pin, set())
                index += 1
            elif token == "END":
                if pin is not None and following == pin:
                    pin = None
                elif following == macro:
                    macro = None
                index += 1
            index += 1
        if macro is not None:
            raise ReadbackError(f"{path}: MACRO {macro} has no END")
    return macros


# Reader, in a child process

def read_layout(design_path, map_path, lef_paths, design):
    """Shapes of the readback that the check needs, and every line the reader printed.

    KLayout's reader writes its warnings from C++ straight to the process's own
    output, stdout in the klayout module of 0.30, past any redirection in Python.
    We read in a child process of the same Python and take both of its streams
    as reader messages.
    """
    # The reader takes a relative map path from the DEF's folder, so every path goes absolute
    request = {
        "def": str(Path(design_path).resolve()),
        "map": str(Path(map_path).resolve()),
        "lefs": [str(Path(path).resolve()) for path in lef_paths],
        "design": design.name,
        "die": design.die,
    }
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(PACKAGE_ROOT), os.environ.get("PYTHONPATH")]))

    with tempfile.TemporaryDirectory(prefix="readback-") as folder:
        request_path = Path(folder) / "request.json"
        result_path = Path(folder) / "result.json"
        request_path.write_text(json.dumps(request))
        try:
            run = subprocess.run([sys.executable, "-m", WORKER, str(request_path), str(result_path)],
                                 env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                 text=True, errors="replace", timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ReadbackError(f"the reader took more than {TIMEOUT} s on {design_path}") from None
        messages = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        if run.returncode != 0 or not result_path.is_file():
            last = messages[-1] if messages else "no message"
            raise ReadbackError(f"the reader failed on {design_path} with exit status {run.returncode}: {last}")
        return json.loads(result_path.read_text()), messages


def _worker(request_path, result_path):
    import klayout.db as db

    request = json.loads(Path(request_path).read_text())
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = request["map"]
    config.lef_files = request["lefs"]
    config.read_lef_with_def = False
    config.produce_pin_props = True
    config.pin_property_name = PIN_PROPERTY
    config.produce_obstructions = False
    # The kit's macros name a FOREIGN GDS cell. With no layout given for it the
    # reader would place empty cells, so we ask for the LEF geometry instead.
    config.macro_resolution_mode = 1
    layout = db.Layout()
    layout.read(request["def"], options)

    # Pin shapes of every cell
    pins = set()
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                name = shape.property(PIN_PROPERTY)
                if name is not None:
                    pins.add((cell.name, str(name), info.layer, info.datatype))
    result = {"pins": sorted(pins)}

    top = layout.cell(request["design"])
    if top is not None:
        result["instances"] = Counter(instance.cell.name for instance in top.each_inst())

        # Shapes anywhere below the top that cover the whole die
        die = db.DPolygon([db.DPoint(x, y) for x, y in request["die"]]).to_itype(layout.dbu)
        covering = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                polygon = shapes.shape().polygon
                if polygon is not None:
                    polygon = polygon.transformed(shapes.trans())
                    if die.bbox().inside(polygon.bbox()) and (db.Region(die) - db.Region(polygon)).is_empty():
                        covering.append((info.layer, info.datatype))
                shapes.next()
        result["covering"] = covering

    Path(result_path).write_text(json.dumps(result))


# Check

def check(design_path=DEF, map_path=MAP, lef_paths=None):
    """Read the DEF back and compare the die and the pins with the DEF and LEF text."""
    design_path, map_path = Path(design_path), Path(map_path)
    lef_paths = [Path(path) for path in (lef_paths or default_lefs())]
    inputs = [("DEF", design_path), ("layer map", map_path)] + [("LEF", path) for path in lef_paths]
    for kind, path in inputs:
        if not path.is_file():
            raise ReadbackError(f"no {kind} file {path}")

    entries = read_map(map_path)
    design = read_def(design_path)
    macros = read_macros(lef_paths)
    for instance, macro in design.components.items():
        if macro not in macros:
            raise ReadbackError(f"{design_path}: instance {instance} is of macro {macro}, "
                                f"which none of the LEFs defines")

    layout, messages = read_layout(design_path, map_path, lef_paths, design)
    if "covering" not in layout:
        raise ReadbackError(f"the readback of {design_path} has no cell {design.name}")
    problems = []
    found = {}
    for cell, pin, layer, datatype in layout["pins"]:
        found.setdefault((cell, pin), set()).add((layer, datatype))

    # Die
    covering = [tuple(pair) for pair in layout["covering"]]
    if not covering:
        problems.append(f"no polygon covers the whole die, one was expected on {_gds(OUTLINE)}")
        if not any(entry[1] == "DIEAREA" for entry in entries):
            problems.append(f"{map_path} has no DIEAREA entry")
    elif len(covering) > 1:
        problems.append(f"{len(covering)} polygons cover the whole die, on "
                        f"{', '.join(_gds(pair) for pair in covering)}, and one was expected on {_gds(OUTLINE)}")
    elif covering[0] != OUTLINE:
        problems.append(f"the polygon that covers the whole die lies on {_gds(covering[0])}, "
                        f"not on {_gds(OUTLINE)}")

    # Pins on via layers, wherever they are
    for cell, pin, layer, datatype in layout["pins"]:
        for via, pair in VIA_LAYERS.items():
            if (layer, datatype) == pair:
                owner = f"DEF pin {pin}" if cell == design.name else f"LEF pin {pin} of {cell}"
                problems.append(f"{owner} lands on the {via} layer {_gds(pair)}")

    # DEF pins
    def_found = 0
    for pin, layers in sorted(design.pins.items()):
        missing = _missing(f"DEF pin {pin}", layers, found.get((design.name, pin), set()))
        problems += missing
        def_found += not missing

    # LEF pins, once a macro. The reader makes one cell of each macro and places
    # that cell for every instance, so a check of each instance would only see
    # the same shapes again.
    lef_pins = {}
    for macro in sorted(design.placed):
        for pin, layers in sorted(macros[macro].items()):
            shapes = found.get((macro, pin), set())
            for layer in sorted(layers):
                counts = lef_pins.setdefault(layer, [0, 0])
                missing = _missing(f"LEF pin {pin} of {macro}", [layer], shapes)
                problems += missing
                counts[0] += not missing
                counts[1] += 1

    # Placed instances
    instances = {macro: count for macro, count in layout["instances"].items() if macro in macros}
    for macro in sorted(set(instances) | set(design.placed)):
        if instances.get(macro, 0) != design.placed[macro]:
            problems.append(f"{macro} has {design.placed[macro]} placed instances in the DEF "
                            f"and {instances.get(macro, 0)} in the readback")

    problems += reader_problems(messages)
    return Report(design.name, design.die, len(covering), (def_found, len(design.pins)), lef_pins,
                  (sum(instances.values()), sum(design.placed.values())), len(design.placed), problems)


def reader_problems(messages):
    """Every line the reader printed, as a problem: a missing mapping or an unexpected message."""
    problems = []
    for line in messages:
        unmapped = NO_MAPPING.fullmatch(line)
        if unmapped:
            what = f"purpose '{unmapped['purpose']}'"
            if unmapped["layer"]:
                what = f"layer '{unmapped['layer']}', {what}"
            where = f" ({unmapped['where']})" if unmapped["where"] else ""
            problems.append(f"the reader has no mapping for {what}{where}")
        else:
            problems.append(f"unexpected reader message: {line}")
    return problems


def _missing(owner, layers, shapes):
    """Problems of one pin whose port geometry is on layers and whose readback is on shapes."""
    if not layers:
        return [f"{owner} has no port geometry"]
    problems = []
    for layer in sorted(layers):
        pair = PIN_LAYERS.get(layer)
        if pair is None:
            problems.append(f"{owner} is on {layer}, which has no pin layer in the kit table")
        elif pair not in shapes:
            elsewhere = ", ".join(_gds(other) for other in sorted(shapes))
            where = f"it lies on {elsewhere}" if elsewhere else "nothing of it was read"
            problems.append(f"{owner} on {layer} is not on {_gds(pair)}, {where}")
    return problems


def _gds(pair):
    return f"{pair[0]}/{pair[1]}"


if __name__ == "__main__":
    _worker(*sys.argv[1:])
