"""mi_prio_1: priority bit, GRANT = REQ & !HI and HI_OUT = HI | REQ.

n1 = !(HI | REQ) drives both an inverter (HI_OUT) and a second NOR with HI
(GRANT = !(HI | n1)). The gates run n1 n1 HI HI REQ, so each pair of equal
gates shares a rail node and is joined by one poly bar. The p strip needs one
break, because all three pull-ups end on VPWR.

    n strip   HI_OUT -n1- VGND -n1- GRANT -HI- VGND -HI- n1 -REQ- VGND
    p strip   HI_OUT -n1- VPWR -n1- m2 -HI- GRANT | n1 -HI- m1 -REQ- VPWR

A device of two fingers gets a second gate column beside its first, so the
gates still run n1, HI, REQ and each gate net keeps its one poly bar. Where
only one strip of a group is fingered, the extra column stops at the pad row
and the other strip runs past it. A fingered p stack leaves its inner node
(m2 or m1) in three pieces with the output between them, so the pieces are
strapped on met1, and its island starts on that node and breaks off from the
one before it. With every device at two fingers the strips read:

    n strip   VGND -n1- HI_OUT -n1- VGND -n1- GRANT -n1- VGND -HI- GRANT -HI- VGND -HI- n1 -HI- VGND -REQ- n1 -REQ- VGND
    p strip   VPWR -n1- HI_OUT -n1- VPWR | m2 -n1- VPWR -n1- m2 -HI- GRANT -HI- m2 | m1 -HI- n1 -HI- m1 -REQ- VPWR -REQ- m1
"""

from dataclasses import dataclass

from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_prio_1"
PORTS = ["REQ", "HI", "VGND", "VNB", "VPB", "VPWR", "GRANT", "HI_OUT"]

# Most fingers a device is drawn with
FINGERS = 2

# Device, type, gate net, column
DEVICES = [
    ("MN5", "nfet_01v8", "n1", 0),
    ("MN4", "nfet_01v8", "n1", 1),
    ("MN3", "nfet_01v8", "HI", 2),
    ("MN2", "nfet_01v8", "HI", 3),
    ("MN1", "nfet_01v8", "REQ", 4),
    ("MP5", "pfet_01v8_hvt", "n1", 0),
    ("MP4", "pfet_01v8_hvt", "n1", 1),
    ("MP3", "pfet_01v8_hvt", "HI", 2),
    ("MP2", "pfet_01v8_hvt", "HI", 3),
    ("MP1", "pfet_01v8_hvt", "REQ", 4),
]

# Gate net, then device and its left and right nodes at one finger, n strip
# and p strip, for the HI_OUT inverter, the GRANT NOR and the n1 NOR
INVERTER = [("n1", ("MN5", "HI_OUT", "VGND"), ("MP5", "HI_OUT", "VPWR"))]
GRANT_NOR = [
    ("n1", ("MN4", "VGND", "GRANT"), ("MP4", "VPWR", "m2")),
    ("HI", ("MN3", "GRANT", "VGND"), ("MP3", "m2", "GRANT")),
]
N1_NOR = [
    ("HI", ("MN2", "VGND", "n1"), ("MP2", "n1", "m1")),
    ("REQ", ("MN1", "n1", "VGND"), ("MP1", "m1", "VPWR")),
]
STACK_NODES = ("m1", "m2")

# The REQ pad moves right to clear the n1 wire beside it
REQ_JOG = 130
# Tracks, y of mcon and li centres
N1_TRACK = 1530
P1_TRACK = 1580
# Strap of a split stack node, as high as the met1 rail allows
STRAP_TRACK = p.ROW - p.RAIL - p.nm(p.R.met1_space) - p.M1_SIDE - p.MCON // 2


@dataclass
class Gate:
    device: str
    left: str    # nodes either side
    right: str
    finger: int = 0


@dataclass
class Column:
    gate: str
    n: Gate      # None where the gate stops short of the strip
    p: Gate
    x: int = 0


@dataclass
class Node:
    net: str
    x: int
    end: bool


def _gate(row, flip=False):
    device, left, right = row
    return Gate(device, right, left) if flip else Gate(device, left, right)


def _group(rows, fingers):
    """Columns of one group, left to right.

    A second finger goes on the outer side of its device. A fingered n
    device, like the inverter's p device, is mirrored about its output so
    that both ends stay on the rail. A fingered p stack keeps each device's
    orientation on the inner column, which leaves the inner node at both
    ends and in the middle. A device at one finger takes the inner column.
    """
    if len(rows) == 1:
        gate, n, p_ = rows[0]
        n_two, p_two = fingers[n[0]] == 2, fingers[p_[0]] == 2
        columns = [Column(gate, _gate(n), _gate(p_))]
        if n_two or p_two:
            columns.insert(0, Column(gate, _gate(n, True) if n_two else None, _gate(p_, True) if p_two else None))
        return columns

    (gate_a, n_a, p_a), (gate_b, n_b, p_b) = rows
    n_two = fingers[n_a[0]] == 2, fingers[n_b[0]] == 2
    p_two = fingers[p_a[0]] == 2, fingers[p_b[0]] == 2
    columns = [Column(gate_a, _gate(n_a, n_two[0]), _gate(p_a)),
               Column(gate_b, _gate(n_b, n_two[1]), _gate(p_b))]
    if n_two[0] or p_two[0]:
        columns.insert(0, Column(gate_a, _gate(n_a) if n_two[0] else None, _gate(p_a, True) if p_two[0] else None))
    if n_two[1] or p_two[1]:
        columns.append(Column(gate_b, _gate(n_b) if n_two[1] else None, _gate(p_b, True) if p_two[1] else None))
    return columns


def _place(columns, widths):
    """Give every gate its finger and every column its centre, each at the
    least pitch its strips allow, and return the cell width."""
    used = {}
    last = {}
    x = p.EDGE + p.END_REACH + p.HALF_GATE
    for index, column in enumerate(columns):
        if index:
            x += p.CONTACTED_PITCH
        for polarity, gate in (("n", column.n), ("p", column.p)):
            if gate is None:
                continue
            gate.finger = widths[gate.device][used.get(gate.device, 0)]
            used[gate.device] = used.get(gate.device, 0) + 1
            if polarity in last:
                before, before_x = last[polarity]
                if before.right == gate.left:
                    x = max(x, before_x + p.pitch(p.CONTACTED_PITCH, (before.finger, gate.finger)))
                else:
                    x = max(x, before_x + p.BREAK_PITCH)
        column.x = x
        for polarity, gate in (("n", column.n), ("p", column.p)):
            if gate is not None:
                last[polarity] = gate, x

    right = columns[-1].x + p.HALF_GATE + p.END_REACH + p.EDGE
    width = p.sites(right)
    slack = (width - right) // 2 // 5 * 5
    for column in columns:
        column.x += slack
    return width


def _islands(columns, polarity):
    """Islands of one strip, each a list of (column index, gate)."""
    islands = []
    for index, column in enumerate(columns):
        gate = getattr(column, polarity)
        if gate is None:
            continue
        if islands and islands[-1][-1][1].right == gate.left:
            islands[-1].append((index, gate))
        else:
            islands.append([(index, gate)])
    return islands


def _nodes(columns, islands, pad_slots):
    """Diffusion nodes of one strip. A node that runs past a short gate is
    contacted in the pad slot it passes, where the other strip is clear."""
    nodes = []
    for gates in islands:
        (first, head), (last, tail) = gates[0], gates[-1]
        nodes.append(Node(head.left, columns[first].x - p.REACH, True))
        for (left, gate), (right, _) in zip(gates, gates[1:]):
            slots = range(left, right)
            slot = next((s for s in slots if s in pad_slots), left)
            nodes.append(Node(gate.right, (columns[slot].x + columns[slot + 1].x) // 2, False))
        nodes.append(Node(tail.right, columns[last].x + p.REACH, True))
    return nodes


def draw(d: Drawing, widths):
    groups = [_group(rows, {name: len(widths[name]) for name in widths})
              for rows in (INVERTER, GRANT_NOR, N1_NOR)]
    columns = [column for group in groups for column in group]
    n1_slot = len(groups[0]) - 1
    hi_slot = len(groups[0]) + len(groups[1]) - 1
    width = _place(columns, widths)
    p.row(d, width)
    cols = [column.x for column in columns]

    # Diffusion and gates
    n_islands = _islands(columns, "n")
    p_islands = _islands(columns, "p")
    for polarity, islands in (("n", n_islands), ("p", p_islands)):
        strip = Strip(polarity)
        for gates in islands:
            strip.island([(cols[index], gate.finger) for index, gate in gates])
        strip.draw(d)
    for column in columns:
        bottom = p.POLY_BOTTOM if column.n else p.PAD[0]
        top = p.POLY_TOP if column.p else p.PAD[1]
        p.gate_column(d, column.x, bottom, top)
    n_nodes = _nodes(columns, n_islands, (n1_slot, hi_slot))
    p_nodes = _nodes(columns, p_islands, (n1_slot, hi_slot))
    n_narrow = min(gate.finger for gates in n_islands for _, gate in gates)
    p_narrow = min(gate.finger for gates in p_islands for _, gate in gates)

    low_li = p.LI_RAIL + p.LI_SPACE
    high_li = p.ROW - p.LI_RAIL - p.LI_SPACE
    pad_clear_below = p.PAD[0] - p.LI_SPACE
    track = (P1_TRACK - p.LI_HALF, P1_TRACK + p.LI_HALF)
    lowest = low_li + p.LI_END + p.LICON // 2
    highest = high_li - p.LI_END - p.LICON // 2

    # li1 between the strips, as (x0, x1, top), which the p rail and strap contacts clear
    below = []

    def n_contact(x, end=False):
        lo, hi = p.contact_window("n", n_narrow, low=lowest, end=end)
        y0, _ = p.contacts(d, x, lo, hi)
        return y0 - p.LI_END

    def p_contact(x, end=False):
        lo, hi = p.contact_window("p", p_narrow, low=track[0] + p.LI_END + p.LICON // 2, high=highest, end=end)
        _, y1 = p.contacts(d, x, lo, hi, from_top=True)
        return y1 + p.LI_END

    def floor(x):
        tops = [top for x0, x1, top in below
                if x0 - p.LI_SPACE < x + p.LI_HALF and x - p.LI_HALF < x1 + p.LI_SPACE]
        if not tops:
            return None
        return max(tops) + p.LI_SPACE + p.LI_END + p.LICON // 2

    # VGND contacts
    for node in n_nodes:
        if node.net == "VGND":
            lo, hi = p.contact_window("n", n_narrow, high=pad_clear_below - p.LI_END - p.LICON // 2, end=node.end)
            _, y1 = p.contacts(d, node.x, lo, hi)
            d.li_column(node.x, 0, y1 + p.LI_END)

    # HI_OUT, GRANT and n1, each n node up to a track and down from it to each p node
    pins = {}
    for net in ("HI_OUT", "GRANT", "n1"):
        ns = [node for node in n_nodes if node.net == net]
        ps = [node for node in p_nodes if node.net == net]
        xs = [node.x for node in ns + ps]
        d.li(min(xs) - p.LI_HALF, track[0], max(xs) + p.LI_HALF, track[1])
        below.append((min(xs) - p.LI_HALF, max(xs) + p.LI_HALF, track[1]))
        bottoms = []
        for node in ns:
            bottom = n_contact(node.x, node.end)
            d.li_column(node.x, bottom, track[1])
            bottoms.append(bottom)
        tops = []
        for node in ps:
            top = p_contact(node.x, node.end)
            d.li_column(node.x, track[0], top)
            tops.append(top)
        pins[net] = ns[0].x, bottoms[0], tops[0]

    x, bottom, top = pins["HI_OUT"]
    d.li_pin("HI_OUT", x - p.LI_HALF, bottom, x + p.LI_HALF, top)
    x, bottom, _ = pins["GRANT"]
    d.li_pin("GRANT", x - p.LI_HALF, bottom, x + p.LI_HALF, track[1])

    # n1 to its own gates, a bar over the n1 columns, joined on met1
    n1_gates = [column.x for column in columns if column.gate == "n1"]
    pad = (cols[n1_slot] + cols[n1_slot + 1]) // 2
    p.poly_pad(d, pad, left=n1_gates[0] - p.HALF_GATE, right=n1_gates[-1] + p.HALF_GATE)
    d.li_column(pad, p.PAD[0], N1_TRACK + p.MCON // 2)
    below.append((pad - p.LI_HALF, pad + p.LI_HALF, N1_TRACK + p.MCON // 2))
    n1 = min(node.x for node in n_nodes if node.net == "n1")
    d.mcon(pad, N1_TRACK)
    d.mcon(n1, N1_TRACK)
    d.met1_run(pad, n1, N1_TRACK)

    # HI, a bar over the HI columns
    hi_gates = [column.x for column in columns if column.gate == "HI"]
    x = (cols[hi_slot] + cols[hi_slot + 1]) // 2
    p.poly_pad(d, x, left=hi_gates[0] - p.HALF_GATE, right=hi_gates[-1] + p.HALF_GATE)
    d.li_pin("HI", x - p.LI_HALF, p.PAD[0], x + p.LI_HALF, p.PAD[1])
    below.append((x - p.LI_HALF, x + p.LI_HALF, p.PAD[1]))

    # REQ, a pad moved off the last REQ gate
    req_gates = [column.x for column in columns if column.gate == "REQ"]
    x = req_gates[-1] + REQ_JOG
    p.poly_pad(d, x, left=req_gates[0] - p.HALF_GATE)
    d.li_pin("REQ", x - p.LI_HALF, p.PAD[0], x + p.LI_HALF, p.PAD[1])
    below.append((x - p.LI_HALF, x + p.LI_HALF, p.PAD[1]))

    # VPWR contacts
    for node in p_nodes:
        if node.net == "VPWR":
            lo, hi = p.contact_window("p", p_narrow, low=floor(node.x), end=node.end)
            y0, _ = p.contacts(d, node.x, lo, hi, from_top=True)
            d.li_column(node.x, y0 - p.LI_END, p.ROW)

    # Split stack nodes. The output of the stack lies between the pieces and
    # leaves for the n strip on li1, so the strap runs on met1 above it.
    for net in STACK_NODES:
        pieces = [node for node in p_nodes if node.net == net]
        if len(pieces) < 2:
            continue
        for node in pieces:
            lo, hi = p.contact_window("p", p_narrow, low=floor(node.x), high=highest, end=node.end)
            y0, y1 = p.contacts(d, node.x, lo, hi, from_top=True)
            d.li_column(node.x, y0 - p.LI_END, y1 + p.LI_END)
            d.mcon(node.x, STRAP_TRACK)
        d.met1_run(pieces[0].x, pieces[-1].x, STRAP_TRACK)
    return width
