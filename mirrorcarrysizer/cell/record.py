"""One record of a cell: its ports, devices, functions and arcs, resolved once."""

from dataclasses import dataclass

from .. import pcells
from . import arcs as arc_table, functions
from .kit import KitError


@dataclass(frozen=True)
class CellRecord:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    devices: tuple              # (device, type, gate net, column)
    functions: dict             # output -> functions.Function
    arcs: tuple                 # arcs.Arc, a sense of one pin to one output each

    def device_types(self):
        return {name: kind for name, kind, _, _ in self.devices}

    def levels(self, pin, state, level):
        """Every output's level with pin at level and the other inputs as in state."""
        values = {**dict(state), pin: level}
        return {output: functions.evaluate(function.tree, values)
                for output, function in self.functions.items()}

    def pairs(self):
        """Every (pin, output) that some side state sensitises, in port order."""
        found = {(arc.pin, arc.output) for arc in self.arcs}
        return [(pin, output) for pin in self.inputs for output in self.outputs if (pin, output) in found]

    def sensitising(self, pin):
        """Side states of pin in which at least one output follows it."""
        return [state for state in arc_table.side_states(self.inputs, pin)
                if self.levels(pin, state, 0) != self.levels(pin, state, 1)]


def resolve(cell, root="."):
    definition = pcells.definition(cell)
    table = {function.output: function for function in functions.table(cell, root)}
    return CellRecord(cell, tuple(definition.ports), tuple(definition.inputs()), tuple(definition.outputs()),
                      tuple(definition.devices), table, tuple(arc_table.arcs(cell, root)))


def kit_record(nearest, ports):
    """The record of a kit cell from its functions in spec/kit.toml and the ports of its netlist."""
    missing = sorted((set(nearest.kit_inputs) | set(nearest.functions)) - set(ports))
    if missing:
        raise KitError(f"{nearest.kit}: the netlist lacks port {', '.join(missing)}")
    inputs = tuple(port for port in ports if port in nearest.kit_inputs)
    outputs = tuple(port for port in ports if port in nearest.functions)
    table = {output: nearest.functions[output] for output in outputs}
    return CellRecord(nearest.kit, tuple(ports), inputs, outputs, (), table,
                      tuple(arc_table.arcs_of(inputs, list(table.values()))))
