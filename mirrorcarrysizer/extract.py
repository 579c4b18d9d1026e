"""Netlists extracted from GDS by Magic with the kit's tech file."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import tech
from .errors import ViewError

SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "extract.tcl"
MODES = ("lvs", "pex")

# Magic reports GDS and extraction trouble as text and often keeps going
ERROR_LINE = re.compile(r"\berror\b|\b[1-9][0-9]* errors\b", re.IGNORECASE)


class ExtractionError(ViewError):
    pass


def kit_file(*parts):
    try:
        return tech.kit_file(*parts)
    except tech.MissingKit as error:
        raise ExtractionError(str(error)) from None


def magicrc():
    return kit_file("libs.tech", "magic", f"{tech.KIT}.magicrc")


def statements(text):
    """The lines of a SPICE netlist with each continuation (+) joined to its line."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def subcircuit_ports(netlist):
    """Ports of every .subckt in a SPICE netlist, by subcircuit name."""
    ports = {}
    for statement in statements(Path(netlist).read_text(errors="replace")):
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def extract(gds, cell, out_dir, mode="lvs"):
    """Extract cell from gds in a new run folder under out_dir and return its netlist path."""
    if mode not in MODES:
        raise ExtractionError(f"unknown extraction mode '{mode}' (modes: {', '.join(MODES)})")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractionError(f"no GDS file {gds}")
    if not SCRIPT.is_file():
        raise ExtractionError(f"no Magic script {SCRIPT}")
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractionError("magic is not on PATH")
    rcfile = magicrc()

    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"extract-{mode}-", dir=out))
    netlist = run / f"{cell}.spice"

    environment = dict(os.environ, GDS=str(gds), CELL=cell, OUT=str(run), MODE=mode)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    result = subprocess.run(command, cwd=run, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace")
    log = run / "magic.log"
    log.write_text(result.stdout + result.stderr)

    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        tail = errors or [line for line in result.stderr.splitlines() if line.strip()][-5:]
        details = "".join(f"\n  {line}" for line in tail)
        raise ExtractionError(
            f"magic failed to extract {cell} from {gds} (exit status {result.returncode}, "
            f"log {log}){details}")
    if not netlist.is_file():
        raise ExtractionError(f"magic wrote no netlist {netlist} (log {log})")
    if cell not in subcircuit_ports(netlist):
        raise ExtractionError(f"{netlist} has no .subckt {cell} (log {log})")
    return netlist
