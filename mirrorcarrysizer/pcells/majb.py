"""mi_majb_1: inverting mirror carry gate, Y = !(A&B | B&C | A&C).

The pull-down and pull-up are the same series-parallel network. Along each
strip the gates run A A B C B, so the two A gates share a rail node and are
joined by one poly bar, while the two B gates are joined on met1.

    n strip   X -A- VGND -A- n1 -B- Y -C- X -B- VGND
    p strip   Z -A- VPWR -A- p1 -B- Y -C- Z -B- VPWR

Every device takes one or two fingers, and we give a second finger its own
gate column next to the first, joined to it by the poly bar over the node
between, so that no input needs a new wire. Where only one strip has the
second finger, the column crosses that strip alone and the other strip runs
on under it. The propagate devices grow outward (VGND -A- X at the left end,
VGND -B- X at the right). The carry device takes X -C- Y right of its first
finger, and a break follows. A two-finger generate stack splits as A A and
B B, each pair sharing its inner node, with a break between. Mirrored about
Y instead, the stack would leave its second A gate out of reach of the A bar.

    n strip   VGND -A- X -A- VGND -A- n1 -A- VGND | Y -B- n1 -B- Y -C- X -C- Y | X -B- VGND -B- X

The two n1 pieces are strapped on met1, because the break and the second Y
column lie between them. The second Y piece of the carry device joins Y on
li1 above the C pin, and that of the generate stack on met1 below the p1 strap.
"""

from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_majb_1"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]

# Most fingers a device is drawn with
FINGERS = 2

# Device, type, gate net, column of its first finger
DEVICES = [
    ("MN1", "nfet_01v8", "A", 0),
    ("MN5", "nfet_01v8", "A", 1),
    ("MN4", "nfet_01v8", "B", 2),
    ("MN3", "nfet_01v8", "C", 3),
    ("MN2", "nfet_01v8", "B", 4),
    ("MP1", "pfet_01v8_hvt", "A", 0),
    ("MP5", "pfet_01v8_hvt", "A", 1),
    ("MP4", "pfet_01v8_hvt", "B", 2),
    ("MP3", "pfet_01v8_hvt", "C", 3),
    ("MP2", "pfet_01v8_hvt", "B", 4),
]

# Gate columns left to right: name, n device, p device, finger
COLUMNS = [
    ("a_outer", "MN1", "MP1", 1),
    ("a_propagate", "MN1", "MP1", 0),
    ("a_generate", "MN5", "MP5", 0),
    ("a_second", "MN5", "MP5", 1),
    ("b_second", "MN4", "MP4", 1),
    ("b_generate", "MN4", "MP4", 0),
    ("c", "MN3", "MP3", 0),
    ("c_second", "MN3", "MP3", 1),
    ("b_propagate", "MN2", "MP2", 0),
    ("b_outer", "MN2", "MP2", 1),
]

# Gate pitches of the one-finger cell: a rail contact, the A bar beside the B
# pad, the Y wire between the B and C pads, then the C and B pads side by side
PITCHES = [p.CONTACTED_PITCH, p.BAR_PITCH, p.WIRE_PITCH, p.PAD_PITCH]

# The n1 contact of a split generate stack stands this far left of the B pad,
# so that its met1 strap ends clear of the B strap
N1_TO_B = 440

# Pitches by neighbouring columns
PAIR_PITCHES = {
    ("a_outer", "a_propagate"): p.CONTACTED_PITCH,
    ("a_propagate", "a_generate"): PITCHES[0],
    ("a_generate", "b_generate"): PITCHES[1],
    ("b_generate", "c"): PITCHES[2],
    ("c", "b_propagate"): PITCHES[3],
    ("a_generate", "a_second"): p.CONTACTED_PITCH,
    ("a_second", "b_second"): p.BREAK_PITCH,
    ("a_generate", "b_second"): p.BREAK_PITCH,
    ("b_second", "b_generate"): p.REACH + N1_TO_B,
    # A second A finger with no second B finger: the break, then an n1 end
    # that reaches back from the B gate to its contact
    ("a_second", "b_generate"): p.HALF_GATE + p.END_REACH + p.nm(p.R.diff_space)
    + p.DIFF_END + p.LICON // 2 + N1_TO_B,
    ("c", "c_second"): p.CONTACTED_PITCH,
    ("c_second", "b_propagate"): p.BREAK_PITCH,
    ("b_propagate", "b_outer"): p.CONTACTED_PITCH,
}

# Tracks, y of mcon centres. The B strap sits one met1 space above the X
# run, so that the band above it is free for the router's vias on A, C and Y.
X_TRACK = 495
B_TRACK = 865
Z_TRACK = 2225
# Top of C's li1, high enough for a via on the 1.53 um met1 track
C_TOP = 1615

# Straps of a split generate stack. n1 shares the B track. On the p side, the
# p1 strap and the Z run are drawn as 0.14 um wires between their mcons, and
# the second Y piece runs below p1, so that all three pass over the stack.
N1_TRACK = B_TRACK
P1_TRACK = 1945
Y_TRACK = 1620
M1_WIRE = p.nm(p.R.met1_width)
M1_SPACE = p.nm(p.R.met1_space)
Z_WIRE_TOP = Z_TRACK + p.MCON // 2 + p.M1_SIDE
P1_WIRE_TOP = Z_WIRE_TOP - M1_WIRE - M1_SPACE
Y_WIRE_TOP = P1_TRACK - p.MCON // 2 - p.M1_SIDE - M1_SPACE

# li1 strap from Y to the second Y piece of the carry device, above the C pin
Y_STRAP = (C_TOP + p.LI_SPACE, C_TOP + p.LI_SPACE + 2 * p.LI_HALF)


def _fingers(widths):
    """Finger widths of every column on each strip, 0 where a strip has no gate."""
    n, pw = {}, {}
    for name, n_device, p_device, finger in COLUMNS:
        for strip, device in ((n, n_device), (pw, p_device)):
            split = widths[device]
            strip[name] = split[finger] if finger < len(split) else 0
    return n, pw


def _centres(n, pw):
    """Gate centres of the columns either strip uses, and the cell width."""
    names = [name for name, *_ in COLUMNS if n[name] or pw[name]]
    left = p.EDGE + p.END_REACH + p.HALF_GATE
    centres = {names[0]: left}
    for a, b in zip(names, names[1:]):
        pairs = [(strip[a], strip[b]) for strip in (n, pw) if strip[a] and strip[b]]
        centres[b] = centres[a] + p.pitch(PAIR_PITCHES[a, b], *pairs)
    right = centres[names[-1]] + p.HALF_GATE + p.END_REACH + p.EDGE
    width = p.sites(right)
    slack = (width - right) // 2 // 5 * 5
    return {name: x + slack for name, x in centres.items()}, width


def _islands(widths_by_column, cols, breaks):
    """Islands of (centre, width) on one strip, split after each column in breaks."""
    islands, current = [], []
    for name, *_ in COLUMNS:
        width = widths_by_column[name]
        if not width:
            continue
        current.append((cols[name], width))
        if name in breaks:
            islands.append(current)
            current = []
    if current:
        islands.append(current)
    return islands


def draw(d: Drawing, widths):
    n_by_column, p_by_column = _fingers(widths)
    cols, width = _centres(n_by_column, p_by_column)
    p.row(d, width)

    # Fingers each strip draws, as (n, p)
    drawn = {name: (bool(n_by_column[name]), bool(p_by_column[name])) for name, *_ in COLUMNS}
    a_second, b_second = drawn["a_second"], drawn["b_second"]
    carry, outer_a, outer_b = drawn["c_second"], drawn["a_outer"], drawn["b_outer"]
    split = tuple(a or b for a, b in zip(a_second, b_second))

    def present(name):
        return name in cols

    # Diffusion
    for side, polarity, by_column in ((0, "n", n_by_column), (1, "p", p_by_column)):
        breaks = set()
        if split[side]:
            breaks.add("a_second" if a_second[side] else "a_generate")
        if carry[side]:
            breaks.add("c_second")
        for island in _islands(by_column, cols, breaks):
            Strip(polarity).island(island).draw(d)
        if split[side] and not b_second[side]:
            # The n1 contact stands clear of the B pad, so the island before B
            # reaches back to it
            x = cols["b_generate"] - N1_TO_B - p.LICON // 2 - p.DIFF_END
            y0, y1 = Strip(polarity).extent(by_column["b_generate"])
            d.box("diff.drawing", x, y0, cols["b_generate"], y1)

    # Gates. A column that one strip alone uses stops in the pad row.
    for name, *_ in COLUMNS:
        if not present(name):
            continue
        n_gate, p_gate = drawn[name]
        bottom = p.POLY_BOTTOM if n_gate else p.PAD[0]
        top = p.POLY_TOP if p_gate else p.PAD[1]
        p.gate_column(d, cols[name], bottom, top)

    n_width = min(w for w in n_by_column.values() if w)
    p_width = min(w for w in p_by_column.values() if w)
    low_li = p.LI_RAIL + p.LI_SPACE             # li clear of the VGND rail
    high_li = p.ROW - p.LI_RAIL - p.LI_SPACE    # li clear of the VPWR rail
    pad_clear_below = p.PAD[0] - p.LI_SPACE
    pad_clear_above = p.PAD[1] + p.LI_SPACE
    b_bottom = B_TRACK - p.MCON // 2
    b_clear_below = b_bottom - p.LI_SPACE
    c_clear_above = C_TOP + p.LI_SPACE
    reach = p.REACH

    # Nodes
    x_left = cols["a_propagate"] - reach
    rail_1 = (cols["a_propagate"] + cols["a_generate"]) // 2
    y_x = (cols["b_generate"] + cols["c"]) // 2
    if present("c_second"):
        x_right = cols["c"] + reach
    else:
        x_right = (cols["c"] + cols["b_propagate"]) // 2
    rail_5 = cols["b_propagate"] + reach

    def vgnd(x, ceiling, end):
        lo, hi = p.contact_window("n", n_width, high=ceiling - p.LI_END - p.LICON // 2, end=end)
        _, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, 0, y1 + p.LI_END)

    def vpwr(x, floor, end):
        lo, hi = p.contact_window("p", p_width, low=floor + p.LI_END + p.LICON // 2, end=end)
        y0, _ = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    def n_up(x, ceiling, end, track):
        """n contacts at x and li up to an mcon on track."""
        lo, hi = p.contact_window("n", n_width, low=low_li + p.LI_END + p.LICON // 2,
                                  high=ceiling - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, y0 - p.LI_END, max(y1 + p.LI_END, track + p.MCON // 2))
        d.mcon(x, track)

    def p_down(x, floor, end, track):
        """p contacts at x and li down to an mcon on track."""
        lo, hi = p.contact_window("p", p_width, low=floor + p.LI_END + p.LICON // 2,
                                  high=high_li - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, min(y0 - p.LI_END, track - p.MCON // 2), y1 + p.LI_END)
        d.mcon(x, track)

    def y_column(x, n_side, p_side, end, bottom=None, top=None):
        """A Y column: contacts on the strips that have them, li between."""
        y_bottom, y_top = bottom, top
        if n_side:
            lo, hi = p.contact_window("n", n_width, low=low_li + p.LI_END + p.LICON // 2, end=end)
            y_bottom = p.contacts(d, x, lo, hi)[0] - p.LI_END
        if p_side:
            lo, hi = p.contact_window("p", p_width, high=high_li - p.LI_END - p.LICON // 2, end=end)
            y_top = p.contacts(d, x, lo, hi, from_top=True)[1] + p.LI_END
        d.li_column(x, y_bottom, y_top)
        return y_bottom, y_top

    # VGND and VPWR contacts
    vgnd(rail_1, pad_clear_below, False)
    vgnd(rail_5, b_clear_below, not outer_b[0])
    vpwr(rail_1, pad_clear_above, False)
    vpwr(rail_5, pad_clear_above, not outer_b[1])
    if outer_a[0]:
        vgnd(cols["a_outer"] - reach, pad_clear_below, True)
    if outer_a[1]:
        vpwr(cols["a_outer"] - reach, pad_clear_above, True)
    if a_second[0]:
        vgnd(cols["a_second"] + reach, pad_clear_below, True)
    if a_second[1]:
        vpwr(cols["a_second"] + reach, pad_clear_above, True)

    # X, the n side of the carry node, joined on met1
    z_floor = c_clear_above
    if present("c_second"):
        z_floor = Y_STRAP[1] + p.LI_SPACE
    x_nodes = [(x_left, pad_clear_below, not outer_a[0]),
               (x_right, b_clear_below if not present("c_second") else pad_clear_below, False)]
    if carry[0]:
        x_nodes.append((cols["b_propagate"] - reach, b_clear_below, True))
    if outer_b[0]:
        x_nodes.append((cols["b_outer"] + reach, pad_clear_below, True))
    for x, ceiling, end in x_nodes:
        n_up(x, ceiling, end, X_TRACK)
    d.met1_run(x_nodes[0][0], max(x for x, *_ in x_nodes), X_TRACK)

    # Z, the p side of the carry node, joined on met1
    z_nodes = [(x_left, pad_clear_above, not outer_a[1]), (x_right, z_floor, False)]
    if carry[1]:
        z_nodes.append((cols["b_propagate"] - reach, pad_clear_above, True))
    if outer_b[1]:
        z_nodes.append((cols["b_outer"] + reach, pad_clear_above, True))
    for x, floor, end in z_nodes:
        p_down(x, floor, end, Z_TRACK)
    z_end = max(x for x, *_ in z_nodes)
    if split[1]:
        # Thin between the mcons, to leave room for the p1 strap below
        d.met1(z_nodes[0][0], Z_WIRE_TOP - M1_WIRE, z_end, Z_WIRE_TOP)
    else:
        d.met1_run(z_nodes[0][0], z_end, Z_TRACK)

    # Y, joined on li1 through the pad row
    y_bottom, y_top = y_column(y_x, True, True, False)
    d.li_pin("Y", y_x - p.LI_HALF, y_bottom, y_x + p.LI_HALF, y_top)

    # Second finger of the carry device: Y on li1 above the C pin
    if present("c_second"):
        x = cols["c_second"] + reach
        y_column(x, carry[0], carry[1], True, bottom=Y_STRAP[0], top=Y_STRAP[1])
        d.li(y_x - p.LI_HALF, Y_STRAP[0], x + p.LI_HALF, Y_STRAP[1])

    # Split generate stack: n1 and p1 pieces, and the second Y piece
    n1_left = cols["a_generate"] + reach
    n1_right = cols["b_generate"] - N1_TO_B
    if split[0]:
        n_up(n1_left, pad_clear_below, not a_second[0], N1_TRACK)
        n_up(n1_right, pad_clear_below, not b_second[0], N1_TRACK)
        d.met1_run(n1_left, n1_right, N1_TRACK)
    if split[1]:
        p_down(n1_left, pad_clear_above, not a_second[1], P1_TRACK)
        p_down(n1_right, pad_clear_above, not b_second[1], P1_TRACK)
        d.met1(n1_left, P1_WIRE_TOP - M1_WIRE, n1_right, P1_WIRE_TOP)
    if present("b_second"):
        x = cols["b_second"] - reach
        y_column(x, b_second[0], b_second[1], True,
                 bottom=Y_TRACK - p.MCON // 2, top=Y_TRACK + p.MCON // 2)
        d.mcon(x, Y_TRACK)
        d.mcon(y_x, Y_TRACK)
        d.met1(x, Y_WIRE_TOP - M1_WIRE, y_x, Y_WIRE_TOP)

    # A, one bar over every A gate
    a_names = [name for name in ("a_outer", "a_propagate", "a_generate", "a_second") if present(name)]
    p.poly_pad(d, rail_1, left=cols[a_names[0]] - p.HALF_GATE, right=cols[a_names[-1]] + p.HALF_GATE)
    d.li_pin("A", rail_1 - p.LI_HALF, p.PAD[0], rail_1 + p.LI_HALF, p.PAD[1])

    # B, pads on the first B gates joined on met1 below them, second fingers
    # joined by a bar
    for name, second in (("b_generate", "b_second"), ("b_propagate", "b_outer")):
        x = cols[name]
        if present(second):
            bar = cols[second] - p.HALF_GATE if cols[second] < x else cols[second] + p.HALF_GATE
            p.poly_pad(d, x, left=min(bar, x), right=max(bar, x))
        else:
            p.poly_pad(d, x)
        d.li_column(x, b_bottom, p.PAD[1])
        d.mcon(x, B_TRACK)
        d.li_pin("B", x - p.LI_HALF, b_bottom, x + p.LI_HALF, p.PAD[1])
    d.met1_run(cols["b_generate"], cols["b_propagate"], B_TRACK)

    # C, a pad on the first C gate, stretched up for access
    x = cols["c"]
    if present("c_second"):
        p.poly_pad(d, x, right=cols["c_second"] + p.HALF_GATE)
    else:
        p.poly_pad(d, x)
    d.li_column(x, p.PAD[0], C_TOP)
    d.li_pin("C", x - p.LI_HALF, p.PAD[0], x + p.LI_HALF, C_TOP)
    return width
