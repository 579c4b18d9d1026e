"""Corners and table conventions of the characterisation."""

from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..errors import ViewError, read_toml

SETTINGS = Path("spec/characterise.toml")
LIMITS = Path("signoff/mirrorcarry.limits.toml")


class CharacteriseError(ViewError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def condition(self):
        """The kit's name for the operating point, such as tt_025C_1v80."""
        volts = f"{self.vdd:.2f}".replace(".", "v")
        degrees = round(self.temp)
        temp = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        return f"{self.process}_{temp}C_{volts}"

    @property
    def library(self):
        return f"mirrorcarry__{self.condition}"


@dataclass(frozen=True)
class Settings:
    kit: str
    models: Path
    corners: dict
    slews: tuple
    light_loads: tuple
    max_transition: float
    reference_slew: float
    reference_load: float
    ladder: tuple


def _toml(path):
    return read_toml(path, CharacteriseError)


def _numbers(data, path, section, key):
    value = data.get(section, {}).get(key)
    values = value if isinstance(value, list) else [value]
    if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0
                              for v in values):
        raise CharacteriseError(f"{path} [{section}] {key} must be positive numbers")
    return tuple(float(v) for v in values)


def _number(data, path, section, key):
    values = _numbers(data, path, section, key)
    if len(values) != 1:
        raise CharacteriseError(f"{path} [{section}] {key} must be one number")
    return values[0]


def _rising(values, path, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{path} {what} must rise from one value to the next")
    return values


def reference(root="."):
    """Input slew (ns) and load (pF) of the specify delays and the kit comparison."""
    path = Path(root) / SETTINGS
    data = _toml(path)
    return _number(data, path, "reference", "slew"), _number(data, path, "reference", "load")


def load(root="."):
    root = Path(root)
    path = root / SETTINGS
    data = _toml(path)

    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise CharacteriseError(f"{path} names no kit")
    try:
        models = tech.kit_file(*Path(data.get("models", "")).parts, kit=kit)
    except tech.MissingKit as error:
        raise CharacteriseError(f"{path}: {error}") from None

    slews = _rising(_numbers(data, path, "table", "slews"), path, "[table] slews")
    light = _rising(_numbers(data, path, "table", "light_loads"), path, "[table] light_loads")
    if len(slews) != 7 or len(light) != 4:
        raise CharacteriseError(f"{path} needs seven slews and four light loads, as the kit's tables")
    max_transition = _number(data, path, "table", "max_transition")
    slew, load_pf = reference(root)
    if slew not in slews or load_pf != light[-1]:
        raise CharacteriseError(f"{path} [reference] must be a slew of the table and its last light load")
    ladder = _rising(_numbers(data, path, "drive", "ladder"), path, "[drive] ladder")

    limits = _toml(root / LIMITS)
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{root / LIMITS}: a [[corner]] lacks name, process, vdd or temp") from None
        if corner.name in corners:
            raise CharacteriseError(f"{root / LIMITS} defines corner {corner.name} twice")
        corners[corner.name] = corner
    if not corners:
        raise CharacteriseError(f"{root / LIMITS} defines no corner")

    return Settings(kit, models, corners, slews, light, max_transition, slew, load_pf, ladder)
