"""Verilog model of a cell, written from the function table and the tt Liberty."""

from dataclasses import dataclass
from pathlib import Path

from .. import liberty, pcells
from ..cell import arcs as side, functions
from ..characterise import settings
from ..errors import ViewError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LIBERTY = Path("lib/mirrorcarry__tt_025C_1v80.lib")
SENSES = {"positive_unate": "+", "negative_unate": "-"}


class SpecifyError(ViewError):
    pass


def reference(cell, root="."):
    """Input slew (ns) and load (pF) of the specify delays."""
    try:
        return settings.reference(root)
    except settings.CharacteriseError as error:
        raise SpecifyError(f"{cell}: {error}") from None


# Arcs of the function

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    state: tuple        # (input, bit) of every other input, in port order

    @property
    def condition(self):
        return side.condition(self.state)

    def describe(self):
        text = f"{self.pin} to {self.output} ({self.sense})"
        return f"{text} at {self.condition}" if self.state else text


def arcs(function, inputs):
    """Every side state that lets an input move the output, with the sense it gives there."""
    found = []
    for pin in inputs:
        for state in side.side_states(inputs, pin):
            step = side.response(function, pin, state)
            if step:
                found.append(Arc(pin, function.output, side.POSITIVE if step > 0 else side.NEGATIVE, state))
    return found


# Timing groups of the Liberty

@dataclass(frozen=True)
class Timing:
    group: object
    pin: str
    sense: str
    when: tuple | None

    def allows(self, arc):
        if arc.pin != self.pin or arc.sense != self.sense:
            return False
        return self.when is None or functions.evaluate(self.when, dict(arc.state)) == 1


def _timings(cell, output, pin_group, inputs):
    timings = []
    for group in pin_group.find_all("timing"):
        where = f"{cell}: {output} timing at {group.where}"
        pin = group.attributes.get("related_pin")
        if pin not in inputs:
            raise SpecifyError(f"{where}: related_pin {pin!r} is not an input of the cell")
        sense = group.attributes.get("timing_sense")
        if sense not in SENSES:
            raise SpecifyError(f"{where}: timing_sense {sense!r} is neither positive_unate nor negative_unate")
        kind = group.attributes.get("timing_type", "combinational")
        if kind != "combinational":
            raise SpecifyError(f"{where}: timing_type {kind!r} is not combinational")
        when = group.attributes.get("when")
        if when is not None:
            try:
                when = functions.parse(when)
            except (TypeError, ValueError) as error:
                raise SpecifyError(f"{where}: when {when!r}: {error}") from None
            others = set(inputs) - {pin}
            stray = sorted(functions.pins(when) - others)
            if stray:
                raise SpecifyError(f"{where}: when names {', '.join(stray)}, "
                                   f"which is not another input of the cell")
        timings.append(Timing(group, pin, sense, when))
    return timings


def _delay(cell, timing, table, point):
    group = timing.group.find(table)
    if group is None:
        raise SpecifyError(f"{cell}: timing group at {timing.group.where} has no {table}")
    try:
        return liberty.entry(group, *point)[0]
    except liberty.LibertyError as error:
        raise SpecifyError(f"{cell}: {error}") from None


def specify(cell, table, inputs, root="."):
    """The path lines of a cell, each with the cell_rise and cell_fall of its timing group."""
    point = reference(cell, root)
    path = Path(root) / LIBERTY
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise SpecifyError(f"{cell}: {error}") from None
    cell_group = library.find("cell", cell)
    if cell_group is None:
        raise SpecifyError(f"{cell}: not a cell of {path}")

    lines = []
    for function in table:
        pin_group = cell_group.find("pin", function.output)
        if pin_group is None:
            raise SpecifyError(f"{cell}: output {function.output} is not a pin of the cell in {path}")
        timings = _timings(cell, function.output, pin_group, inputs)

        used = set()
        for arc in arcs(function, inputs):
            matches = [index for index, timing in enumerate(timings) if timing.allows(arc)]
            if not matches:
                raise SpecifyError(f"{cell}: {path} has no timing group for {arc.describe()}")
            if len(matches) > 1:
                places = ", ".join(timings[index].group.where for index in matches)
                raise SpecifyError(f"{cell}: {arc.describe()} has more than one timing group ({places})")
            used.add(matches[0])
            timing = timings[matches[0]]
            rise = _delay(cell, timing, "cell_rise", point)
            fall = _delay(cell, timing, "cell_fall", point)
            condition = f"if ({arc.condition}) " if arc.state else ""
            lines.append(f"{condition}({arc.pin} {SENSES[arc.sense]}=> {arc.output}) = ({rise}, {fall});")

        for index, timing in enumerate(timings):
            if index not in used:
                raise SpecifyError(f"{cell}: timing group at {timing.group.where} is {timing.sense} from "
                                   f"{timing.pin} to {function.output}, which no side state gives")
    return lines


def text(cell, root="."):
    spec = pcells.definition(cell)
    table = functions.table(cell, root)
    inputs, outputs = spec.inputs(), spec.outputs()
    paths = specify(cell, table, inputs, root)
    supplies = [port for port in spec.ports if port in SUPPLIES]
    width = max(len(port) for port in outputs)

    lines = [
        f"// Generated by mirrorcarrysizer verilog from {functions.TABLE} and {LIBERTY}; "
        f"rebuild it, do not edit",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell} (",
    ]

    # Port list in the schematic's order, supplies only with USE_POWER_PINS
    last = spec.ports[-1]
    for port in spec.ports:
        if port == supplies[0]:
            lines.append("`ifdef USE_POWER_PINS")
        lines.append(f"    {port}{'' if port == last else ','}")
        if port == supplies[-1]:
            lines.append("`endif")
    lines += [");", ""]

    for port in inputs:
        lines.append(f"    input  {port};")
    lines.append("`ifdef USE_POWER_PINS")
    for port in supplies:
        lines.append(f"    input  {port};")
    lines.append("`endif")
    for port in outputs:
        lines.append(f"    output {port};")
    lines.append("")

    for function in table:
        lines.append(f"    assign {function.output.ljust(width)} = {functions.verilog(function.tree)};")

    lines += ["", "    specify"]
    lines += [f"        {path}" for path in paths]
    lines.append("    endspecify")

    lines += ["", "endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def write(cell, out_dir="build/verilog", root="."):
    """Write out_dir/CELL.v; nothing is left there when the table, the Liberty or the cell is wrong."""
    out = Path(out_dir)
    path = out / f"{cell}.v"
    path.unlink(missing_ok=True)
    content = text(cell, root)
    out.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path
