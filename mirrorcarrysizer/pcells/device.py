"""A lone transistor in a cell of the row, the device that the finger rules are judged on.

The fingers stand side by side on their strip with every node contacted, and
their gates meet in the pad row, so the cell is a legal row cell that sign-off
can place between taps.
"""

from . import primitives as p
from .primitives import Drawing, Strip


def draw(d: Drawing, polarity, split):
    """One finger for each width in split (nm, widest first). Returns the gate centres."""
    gates = [p.EDGE + p.END_REACH + p.HALF_GATE]
    for left, right in zip(split, split[1:]):
        gates.append(gates[-1] + p.pitch(p.CONTACTED_PITCH, (left, right)))
    width = p.sites(gates[-1] + p.HALF_GATE + p.END_REACH + p.EDGE)
    p.row(d, width)

    # Diffusion and gates, each gate running to the pad row
    strip = Strip(polarity).island(list(zip(gates, split)))
    strip.draw(d)
    y0, y1 = strip.extent(max(split))
    for x in gates:
        if polarity == "n":
            p.gate_column(d, x, p.POLY_BOTTOM, p.PAD[1])
        else:
            p.gate_column(d, x, p.PAD[0], p.POLY_TOP)

    # Sources and drains, clear of the rail's and the pad's li1
    nodes = [gates[0] - p.REACH] + [(a + b) // 2 for a, b in zip(gates, gates[1:])] + [gates[-1] + p.REACH]
    margin = p.LI_SPACE + p.LI_END + p.LICON // 2
    if polarity == "n":
        low, high = p.LI_RAIL + margin, p.PAD[0] - margin
    else:
        low, high = p.PAD[1] + margin, p.ROW - p.LI_RAIL - margin
    for index, x in enumerate(nodes):
        end = index in (0, len(nodes) - 1)
        lo, hi = p.contact_window(polarity, min(split), low=low, high=high, end=end)
        c0, c1 = p.contacts(d, x, lo, hi, from_top=polarity == "p")
        d.li_column(x, c0 - p.LI_END, c1 + p.LI_END)

    # Gate bar and its contact
    centre = (gates[0] + gates[-1]) // 2
    p.poly_pad(d, centre, left=gates[0] - p.HALF_GATE, right=gates[-1] + p.HALF_GATE)
    return gates
