"""The sizing loop's measurement of one candidate: one ngspice session over every corner."""

from dataclasses import dataclass
from pathlib import Path

from ..characterise import leakage_states, session as sessions
from ..characterise.settings import CharacteriseError

TYPICAL = "tt"

# ngspice's default gmin of 1e-12 S across every junction carries about four
# fifths of a cell's leakage at tt, and it does not change with width, so the
# operating points of the loop run with a gmin too small to count.
LEAKAGE_GMIN = 1e-18


@dataclass
class Figures:
    """What one candidate measured, by corner."""
    arcs: dict                  # (pin, output, corner) -> (rise, fall) ns, slowest state, reference load
    balance: dict               # corner -> ns, largest |rise - fall| over arcs and side states
    worst: dict                 # corner -> (pin, output, side state) that sets the balance
    delay: dict                 # corner -> ns, weighted mean of rise and fall over the arcs
    energy: dict                # corner -> fJ, mean over the switching pin edges
    leakage: dict               # corner -> pW, mean over the input states

    @staticmethod
    def _mean(values):
        return sum(values.values()) / len(values)

    @property
    def B(self):
        return max(self.balance.values())

    @property
    def D(self):
        return self._mean(self.delay)

    @property
    def E(self):
        return self._mean(self.energy)

    @property
    def L(self):
        return self._mean(self.leakage)


def plan(cell, spec, netlist, ports, corners, folder):
    """One characteriser session a corner, all sharing one run folder and one deck."""
    missing = [port for port in cell.ports if port not in ports]
    if missing:
        raise CharacteriseError(f"{cell.name}: the extracted netlist {netlist} lacks port {', '.join(missing)}")
    reference = {output: spec.load for output in cell.outputs}
    own_loads = [arc for arc in spec.arcs if arc.load != spec.load]
    step = sessions.max_step(sessions.full_ramp(spec.slew))
    runs = []
    for corner in corners:
        run = sessions.Session(cell.name, corner, "sizing", Path(netlist).resolve(), list(ports),
                               list(cell.inputs), dict(cell.functions), Path(folder))
        run.leakage_states = [(f"{corner.name}_{tag}", state) for tag, state in leakage_states(run.inputs)]
        run.transients += reference_transients(cell, corner, spec.slew, spec.load)

        # arcs whose delay counts at a load of their own
        for arc in own_loads:
            for number, state in enumerate(cell.sensitising(arc.pin)):
                if cell.levels(arc.pin, state, 0)[arc.output] == cell.levels(arc.pin, state, 1)[arc.output]:
                    continue
                wait = sessions.drive_wait(spec.slew, max(spec.load, arc.load))
                run.transients.append(sessions.Transient(
                    f"{corner.name}_{arc.pin}_{number}_{arc.output}", arc.pin, state, spec.slew,
                    {**reference, arc.output: arc.load}, hold=wait, settle=wait, step=step))
        runs.append(run)
    return runs


def reference_transients(cell, corner, slew, load):
    """Every input in every side state that sensitises it, at slew, with load on every output."""
    wait = sessions.drive_wait(slew, load)
    step = sessions.max_step(sessions.full_ramp(slew))
    loads = {output: load for output in cell.outputs}
    return [sessions.Transient(f"{corner.name}_{pin}_{number}", pin, state, slew, dict(loads),
                               hold=wait, settle=wait, step=step)
            for pin in cell.inputs for number, state in enumerate(cell.sensitising(pin))]


def output_edges(results):
    """Delays (ns) by (pin, output, side state, load of the output), each a dict of rise and fall."""
    edges = {}
    for result in results:
        transient = result.run
        for pin_edge, moving in result.switching.items():
            for output, direction in moving.items():
                key = (transient.pin, output, transient.state, transient.loads[output])
                edge = "rise" if direction > 0 else "fall"
                edges.setdefault(key, {})[edge] = result.edges[output, pin_edge].delay
    return edges


def largest_difference(edges, load, fail):
    """The largest |rise - fall| (ns) over the arcs and side states at load, and the
    (pin, output, side state) that sets it; the first one on a tie."""
    largest, worst = None, None
    for (pin, output, state, edge_load), pair in edges.items():
        if edge_load != load:
            continue
        if set(pair) != {"rise", "fall"}:
            side = ", ".join(f"{name}={level}" for name, level in state)
            fail(f"{pin} to {output} with {side} gave only a {', '.join(pair)} edge")
        difference = abs(pair["rise"] - pair["fall"])
        if largest is None or difference > largest:
            largest, worst = difference, (pin, output, state)
    if largest is None:
        fail(f"no arc was measured at {load:g} pF")
    return largest, worst


def slowest(edges, pin, output, load, fail):
    """The slowest rise and the slowest fall (ns) of an arc at load over its side states."""
    pairs = [pair for (p, o, _, l), pair in edges.items() if (p, o, l) == (pin, output, load)]
    if not pairs or any(set(pair) != {"rise", "fall"} for pair in pairs):
        fail(f"{pin} to {output} at {load} pF did not give both output edges in every side state")
    return max(pair["rise"] for pair in pairs), max(pair["fall"] for pair in pairs)


def deck(runs, models):
    """The deck of every corner. The non-typical corner's models are loaded once, and the typical
    corner is reached from them by corner_factor=0, since a second corner's models would be ignored."""
    others = {run.corner.process for run in runs if run.corner.process != TYPICAL}
    if len(others) > 1:
        raise CharacteriseError(f"one session reaches only tt and one other process, not {sorted(others)}")
    order = sorted(runs, key=lambda run: run.corner.process == TYPICAL)
    lines = sessions.circuit(order[0], models)
    for number, run in enumerate(order):
        corner = run.corner
        lines += ["", f"* corner {corner.name}"]
        if number:
            if corner.process != order[0].corner.process:
                lines += ["alterparam corner_factor=0", "reset"]
            lines.append(f"option temp={corner.temp:g}")
            for port, level in sessions.SUPPLIES.items():
                if level and port in run.ports:
                    lines.append(f"alter v{port.lower()} dc={corner.vdd:g}")
        lines += sessions.analyses(run, leakage_gmin=LEAKAGE_GMIN)
    return "\n".join(lines + sessions.END)


def figures(cell, spec, runs, measured):
    """The loop's figures from each corner's leakage and transients."""
    arcs, balance, worst, delay, energy, leakage = {}, {}, {}, {}, {}, {}
    for run in runs:
        corner = run.corner.name
        states, results = measured[corner]
        leakage[corner] = 1000 * sum(states.values()) / len(states)

        # edges of the reference runs, then those of the arcs with loads of their own
        reference, own = [], []
        for result in results:
            at_reference = all(load == spec.load for load in result.run.loads.values())
            (reference if at_reference else own).append(result)
        edges = output_edges(reference)
        edges.update((key, pair) for key, pair in output_edges(own).items() if key[3] != spec.load)
        energies = [1000 * result.energy[edge] for result in reference for edge in ("rise", "fall")]
        if not energies:
            run.fail("no transient switched an output")
        energy[corner] = sum(energies) / len(energies)

        balance[corner], worst[corner] = largest_difference(edges, spec.load, run.fail)

        for pin, output in cell.pairs():
            arcs[pin, output, corner] = slowest(edges, pin, output, spec.load, run.fail)
        total = sum(arc.weight for arc in spec.arcs)
        delay[corner] = sum(arc.weight * sum(slowest(edges, arc.pin, arc.output, arc.load, run.fail)) / 2
                            for arc in spec.arcs) / total
    return Figures(arcs, balance, worst, delay, energy, leakage)


def measure(cell, spec, netlist, ports, corners, models, folder):
    """Run the candidate's session in folder and return its figures."""
    runs = plan(cell, spec, netlist, ports, corners, folder)
    sessions.execute(folder, deck(runs, models), runs[0].fail)
    measured = {run.corner.name: sessions.collect(run) for run in runs}
    return figures(cell, spec, runs, measured)


def balance_term(B, bound, penalty):
    """B with the penalty for what lies beyond the bound."""
    return B + penalty * max(0.0, B - bound)


def objective(spec, point, start):
    """J of a point, each term over its value at the start."""
    w = spec.weights
    return (w["w_delay"] * point.figures.D / start.figures.D
            + w["w_balance"] * balance_term(point.figures.B, spec.bound, spec.penalty) / start.figures.B
            + w["w_energy"] * point.figures.E / start.figures.E
            + w["w_leakage"] * point.figures.L / start.figures.L
            + w["w_area"] * point.sites / start.sites)
