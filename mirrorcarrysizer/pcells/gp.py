"""mi_gp_1: generate and propagate, G = A & B and P = A ^ B.

x = !(A & B) drives the G inverter and the OAI21 xn = !(x & (A | B)), whose
inverter gives P. The gates run B A A B x x xn. The n strip needs two breaks
whatever the order, and we put them between the two A gates and the two x
gates, so that each pair is joined by one poly bar. x runs on li above the pad
row and xn on met1.

    n strip   VGND -B- n1 -A- x | n2 -A- VGND -B- n2 -x- xn | G -x- VGND -xn- P
    p strip   xn -B- p1 -A- VPWR -A- x -B- VPWR -x- xn | G -x- VPWR -xn- P
"""

from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_gp_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "G", "P"]

# Most fingers a device is drawn with
FINGERS = 1

# Device, type, gate net, column
DEVICES = [
    ("MN2", "nfet_01v8", "B", 0),
    ("MN1", "nfet_01v8", "A", 1),
    ("MN4", "nfet_01v8", "A", 2),
    ("MN5", "nfet_01v8", "B", 3),
    ("MN3", "nfet_01v8", "x", 4),
    ("MN6", "nfet_01v8", "x", 5),
    ("MN7", "nfet_01v8", "xn", 6),
    ("MP5", "pfet_01v8_hvt", "B", 0),
    ("MP4", "pfet_01v8_hvt", "A", 1),
    ("MP1", "pfet_01v8_hvt", "A", 2),
    ("MP2", "pfet_01v8_hvt", "B", 3),
    ("MP3", "pfet_01v8_hvt", "x", 4),
    ("MP6", "pfet_01v8_hvt", "x", 5),
    ("MP7", "pfet_01v8_hvt", "xn", 6),
]

# Gate pitches. The first node is contacted on neither strip. The xn pad moves
# left of its gate to clear the P column, and the last pitch grows to keep it
# clear of the x bar.
UNCONTACTED_PITCH = p.GATE + p.nm(p.R.poly_space)
XN_JOG = p.LI_PITCH - p.REACH
LAST_PITCH = p.BAR_PITCH + XN_JOG
PITCHES = [UNCONTACTED_PITCH, p.BREAK_PITCH, p.CONTACTED_PITCH, p.CONTACTED_PITCH, p.BREAK_PITCH, LAST_PITCH]

# Tracks, y of mcon and li centres
N2_TRACK = 495
XN_LOW = 655
PAD_TRACK = (p.PAD_LICON[0] + p.PAD_LICON[1]) // 2
X_TRACK = 1580
XN_HIGH = 2225


def draw(d: Drawing, widths):
    n, pw, cols, width = p.columns(DEVICES, widths, PITCHES)
    p.row(d, width)

    # Diffusion and gates
    n_gates = list(zip(cols, n))
    p_gates = list(zip(cols, pw))
    Strip("n").island(n_gates[:2]).island(n_gates[2:5]).island(n_gates[5:]).draw(d)
    Strip("p").island(p_gates[:5]).island(p_gates[5:]).draw(d)
    for x in cols:
        p.gate_column(d, x)
    mid = [(a + b) // 2 for a, b in zip(cols, cols[1:])]
    c0, c1, c2, c3, c4, c5, c6 = cols

    low_li = p.LI_RAIL + p.LI_SPACE
    high_li = p.ROW - p.LI_RAIL - p.LI_SPACE
    pad_clear_below = p.PAD[0] - p.LI_SPACE
    pad_clear_above = p.PAD[1] + p.LI_SPACE
    x_strip = (X_TRACK - p.LI_HALF, X_TRACK + p.LI_HALF)
    x_clear_above = x_strip[1] + p.LI_SPACE
    lowest = low_li + p.LI_END + p.LICON // 2
    highest = high_li - p.LI_END - p.LICON // 2
    below_pads = pad_clear_below - p.LI_END - p.LICON // 2
    half = p.MCON // 2
    spine = half + p.M1_SIDE

    def n_contact(x, end=False, high=below_pads):
        lo, hi = p.contact_window("n", min(n), low=lowest, high=high, end=end)
        return p.contacts(d, x, lo, hi)

    def p_contact(x, floor, end=False):
        lo, hi = p.contact_window("p", min(pw), low=floor + p.LI_END + p.LICON // 2,
                                  high=highest, end=end)
        return p.contacts(d, x, lo, hi, from_top=True)

    # Pads. The first B pad moves left of its gate when the A bar stands at the
    # uncontacted pitch.
    b_pads = (min(c0, c1 - p.BAR_PITCH), c3)
    a_pad = c3 - p.PAD_PITCH
    x_pad = c3 + p.PAD_PITCH
    xn_pad = c6 - XN_JOG
    p.poly_pad(d, b_pads[0], right=c0 + p.HALF_GATE)
    p.poly_pad(d, b_pads[1])
    p.poly_pad(d, a_pad, left=c1 - p.HALF_GATE, right=c2 + p.HALF_GATE)
    p.poly_pad(d, x_pad, left=c4 - p.HALF_GATE, right=c5 + p.HALF_GATE)
    p.poly_pad(d, xn_pad, right=c6 + p.HALF_GATE)

    # VGND contacts
    for x, end in ((c0 - p.REACH, True), (mid[2], False), (mid[5], False)):
        _, y1 = n_contact(x, end=end)
        d.li_column(x, 0, y1 + p.LI_END)

    # VPWR contacts, two of them above the x wire
    for x, floor in ((mid[1], x_clear_above), (mid[3], x_clear_above), (mid[5], pad_clear_above)):
        y0, _ = p_contact(x, floor)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    # G and P, straight up through the pad row
    for name, x in (("G", c5 - p.REACH), ("P", c6 + p.REACH)):
        bottom = n_contact(x, end=True, high=None)[0] - p.LI_END
        top = p_contact(x, pad_clear_above, end=True)[1] + p.LI_END
        d.li_column(x, bottom, top)
        d.li_pin(name, x - p.LI_HALF, bottom, x + p.LI_HALF, top)

    # x on li: the n end up through the pad row, along a wire above the pads
    # to the p node and the x bar
    x_n = c1 + p.REACH
    bottom = n_contact(x_n, end=True, high=None)[0] - p.LI_END
    d.li_column(x_n, bottom, x_strip[1])
    d.li(x_n - p.LI_HALF, x_strip[0], x_pad + p.LI_HALF, x_strip[1])
    _, top = p_contact(mid[2], x_clear_above)
    d.li_column(mid[2], x_strip[0], top + p.LI_END)
    d.li_column(x_pad, p.PAD[0], x_strip[1])

    # n2 on met1 over the VGND contact between its nodes
    for x, end in ((c2 - p.REACH, True), (mid[3], False)):
        y0, y1 = n_contact(x, end=end)
        d.li_column(x, min(y0 - p.LI_END, N2_TRACK - half), max(y1 + p.LI_END, N2_TRACK + half))
        d.mcon(x, N2_TRACK)
    d.met1_run(c2 - p.REACH, mid[3], N2_TRACK)

    # xn, a met1 spine at the OAI21 output with branches to the far p end and
    # the xn pad
    xn = c4 + p.REACH
    y0, y1 = n_contact(xn, end=True)
    d.li_column(xn, y0 - p.LI_END, max(y1 + p.LI_END, XN_LOW + half))
    far = c0 - p.REACH
    for x in (xn, far):
        y0, y1 = p_contact(x, x_clear_above, end=True)
        d.li_column(x, min(y0 - p.LI_END, XN_HIGH - half), y1 + p.LI_END)
        d.mcon(x, XN_HIGH)
    d.met1_run(far, xn, XN_HIGH)
    d.box("mcon.drawing", xn - half, XN_LOW - half, xn + half, XN_LOW + half)
    # The spine is kept to the narrow enclosure at its sides and takes the
    # wide one below, because the end of the n2 wire can come within 160 nm
    d.met1(xn - spine, XN_LOW - half - p.M1_END, xn + spine, XN_HIGH + half + p.M1_SIDE)
    d.mcon(xn_pad, PAD_TRACK)
    d.met1_run(xn, xn_pad, PAD_TRACK)

    # A, one bar over the second and third gates
    d.li_pin("A", a_pad - p.LI_HALF, p.PAD[0], a_pad + p.LI_HALF, p.PAD[1])

    # B, the two pads joined on met1 above the pad row, which leaves the A pad
    # open to a via from above
    first, second = b_pads
    b_top = X_TRACK + half
    d.li_column(first, p.PAD[0], b_top)
    d.li_pin("B", first - p.LI_HALF, p.PAD[0], first + p.LI_HALF, b_top)
    d.li_pin("B", second - p.LI_HALF, p.PAD[0], second + p.LI_HALF, p.PAD[1])
    d.mcon(first, X_TRACK)
    d.met1_run(first, second, X_TRACK)
    d.mcon(second, PAD_TRACK)
    d.met1(second - spine, PAD_TRACK, second + spine, X_TRACK)
    return width
