"""SKY130 layers, drawing rules and legal device widths used by the PCells."""

import os
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

KIT = "sky130A"


class MissingKit(RuntimeError):
    pass


def kit_root(kit=KIT):
    """Folder of a process kit under $PDK_ROOT."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise MissingKit("PDK_ROOT is not set")
    path = Path(base) / kit
    if not (path / "libs.tech").is_dir():
        raise MissingKit(f"kit {kit!r} is not under PDK_ROOT ({base})")
    return path


def kit_file(*parts, kit=KIT):
    """A file of the kit, such as ("libs.tech", "magic", "sky130A.magicrc")."""
    path = kit_root(kit).joinpath(*parts)
    if not path.is_file():
        raise MissingKit(f"no {path} in the kit")
    return path

# Layers by the kit's names, as (GDS layer, datatype)
LAYERS = {
    "nwell.drawing": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin": (122, 16),
    "pwell.label": (64, 59),
    "diff.drawing": (65, 20),
    "poly.drawing": (66, 20),
    "licon1.drawing": (66, 44),
    "npc.drawing": (95, 20),
    "nsdm.drawing": (93, 44),
    "psdm.drawing": (94, 20),
    "hvtp.drawing": (78, 44),
    "li1.drawing": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon.drawing": (67, 44),
    "met1.drawing": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via.drawing": (68, 44),
    "met2.pin": (69, 16),
    "via2.drawing": (69, 44),
    "met3.pin": (70, 16),
    "via3.drawing": (70, 44),
    "met4.pin": (71, 16),
    "via4.drawing": (71, 44),
    "met5.pin": (72, 16),
    "areaid.sc": (81, 4),
    "prBoundary.boundary": (235, 4),
}

DBU = 0.001
GRID = 0.005

# Row template of sky130_fd_sc_hd
ROW_HEIGHT = 2.72
SITE_WIDTH = 0.46
SITE_NAME = "unithd"
RAIL_WIDTH = 0.48
LI_RAIL_WIDTH = 0.17


@dataclass(frozen=True)
class Rules:
    """Spacings and enclosures in um, named after the kit's rule numbers."""

    diff_space: float = 0.27            # difftap.3
    nwell_enclose_pdiff: float = 0.18   # difftap.8
    ndiff_to_nwell: float = 0.34        # difftap.9
    poly_width: float = 0.15            # poly.1a
    poly_space: float = 0.21            # poly.2
    poly_to_diff: float = 0.075         # poly.4
    poly_endcap: float = 0.13           # poly.8
    sd_length: float = 0.25             # poly.7
    licon: float = 0.17                 # licon.1
    licon_space: float = 0.17           # licon.2
    diff_enclose_licon: float = 0.04    # licon.5
    diff_enclose_licon_end: float = 0.06
    poly_enclose_licon: float = 0.05    # licon.8
    poly_enclose_licon_end: float = 0.08  # licon.8a
    licon_to_gate: float = 0.055        # licon.11
    licon_to_gate_sc: float = 0.05      # licon.11a, inside areaid.sc
    poly_licon_to_diff: float = 0.19    # licon.14
    poly_licon_to_pdiff: float = 0.235  # licon.9 with psdm.5a
    npc_enclose_licon: float = 0.10     # licon.15
    li_width: float = 0.17              # li.1
    li_space: float = 0.17              # li.3
    li_enclose_licon_end: float = 0.08  # li.5
    mcon: float = 0.17                  # ct.1
    mcon_space: float = 0.19            # ct.2
    met1_width: float = 0.14            # m1.1
    met1_space: float = 0.14            # m1.2
    met1_enclose_mcon: float = 0.03     # m1.4
    met1_enclose_mcon_end: float = 0.06  # m1.5
    implant_enclose_diff: float = 0.125  # nsdm.?/psdm.?
    hvtp_enclose_gate: float = 0.18     # hvtp.3


RULES = Rules()


# Devices
@dataclass(frozen=True)
class DeviceType:
    name: str
    polarity: str
    finger_min: float
    finger_max: float
    length: float = 0.15


DEVICES = {
    "nfet_01v8": DeviceType("sky130_fd_pr__nfet_01v8", "n", 0.42, 0.65),
    "pfet_01v8_hvt": DeviceType("sky130_fd_pr__pfet_01v8_hvt", "p", 0.42, 1.00),
    "pfet_01v8": DeviceType("sky130_fd_pr__pfet_01v8", "p", 0.42, 1.00),
}

WIDTH_STEP = Decimal("0.01")


class IllegalWidth(ValueError):
    """A width that cannot be drawn, with the device it was asked of where one is known."""

    def __init__(self, message, device=None):
        super().__init__(message)
        self.device = device


def _um(value):
    return Decimal(str(value)).quantize(Decimal("0.001"))


def fingers(device, width):
    """Finger widths in um, widest first, for a total width, or IllegalWidth.

    A total is drawn in as few fingers as its type allows. Equal fingers would
    put most totals of three or more fingers off the 5 nm grid, so the fingers
    differ by one grid step where they must (2.08 um is 0.695, 0.695, 0.690).
    """
    kind = DEVICES.get(device)
    if kind is None:
        raise IllegalWidth(f"unknown device type '{device}' (known: {', '.join(DEVICES)})")
    total = _um(width)
    if total % WIDTH_STEP:
        raise IllegalWidth(f"{device}: width {width} um is not on the {WIDTH_STEP} um grid")
    grid = Decimal(str(GRID))
    low, high = Decimal(str(kind.finger_min)), Decimal(str(kind.finger_max))
    count = max(1, int((total / high).to_integral_value(rounding=ROUND_CEILING)))
    base = (total / count // grid) * grid
    wide = int((total - count * base) / grid)
    split = [base + grid] * wide + [base] * (count - wide)
    if split[-1] < low or split[0] > high:
        raise IllegalWidth(
            f"{device}: width {width} um cannot be drawn, fingers must be "
            f"{kind.finger_min} to {kind.finger_max} um on the {GRID} um grid")
    return tuple(float(finger) for finger in split)


def legal_widths(device, limit):
    """Every legal total width of a device type up to limit, on the width grid."""
    kind = DEVICES[device]
    widths = []
    width = _um(kind.finger_min)
    while width <= _um(limit):
        try:
            fingers(device, width)
        except IllegalWidth:
            pass
        else:
            widths.append(float(width))
        width += WIDTH_STEP
    return widths


def check_width(device, width, where=""):
    """Finger widths of a device, or IllegalWidth naming it."""
    try:
        return fingers(device, width)
    except IllegalWidth as error:
        prefix = f"{where}: " if where else ""
        raise IllegalWidth(f"{prefix}{error}") from None
