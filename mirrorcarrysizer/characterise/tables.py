"""Liberty tables of one cell at one corner, assembled from measured transients."""

from dataclasses import dataclass, field

from ..cell.arcs import POSITIVE, pick_slowest
from .settings import CharacteriseError


@dataclass
class CellTables:
    cell: str
    corner: object
    slews: tuple
    loads: dict                                       # output -> seven loads, pF
    timing: dict = field(default_factory=dict)        # (output, pin, sense) -> table name -> rows
    power: dict = field(default_factory=dict)         # (output, pin, state) -> rise_power / fall_power -> rows
    input_power: dict = field(default_factory=dict)   # (pin, state) -> rise_power / fall_power -> one row
    capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall), pF
    leakage: dict = field(default_factory=dict)       # input state -> nW
    max_capacitance: dict = field(default_factory=dict)


def crossing_load(loads, values, limit, what):
    """The load where values first reach limit, by straight lines between the points."""
    if len(loads) != len(values) or len(loads) < 2:
        raise CharacteriseError(f"{what}: need two or more loads with a value each")
    if values[0] >= limit:
        raise CharacteriseError(f"{what}: {values[0]:.4g} ns at {loads[0]:.4g} pF is already past {limit:g} ns")
    for k in range(1, len(loads)):
        if values[k] >= limit:
            share = (limit - values[k - 1]) / (values[k] - values[k - 1])
            return loads[k - 1] + share * (loads[k] - loads[k - 1])
    return None


def load_index(light, reference, max_load):
    """The kit's four light loads, then three in equal ratios from the reference to max_load."""
    if max_load <= 2 * reference:
        raise CharacteriseError(f"a max_capacitance of {max_load:.4g} pF leaves no room above "
                                f"the reference load of {reference:g} pF")
    if tuple(light)[-1] != reference or any(b <= a for a, b in zip(light, light[1:])):
        raise CharacteriseError("the light loads must rise to the reference load")
    ratio = (max_load / reference) ** (1 / 3)
    upper = [round(reference * ratio, 8), round(reference * ratio * ratio, 8), round(max_load, 8)]
    return tuple(light) + tuple(upper)


def interpolate(points, load):
    """Piecewise-straight value at load, held flat below the first point and extended above the last."""
    points = sorted(points)
    if load <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if load <= x1:
            return y0 + (load - x0) * (y1 - y0) / (x1 - x0)
    (x0, y0), (x1, y1) = points[-2], points[-1]
    return y1 + (load - x1) * (y1 - y0) / (x1 - x0)


def drive(results, outputs, ladder, max_transition, cell):
    """Load at which each output's slowest edge reaches max_transition, and the time each takes to settle."""
    limits, settle = {}, {}
    for output in outputs:
        slowest, longest = [], []
        for load in ladder:
            edges = [edge for result in results if result.run.loads[output] == load
                     for (name, _), edge in result.edges.items() if name == output]
            if not edges:
                raise CharacteriseError(f"{cell}: the drive run saw no edge of {output} at {load:g} pF")
            slowest.append(max(edge.transition for edge in edges))
            longest.append((load, max(edge.delay + edge.transition for edge in edges)))
        found = crossing_load(ladder, slowest, max_transition, f"{cell} output {output}")
        if found is None:
            raise CharacteriseError(f"{cell} output {output}: its slew stays under {max_transition:g} ns "
                                    f"up to {ladder[-1]:g} pF, the last load of the drive ladder")
        limits[output] = found
        settle[output] = longest
    return limits, settle


def rows(count_slews, count_loads):
    return [[None] * count_loads for _ in range(count_slews)]


def assemble(tables, arc_list, results, reference):
    """Fill the timing, power and capacitance tables of one cell from its pin sessions' results."""
    grid = {}
    for result in results:
        run = result.run
        if run.slew not in tables.slews or not 0 <= run.loads_index < 7:
            raise CharacteriseError(f"{tables.cell}: transient {run.tag} is off the table's grid")
        key = (run.pin, run.state, tables.slews.index(run.slew), run.loads_index)
        if key in grid:
            raise CharacteriseError(f"{tables.cell}: two transients for {key}")
        grid[key] = result
    count_slews, count_loads = len(tables.slews), 7

    def result(pin, state, i, j):
        try:
            return grid[pin, state, i, j]
        except KeyError:
            raise CharacteriseError(f"{tables.cell} at {tables.corner.name}: no transient for pin {pin} "
                                    f"in state {state} at slew {i}, load {j}") from None

    for arc in arc_list:
        rise_edge = "rise" if arc.sense == POSITIVE else "fall"
        fall_edge = "fall" if arc.sense == POSITIVE else "rise"
        group = {name: rows(count_slews, count_loads)
                 for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        for i in range(count_slews):
            for j in range(count_loads):
                for pin_edge, delay, transition in ((rise_edge, "cell_rise", "rise_transition"),
                                                    (fall_edge, "cell_fall", "fall_transition")):
                    candidates = []
                    for state in arc.states:
                        edge = result(arc.pin, state, i, j).edges[arc.output, pin_edge]
                        candidates.append((state, edge.delay, edge.transition))
                    _, group[delay][i][j], group[transition][i][j] = pick_slowest(candidates)
        tables.timing[arc.output, arc.pin, arc.sense] = group

    # energy of an event shared among the outputs it switches, one table a side state
    for arc in arc_list:
        for state in arc.states:
            group = {"rise_power": rows(count_slews, count_loads), "fall_power": rows(count_slews, count_loads)}
            for i in range(count_slews):
                for j in range(count_loads):
                    found = result(arc.pin, state, i, j)
                    for pin_edge, moving in found.switching.items():
                        if arc.output in moving:
                            name = "rise_power" if moving[arc.output] > 0 else "fall_power"
                            group[name][i][j] = found.energy[pin_edge] / len(moving)
            tables.power[arc.output, arc.pin, state] = group

    # energy of an input edge that moves no output
    switching_states = {(arc.pin, state) for arc in arc_list for state in arc.states}
    for pin in {arc.pin for arc in arc_list}:
        quiet = sorted({state for (p, state, _, _) in grid if p == pin} - {s for p, s in switching_states if p == pin})
        for state in quiet:
            tables.input_power[pin, state] = {
                f"{edge}_power": [result(pin, state, i, 0).energy[edge] for i in range(count_slews)]
                for edge in ("rise", "fall")}

    # pin capacitance at the reference point, the largest over the side states that move an output
    i, j = tables.slews.index(reference[0]), reference[1]
    for pin in sorted({arc.pin for arc in arc_list}):
        found = [r for (p, state, gi, gj), r in grid.items()
                 if (p, gi, gj) == (pin, i, j) and (pin, state) in switching_states]
        if not found:
            raise CharacteriseError(f"{tables.cell}: no transient of {pin} at the reference point")
        tables.capacitance[pin] = (max(r.charge["rise"] for r in found), max(r.charge["fall"] for r in found))
    return tables


def max_capacitance(tables, limit):
    """Load at which the slowest arc of each output reaches limit at the largest slew."""
    last = len(tables.slews) - 1
    for output, loads in tables.loads.items():
        worst = []
        for j in range(len(loads)):
            values = [group[name][last][j] for (o, _, _), group in tables.timing.items() if o == output
                      for name in ("rise_transition", "fall_transition")]
            if not values:
                raise CharacteriseError(f"{tables.cell}: no timing arc ends on {output}")
            worst.append(max(values))
        found = crossing_load(list(loads), worst, limit, f"{tables.cell} output {output} at {tables.corner.name}")
        tables.max_capacitance[output] = loads[-1] if found is None else found
    return tables


def lookup(index_1, index_2, values, slew, load):
    """Bilinear value of a Liberty table at (slew, load); a point off the table is refused."""
    if not index_1[0] <= slew <= index_1[-1]:
        raise CharacteriseError(f"slew {slew:g} ns is outside the table's {index_1[0]:g} to {index_1[-1]:g} ns")
    if not index_2[0] <= load <= index_2[-1]:
        raise CharacteriseError(f"load {load:g} pF is outside the table's {index_2[0]:g} to {index_2[-1]:g} pF")

    def span(index, value):
        for k in range(1, len(index)):
            if value <= index[k]:
                return k - 1, (value - index[k - 1]) / (index[k] - index[k - 1])
        return len(index) - 2, 1.0

    i, u = span(index_1, slew)
    j, v = span(index_2, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
