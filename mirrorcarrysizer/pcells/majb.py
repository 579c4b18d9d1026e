"""mi_majb_1: inverting mirror carry gate, Y = !(A&B | B&C | A&C).

The pull-down and pull-up are the same series-parallel network. Along each
strip the gates run A A B C B, so the two A gates share a rail node and are
joined by one poly bar, while the two B gates are joined on met1.

    n strip   X -A- VGND -A- n1 -B- Y -C- X -B- VGND
    p strip   Z -A- VPWR -A- p1 -B- Y -C- Z -B- VPWR
"""

from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_majb_1"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]

# Most fingers a device is drawn with
FINGERS = 1

# Device, type, gate net, column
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

# Gate pitches: a rail contact, the A bar beside the B pad, the Y wire
# between the B and C pads, then the C and B pads side by side
PITCHES = [p.CONTACTED_PITCH, p.BAR_PITCH, p.WIRE_PITCH, p.PAD_PITCH]

# Tracks, y of mcon centres. The B strap sits one met1 space above the X
# run, so that the band above it is free for the router's vias on A, C and Y.
X_TRACK = 495
B_TRACK = 865
Z_TRACK = 2225
# Top of C's li1, high enough for a via on the 1.53 um met1 track
C_TOP = 1615


def draw(d: Drawing, widths):
    n, pw, cols, width = p.columns(DEVICES, widths, PITCHES)
    p.row(d, width)

    # Diffusion and gates
    Strip("n").island(zip(cols, n)).draw(d)
    Strip("p").island(zip(cols, pw)).draw(d)
    for x in cols:
        p.gate_column(d, x)
    node = [cols[0] - p.HALF_GATE - p.TO_GATE - p.LICON // 2]
    node += [(a + b) // 2 for a, b in zip(cols, cols[1:])]
    node.append(cols[-1] + p.HALF_GATE + p.TO_GATE + p.LICON // 2)

    n_top = p.N_BOTTOM + min(n)
    p_bottom = p.P_TOP - min(pw)
    low_li = p.LI_RAIL + p.LI_SPACE             # li clear of the VGND rail
    high_li = p.ROW - p.LI_RAIL - p.LI_SPACE    # li clear of the VPWR rail
    pad_clear_below = p.PAD[0] - p.LI_SPACE
    pad_clear_above = p.PAD[1] + p.LI_SPACE
    b_bottom = B_TRACK - p.MCON // 2
    b_clear_below = b_bottom - p.LI_SPACE
    c_clear_above = C_TOP + p.LI_SPACE

    # VGND contacts, d1 and d5
    for x, ceiling, end in ((node[1], pad_clear_below, False), (node[5], b_clear_below, True)):
        lo, hi = p.contact_window("n", min(n), high=ceiling - p.LI_END - p.LICON // 2, end=end)
        _, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, 0, y1 + p.LI_END)

    # VPWR contacts, d1 and d5
    for x, floor, end in ((node[1], pad_clear_above, False), (node[5], pad_clear_above, True)):
        lo, hi = p.contact_window("p", min(pw), low=floor + p.LI_END + p.LICON // 2, end=end)
        y0, _ = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    # X, the n side of the carry node, d0 and d4 joined on met1
    for x, ceiling, end in ((node[0], pad_clear_below, True), (node[4], b_clear_below, False)):
        lo, hi = p.contact_window("n", min(n), low=low_li + p.LI_END + p.LICON // 2,
                                  high=ceiling - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi)
        top = max(y1 + p.LI_END, X_TRACK + p.MCON // 2)
        d.li_column(x, y0 - p.LI_END, top)
        d.mcon(x, X_TRACK)
    d.met1_run(node[0], node[4], X_TRACK)

    # Z, the p side of the carry node, d0 and d4 joined on met1
    for x, floor, end in ((node[0], pad_clear_above, True), (node[4], c_clear_above, False)):
        lo, hi = p.contact_window("p", min(pw), low=floor + p.LI_END + p.LICON // 2,
                                  high=high_li - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, min(y0 - p.LI_END, Z_TRACK - p.MCON // 2), y1 + p.LI_END)
        d.mcon(x, Z_TRACK)
    d.met1_run(node[0], node[4], Z_TRACK)

    # Y, d3, joined on li1 through the pad row
    x = node[3]
    lo, hi = p.contact_window("n", min(n), low=low_li + p.LI_END + p.LICON // 2)
    y_bottom, _ = p.contacts(d, x, lo, hi)
    lo, hi = p.contact_window("p", min(pw), high=high_li - p.LI_END - p.LICON // 2)
    _, y_top = p.contacts(d, x, lo, hi, from_top=True)
    y_bottom -= p.LI_END
    y_top += p.LI_END
    d.li_column(x, y_bottom, y_top)
    d.li_pin("Y", x - p.LI_HALF, y_bottom, x + p.LI_HALF, y_top)

    # A, one bar over the first two gates
    p.poly_pad(d, node[1], left=cols[0] - p.HALF_GATE, right=cols[1] + p.HALF_GATE)
    d.li_pin("A", node[1] - p.LI_HALF, p.PAD[0], node[1] + p.LI_HALF, p.PAD[1])

    # B, pads on the third and fifth gates joined on met1 below them
    for x in (cols[2], cols[4]):
        p.poly_pad(d, x)
        d.li_column(x, b_bottom, p.PAD[1])
        d.mcon(x, B_TRACK)
        d.li_pin("B", x - p.LI_HALF, b_bottom, x + p.LI_HALF, p.PAD[1])
    d.met1_run(cols[2], cols[4], B_TRACK)

    # C, a pad on the fourth gate, stretched up for access
    x = cols[3]
    p.poly_pad(d, x)
    d.li_column(x, p.PAD[0], C_TOP)
    d.li_pin("C", x - p.LI_HALF, p.PAD[0], x + p.LI_HALF, C_TOP)
    return width
