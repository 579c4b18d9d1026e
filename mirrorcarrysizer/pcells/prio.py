"""mi_prio_1: priority bit, GRANT = REQ & !HI and HI_OUT = HI | REQ.

n1 = !(HI | REQ) drives both an inverter (HI_OUT) and a second NOR with HI
(GRANT = !(HI | n1)). The gates run n1 n1 HI HI REQ, so each pair of equal
gates shares a rail node and is joined by one poly bar. The p strip needs one
break, because all three pull-ups end on VPWR.

    n strip   HI_OUT -n1- VGND -n1- GRANT -HI- VGND -HI- n1 -REQ- VGND
    p strip   HI_OUT -n1- VPWR -n1- m2 -HI- GRANT | n1 -HI- m1 -REQ- VPWR
"""

from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_prio_1"
PORTS = ["REQ", "HI", "VGND", "VNB", "VPB", "VPWR", "GRANT", "HI_OUT"]

# Most fingers a device is drawn with
FINGERS = 1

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

# The third pitch holds the break in the p strip
PITCHES = [p.CONTACTED_PITCH, p.CONTACTED_PITCH, p.BREAK_PITCH, p.CONTACTED_PITCH]

# The REQ pad moves right to clear the n1 wire beside it
REQ_JOG = 130
# Tracks, y of mcon and li centres
N1_TRACK = 1530
P1_TRACK = 1580


def draw(d: Drawing, widths):
    n, pw, cols, width = p.columns(DEVICES, widths, PITCHES)
    p.row(d, width)

    # Diffusion and gates
    Strip("n").island(zip(cols, n)).draw(d)
    Strip("p").island(zip(cols[:3], pw[:3])).island(zip(cols[3:], pw[3:])).draw(d)
    for x in cols:
        p.gate_column(d, x)
    node = [cols[0] - p.REACH]
    node += [(a + b) // 2 for a, b in zip(cols, cols[1:])]
    node.append(cols[-1] + p.REACH)
    grant_p = cols[2] + p.REACH
    n1_p = cols[3] - p.REACH

    low_li = p.LI_RAIL + p.LI_SPACE
    high_li = p.ROW - p.LI_RAIL - p.LI_SPACE
    pad_clear_below = p.PAD[0] - p.LI_SPACE
    pad_clear_above = p.PAD[1] + p.LI_SPACE
    n1_clear_above = N1_TRACK + p.MCON // 2 + p.LI_SPACE
    track = (P1_TRACK - p.LI_HALF, P1_TRACK + p.LI_HALF)
    lowest = low_li + p.LI_END + p.LICON // 2
    highest = high_li - p.LI_END - p.LICON // 2

    # VGND contacts, d1, d3 and d5
    for x, end in ((node[1], False), (node[3], False), (node[5], True)):
        lo, hi = p.contact_window("n", min(n), high=pad_clear_below - p.LI_END - p.LICON // 2, end=end)
        _, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, 0, y1 + p.LI_END)

    # VPWR contacts, d1 and d5
    for x, floor, end in ((node[1], n1_clear_above, False), (node[5], pad_clear_above, True)):
        lo, hi = p.contact_window("p", min(pw), low=floor + p.LI_END + p.LICON // 2, end=end)
        y0, _ = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    def n_contact(x, end=False):
        lo, hi = p.contact_window("n", min(n), low=lowest, end=end)
        y0, _ = p.contacts(d, x, lo, hi)
        return y0 - p.LI_END

    def p_contact(x, end=False):
        lo, hi = p.contact_window("p", min(pw), high=highest, end=end)
        _, y1 = p.contacts(d, x, lo, hi, from_top=True)
        return y1 + p.LI_END

    # HI_OUT, d0 on both strips, straight up the left side
    x = node[0]
    bottom, top = n_contact(x, end=True), p_contact(x, end=True)
    d.li_column(x, bottom, top)
    d.li_pin("HI_OUT", x - p.LI_HALF, bottom, x + p.LI_HALF, top)

    # GRANT, n at d2, over the third gate to p beside the break
    bottom, top = n_contact(node[2]), p_contact(grant_p, end=True)
    d.li_column(node[2], bottom, track[1])
    d.li(node[2] - p.LI_HALF, track[0], grant_p + p.LI_HALF, track[1])
    d.li_column(grant_p, track[0], top)
    d.li_pin("GRANT", node[2] - p.LI_HALF, bottom, node[2] + p.LI_HALF, track[1])

    # n1, n at d4, over the fourth gate to p beside the break
    bottom, top = n_contact(node[4]), p_contact(n1_p, end=True)
    d.li_column(node[4], bottom, track[1])
    d.li(n1_p - p.LI_HALF, track[0], node[4] + p.LI_HALF, track[1])
    d.li_column(n1_p, track[0], top)

    # n1 to its own gates, a bar over the first two, joined on met1
    p.poly_pad(d, node[1], left=cols[0] - p.HALF_GATE, right=cols[1] + p.HALF_GATE)
    d.li_column(node[1], p.PAD[0], N1_TRACK + p.MCON // 2)
    d.mcon(node[1], N1_TRACK)
    d.mcon(node[4], N1_TRACK)
    d.met1_run(node[1], node[4], N1_TRACK)

    # HI, a bar over the third and fourth gates
    p.poly_pad(d, node[3], left=cols[2] - p.HALF_GATE, right=cols[3] + p.HALF_GATE)
    d.li_pin("HI", node[3] - p.LI_HALF, p.PAD[0], node[3] + p.LI_HALF, p.PAD[1])

    # REQ, a pad moved off the fifth gate
    x = cols[4] + REQ_JOG
    p.poly_pad(d, x, left=cols[4] - p.HALF_GATE)
    d.li_pin("REQ", x - p.LI_HALF, p.PAD[0], x + p.LI_HALF, p.PAD[1])
    return width
