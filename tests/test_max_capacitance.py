import os
import subprocess

import pytest

from library_views import (SUPPLIES, corner, functions, kit_models, netlist, ngspice, ngspice_trouble, output_pin,
                           sensitising)
from mirrorcarrysizer.spice_models import corner_lines

CORNERS = ("tt", "ss")
SLEW = 1.5                  # ns, 20% to 80%, the largest of the tables
START = 1.0                 # ns before the rising ramp
HOLD = 12.0                 # ns at the high level
SETTLE = 12.0               # ns after the falling ramp
STEP = 0.01                 # ns, largest time step
TOLERANCE = 0.05
TIMEOUT = 300               # s for one corner's ngspice run


def deck(where, library):
    """One transient for the corner, with an instance of a cell for every input and side state that switches an output.

    Every output carries its own max_capacitance, as in the last column of the tables.
    """
    ramp = SLEW / 0.6
    vdd = where.vdd
    lines = [f"* output slews at max_capacitance, {where.name}", *corner_lines(kit_models(), where.process)]
    instances, cases = [], []

    # an instance for each input and side state
    for cell, outputs in functions().items():
        subcircuit = netlist(cell)
        lacking = [o for o in outputs if o not in subcircuit.ports]
        assert not lacking, f"{cell}: the extracted netlist lacks output {', '.join(lacking)}"
        lines.append(f'.include "{subcircuit.path}"')
        loads = {o: output_pin(library, cell, o).attributes.get("max_capacitance") for o in outputs}
        limits = {o: output_pin(library, cell, o).attributes.get("max_transition") for o in outputs}
        assert None not in loads.values() and None not in limits.values(), \
            f"{cell}: an output lacks max_capacitance or max_transition in {where.liberty_path.name}"

        for number, (pin, state, moving) in enumerate(sensitising(outputs, subcircuit.inputs(outputs))):
            tag = f"{cell}_{number}"
            nodes = {}
            for port in subcircuit.ports:
                level = SUPPLIES.get(port, state.get(port))
                nodes[port] = f"{tag}_{port}" if level is None else "vdd" if level else "0"
            instances.append(f"x{tag} {' '.join(nodes[p] for p in subcircuit.ports)} {cell}")
            instances.append(f"v{tag} {nodes[pin]} 0 pulse(0 {vdd:g} {START}n {ramp:.6g}n {ramp:.6g}n {HOLD}n 1000n)")
            for output in outputs:
                instances.append(f"c{tag}_{output} {nodes[output]} 0 {loads[output]}p")
            for output, step in moving.items():
                cases.append(dict(cell=cell, output=output, pin=pin, state=state, follows=step > 0,
                                  load=float(loads[output]), limit=float(limits[output]), node=nodes[output]))

    # one transient, every waveform written
    stop = START + 2 * ramp + HOLD + SETTLE
    vectors = " ".join(f"v({node})" for node in sorted({case["node"] for case in cases}))
    lines += [f".temp {where.temp:g}", f"vvdd vdd 0 {vdd:g}", "", *instances, "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran {STEP}n {stop:.6g}n 0 {STEP}n", f"wrdata slews.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), cases


def start(where, folder):
    library = where.library()
    text, cases = deck(where, library)
    folder.mkdir(parents=True)
    (folder / "slews.sp").write_text(text)
    process = subprocess.Popen([ngspice(), "-b", "slews.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    return cases, process


def columns(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    found = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        assert len(words) == len(names), f"{path.name} line {number}: {len(words)} values for {len(names)} vectors"
        for name, word in zip(names, words):
            found[name].append(float(word))
    return found


def crossings(time, wave, level, rising, start, end):
    found = []
    for k in range(1, len(time)):
        if start <= time[k] <= end:
            before, after = wave[k - 1], wave[k]
            if (before < level <= after) if rising else (before > level >= after):
                found.append(time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before))
    return found


def slew(time, wave, vdd, rising, start, end, what):
    """20% to 80% time of the one output edge between start and end, ns."""
    points = [crossings(time, wave, share * vdd, rising, start, end) for share in (0.2, 0.5, 0.8)]
    assert [len(p) for p in points] == [1, 1, 1], \
        f"{what}: {[len(p) for p in points]} crossings of 20%, 50% and 80% where one edge was expected"
    return abs(points[2][0] - points[0][0]) / 1e-9


def measure(where, folder, cases, process):
    try:
        log, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        pytest.fail(f"ngspice at {where.name} ran past {TIMEOUT} s")
    (folder / "ngspice.log").write_text(log)
    errors = ngspice_trouble(log)
    assert process.returncode == 0 and not errors, \
        f"ngspice at {where.name} failed: {(errors or [f'exit status {process.returncode}'])[0]}"
    assert (folder / "slews.txt").is_file(), f"ngspice at {where.name} wrote no waveforms (log in {folder})"

    # each output settled before the next edge, then both slews
    waves = columns(folder / "slews.txt")
    time = waves["time"]
    fall_start = (START + SLEW / 0.6 + HOLD) * 1e-9
    found = {}
    for case in cases:
        wave = waves[f"v({case['node']})"]
        what = f"{case['cell']} {case['output']} from {case['pin']} with {case['state']} at {where.name}"
        rises_first = case["follows"]
        for moment, high in ((fall_start, rises_first), (time[-1], not rises_first)):
            index = max(k for k in range(len(time)) if time[k] <= moment)
            assert abs(wave[index] / where.vdd - high) < 0.02, \
                f"{what}: {wave[index]:.3f} V at {time[index] / 1e-9:.1f} ns, not settled on its rail"
        first = slew(time, wave, where.vdd, rises_first, 0, fall_start, what)
        second = slew(time, wave, where.vdd, not rises_first, fall_start, time[-1], what)
        edges = {"rise": first, "fall": second} if rises_first else {"rise": second, "fall": first}
        found.setdefault((case["cell"], case["output"]), []).append({**case, "edges": edges})
    return found


@pytest.fixture(scope="module")
def slews(tmp_path_factory):
    """Output slews at every corner, from one ngspice run a corner, the runs side by side."""
    base = tmp_path_factory.mktemp("max_capacitance")
    running = {}
    try:
        for name in CORNERS:
            where = corner(name)
            running[name] = (where, base / name, *start(where, base / name))
        return {name: measure(*run) for name, run in running.items()}
    finally:
        for *_, process in running.values():
            if process.poll() is None:
                process.kill()
                process.communicate()


def outputs():
    return [(cell, output) for cell, table in functions().items() for output in table]


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("cell, output", outputs())
def test_slowest_arc_reaches_max_transition_at_max_capacitance(slews, name, cell, output):
    """At max_capacitance and the largest input slew, the slowest of the output's edges takes max_transition."""
    found = slews[name].get((cell, output))
    assert found, f"{cell} {output} at {name}: no input switches it"
    case = max(found, key=lambda c: max(c["edges"].values()))
    edge, value = max(case["edges"].items(), key=lambda item: item[1])
    assert value == pytest.approx(case["limit"], rel=TOLERANCE), (
        f"{cell} {output} at {name}: slowest slew {value:.3f} ns ({edge} from {case['pin']} with {case['state']}) "
        f"at max_capacitance {case['load']:.4f} pF, max_transition {case['limit']:g} ns")
