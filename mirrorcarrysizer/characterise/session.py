"""One ngspice session of a cell at a corner, in its own run folder."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice_models
from ..cell import functions
from . import measure
from .settings import CharacteriseError

SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
START = 0.02          # ns before the rising ramp
SETTLED = 0.01        # share of the swing that counts as on the rail
QUIET = 1e-6          # A, supply current that counts as settled
NS, PF = 1e-9, 1e-12
SLEW_SHARE = 0.6      # of the swing, between the 20% and 80% points of a slew
GMIN = 1e-12          # S, ngspice's default


def full_ramp(slew):
    """Time of a straight ramp from rail to rail whose 20% to 80% time is slew."""
    return slew / SLEW_SHARE


def drive_wait(slew, load):
    """Hold and settle time (ns) of a transient at slew into load: about 100 ns a pF allows for a
    weak x1 output."""
    return full_ramp(slew) + 100 * load + 2


def max_step(ramp):
    """Largest time step: half the input ramp, so the ramp's corners and the output edge are
    resolved by ngspice's own error control, and the quiet hold takes few points."""
    return min(max(ramp / 2, 0.002), 0.1)

# ngspice goes on after many faults in a deck, so its messages are read too
TROUBLE = re.compile(r"^\s*(error|fatal)|could not find|ignored|singular matrix|gmin stepping failed"
                     r"|timestep too small|not found|unknown", re.IGNORECASE)

# A new stop condition whose time lies before the end of the last, halted transient
# draws this warning, and ngspice still stops the next transient on it
HARMLESS = re.compile(r"command 'stop' would set breakpoint in the past")


@dataclass
class Transient:
    """The pin rises and falls once, with the side state and loads held."""
    tag: str
    pin: str
    state: tuple
    slew: float                 # ns, 20% to 80%
    loads: dict                 # pF by output
    hold: float                 # ns at the high level
    settle: float               # ns allowed after the falling ramp
    step: float                 # ns, largest time step
    loads_index: int = -1       # column of the load index, in table runs

    @property
    def ramp(self):
        return full_ramp(self.slew)

    @property
    def fall_start(self):
        return START + self.ramp + self.hold

    @property
    def stop(self):
        return self.fall_start + self.ramp + self.settle


@dataclass
class Session:
    cell: str
    corner: object
    name: str                   # the input pin, or "drive"
    netlist: Path
    ports: list
    inputs: list
    outputs: dict               # output -> function
    folder: Path
    transients: list = field(default_factory=list)
    leakage_states: list = field(default_factory=list)

    def where(self, run=None):
        if run is not None and self.name not in self.inputs:
            return f"{self.cell} at {self.corner.name}, pin {run.pin} ({self.name} run)"
        what = f"pin {self.name}" if self.name in self.inputs else f"{self.name} run"
        return f"{self.cell} at {self.corner.name}, {what}"

    def fail(self, message, run=None):
        raise CharacteriseError(f"{self.where(run)}: {message}")

    def levels(self, pin, state, level):
        values = {**dict(state), pin: level}
        return {output: functions.evaluate(function.tree, values)
                for output, function in self.outputs.items()}


def _node(port):
    return port.lower()


def _number(value, unit=""):
    return f"{value:.9g}{unit}"


def circuit(session, models, header=None):
    """The deck's title, models, supplies, sources, loads and the cell, up to .control. A header
    file, where given, brings the models and the temperature instead of the corner's section of
    the model library."""
    corner, vdd = session.corner, session.corner.vdd
    lines = [f"* {session.cell}, {session.where()}, {vdd:.2f} V, {corner.temp:g} C"]
    if header is None:
        lines += spice_models.corner_lines(models, corner.process)
        lines += [f'.include "{session.netlist}"', f".temp {corner.temp:g}"]
    else:
        lines += [f'.include "{Path(header).resolve()}"', f'.include "{session.netlist}"']
    lines += [
        "* the default truncation error puts too few points on a fast edge after a slow ramp",
        ".option method=gear trtol=0.15 chgtol=1e-16",
        "",
        "* supplies",
    ]
    for port in session.ports:
        if port in SUPPLIES:
            lines.append(f"v{_node(port)} {_node(port)} 0 {SUPPLIES[port] * vdd:g}")
    lines += ["", "* inputs"]
    for port in session.inputs:
        lines.append(f"vin_{_node(port)} {_node(port)} 0 dc 0 pulse(0 0 1n 1n 1n 1n 10n)")
    lines += ["", "* loads"]
    for output in session.outputs:
        lines.append(f"cload_{_node(output)} {_node(output)} 0 1f")
    lines += ["", f"xdut {' '.join(_node(p) for p in session.ports)} {session.cell}", "", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    return lines


def corner_header(corner, models, path):
    """Models, temperature and vdd of a corner, as signoff's header gives them."""
    lines = [f"* {corner.condition}", *spice_models.corner_lines(models, corner.process),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def check_header(header, corner):
    """The header must set the corner's temperature and vdd."""
    path = Path(header)
    if not path.is_file():
        raise CharacteriseError(f"no SPICE header {path}")
    text = path.read_text(errors="replace")
    temps = [float(value) for value in re.findall(r"(?im)^\.temp\s+(\S+)", text)]
    vdds = [float(value) for value in re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)]
    if not temps or abs(temps[-1] - corner.temp) > 1e-6:
        raise CharacteriseError(f"{path} sets no .temp {corner.temp:g} for corner {corner.name}")
    if not vdds or abs(vdds[-1] - corner.vdd) > 1e-6:
        raise CharacteriseError(f"{path} sets no .param vdd={corner.vdd:g} for corner {corner.name}")


def analyses(session, leakage_gmin=None):
    """Control lines of the session's leakage states and transients, at its corner's supply.
    leakage_gmin (S), where given, replaces ngspice's gmin for the operating points alone."""
    vdd = session.corner.vdd
    lines = []

    # leakage of every input state
    if leakage_gmin is not None and session.leakage_states:
        lines.append(f"option gmin={leakage_gmin:g}")
    for tag, state in session.leakage_states:
        for name, level in state:
            lines.append(f"alter vin_{_node(name)} dc={level * vdd:g}")
        lines += ["op", f"wrdata {tag}.txt i(vvpwr) i(vvpb)", "destroy all"]
    if leakage_gmin is not None and session.leakage_states:
        lines.append(f"option gmin={GMIN:g}")
    for port in session.inputs:
        lines.append(f"alter vin_{_node(port)} dc=0")

    # one transient a slew and load; side inputs get flat pulses at their level
    for run in session.transients:
        pin = _node(run.pin)
        vectors = [f"v({pin})"] + [f"v({_node(o)})" for o in session.outputs]
        vectors += [f"i(vin_{pin})", "i(vvpwr)", "i(vvpb)"]
        lines.append("")
        for name, level in run.state:
            flat = level * vdd
            lines.append(f"alter @vin_{_node(name)}[pulse] = [ {flat:g} {flat:g} 0 1n 1n 1n 10n ]")
        pulse = [0, f"{vdd:g}", _number(START, "n"), _number(run.ramp, "n"), _number(run.ramp, "n"),
                 _number(run.hold, "n"), _number(10 * run.stop, "n")]
        lines.append(f"alter @vin_{pin}[pulse] = [ {' '.join(str(p) for p in pulse)} ]")
        for output, load in run.loads.items():
            lines.append(f"alter cload_{_node(output)} = {_number(load, 'p')}")
        conditions = [f"when time > {_number(run.fall_start + run.ramp, 'n')}"]
        for output, level in session.levels(run.pin, run.state, 0).items():
            rail = level * vdd
            conditions.append(f"when v({_node(output)}) > {rail - SETTLED * vdd:.6g}")
            conditions.append(f"when v({_node(output)}) < {rail + SETTLED * vdd:.6g}")
        conditions.append(f"when vvpwr#branch > {-QUIET:g} when vvpwr#branch < {QUIET:g}")
        lines += ["delete all", "stop " + " ".join(conditions),
                  f"tran {_number(run.step, 'n')} {_number(run.stop, 'n')} 0 {_number(run.step, 'n')}",
                  f"wrdata {run.tag}.txt {' '.join(vectors)}", "destroy all"]
    return lines


END = ["", "quit", ".endc", ".end", ""]


def deck(session, models):
    return "\n".join(circuit(session, models) + analyses(session) + END)


# Running and reading

@dataclass
class Edge:
    delay: float                # ns, 50% of the pin to 50% of the output
    transition: float           # ns, 20% to 80%


@dataclass
class Result:
    """What one transient gave: edges by (output, pin edge), energy by pin edge, pin charge."""
    run: Transient
    edges: dict
    energy: dict                # pJ, inside the cell, by pin edge "rise" or "fall"
    switching: dict             # outputs that switch, with their direction, by pin edge
    charge: dict                # pF, charge over swing drawn at the pin, by pin edge


def measure_transient(session, run, columns):
    vdd = session.corner.vdd
    pin = _node(run.pin)

    def fail(message):
        session.fail(f"transient {run.tag}: {message}", run)

    try:
        time = columns["time"]
        pin_wave = columns[f"v({pin})"]
        pin_current = columns[f"i(vin_{pin})"]
        drain = columns["i(vvpwr)"]
        supply = [a + b for a, b in zip(drain, columns["i(vvpb)"])]
        waves = {o: columns[f"v({_node(o)})"] for o in session.outputs}
    except KeyError as error:
        fail(f"ngspice wrote no vector {error.args[0]}")
    end = time[-1]
    if end / NS < run.fall_start + run.ramp - 1e-6:
        fail(f"the transient ends at {end / NS:.4g} ns, before the falling ramp")

    windows = {"rise": (START * NS, run.fall_start * NS), "fall": (run.fall_start * NS, end)}
    before = session.levels(run.pin, run.state, 0)
    after = session.levels(run.pin, run.state, 1)
    edges, energy, switching, charge = {}, {}, {}, {}
    for pin_edge, (start, stop) in windows.items():
        rising_pin = pin_edge == "rise"
        middle = measure.crossing(time, pin_wave, 0.5 * vdd, rising_pin, start, stop)
        if middle is None:
            fail(f"the pin does not cross 50% on its {pin_edge}")
        old, new = (before, after) if rising_pin else (after, before)

        # every output ends on its rail, and the supply is quiet
        if abs(measure.value_at(time, drain, stop)) > QUIET:
            fail(f"VPWR still draws {-measure.value_at(time, drain, stop):.3g} A at {stop / NS:.4g} ns, "
                 f"the end of the pin's {pin_edge}")
        for output, wave in waves.items():
            level = measure.value_at(time, wave, stop)
            if abs(level - new[output] * vdd) > 2 * SETTLED * vdd:
                fail(f"{output} is at {level:.3f} V, not settled to {new[output] * vdd:g} V "
                     f"at {stop / NS:.4g} ns, the end of the pin's {pin_edge}")

        moving = {o: new[o] - old[o] for o in waves if new[o] != old[o]}
        for output, direction in moving.items():
            found = measure.edge(time, waves[output], vdd, direction > 0, start, stop)
            if found is None:
                fail(f"no {'rising' if direction > 0 else 'falling'} edge of {output} "
                     f"after the pin's {pin_edge}")
            crossing, transition = found
            edges[output, pin_edge] = Edge((crossing - middle) / NS, transition / NS)

        # energy from the supplies, less the leakage of the state reached and the loads charged
        drawn = -vdd * measure.integral(time, supply, start, stop)
        settled = run.fall_start * NS if rising_pin else time[0]
        leakage = -vdd * measure.value_at(time, supply, settled) * (stop - start)
        charged = sum(run.loads[o] * PF * vdd * vdd for o, d in moving.items() if d > 0)
        energy[pin_edge] = (drawn - leakage - charged) / PF
        switching[pin_edge] = moving

        sign = -1 if rising_pin else 1
        charge[pin_edge] = sign * measure.integral(time, pin_current, start, stop) / vdd / PF
    return Result(run, edges, energy, switching, charge)


def execute(folder, text, fail):
    """Run a deck with ngspice in a new run folder, on one thread, and refuse any trouble it reports."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "session.sp").write_text(text)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        fail("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "session.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if TROUBLE.search(line) and not HARMLESS.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) if errors else f"exit status {result.returncode}"
        fail(f"ngspice failed: {detail} (log in {folder / 'ngspice.log'})")


def collect(session):
    """Leakage by state (nW) and the measured transients of a session whose deck has run."""
    folder = Path(session.folder)
    leakage = {}
    for tag, state in session.leakage_states:
        try:
            columns = measure.read_columns(folder / f"{tag}.txt")
        except CharacteriseError as error:
            session.fail(str(error))
        try:
            current = columns["i(vvpwr)"][0] + columns["i(vvpb)"][0]
        except (KeyError, IndexError):
            session.fail(f"{tag}.txt lacks the supply currents")
        leakage[state] = -current * session.corner.vdd / 1e-9
    results = []
    for transient in session.transients:
        try:
            columns = measure.read_columns(folder / f"{transient.tag}.txt")
        except CharacteriseError as error:
            session.fail(str(error), transient)
        results.append(measure_transient(session, transient, columns))

    # waveforms are kept only where a session fails
    for transient in session.transients:
        (folder / f"{transient.tag}.txt").unlink()
    return leakage, results


def run(session, models):
    """Run the session's deck in its own folder and measure every transient in it."""
    execute(session.folder, deck(session, models), session.fail)
    return collect(session)
