"""Results of the sizing loop's session as ngspice would give them, with made-up delays."""

from mirrorcarrysizer.characterise import session
from mirrorcarrysizer.characterise.settings import Corner
from mirrorcarrysizer.sizing import bench

TT = Corner("tt", "tt", 1.8, 25.0)
SS = Corner("ss", "ss", 1.6, 100.0)


def measured(cell, cell_spec, delay, corners=(TT, SS)):
    """Runs and results with each edge's delay from delay(corner, pin, state, output, edge, load) in ns."""
    runs = bench.plan(cell, cell_spec, "cell.spice", list(cell.ports), list(corners), "unused")
    found = {}
    for run in runs:
        results = []
        for transient in run.transients:
            before = cell.levels(transient.pin, transient.state, 0)
            after = cell.levels(transient.pin, transient.state, 1)
            edges, switching = {}, {}
            for pin_edge, old, new in (("rise", before, after), ("fall", after, before)):
                moving = {o: new[o] - old[o] for o in cell.outputs if new[o] != old[o]}
                switching[pin_edge] = moving
                for output, direction in moving.items():
                    edge = "rise" if direction > 0 else "fall"
                    value = delay(run.corner.name, transient.pin, transient.state, output, edge,
                                  transient.loads[output])
                    edges[output, pin_edge] = session.Edge(value, 0.05)
            results.append(session.Result(transient, edges, {"rise": 0.007, "fall": 0.006}, switching, {}))
        found[run.corner.name] = ({state: 0.012 for _, state in run.leakage_states}, results)
    return runs, found
