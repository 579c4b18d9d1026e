"""mi_gp_1: generate and propagate, G = A & B and P = A ^ B.

x = !(A & B) drives the G inverter and the OAI21 xn = !(x & (A | B)), whose
inverter gives P. The gates run B A A B x x xn. The n strip needs two breaks
whatever the order, and we put them between the two A gates and the two x
gates, so that each pair is joined by one poly bar. x runs on li above the pad
row and xn on met1.

    n strip   VGND -B- n1 -A- x | n2 -A- VGND -B- n2 -x- xn | G -x- VGND -xn- P
    p strip   xn -B- p1 -A- VPWR -A- x -B- VPWR -x- xn | G -x- VPWR -xn- P

A second finger is drawn as a second gate column beside the first, crossing
only the strip whose device has it, so the n and p groups keep sharing
columns whatever their finger counts. We mirror each series stack about the
node its halves can share (x on n, VPWR on p), so that only the inner node
needs a strap. The OAI21 pull-down mirrors its parallel pair in place and
puts its second x gate on the right, under the x bar, and each inverter adds
its finger on the outer side, so that G and P stay single columns. With every
group at two fingers:

    n strip   VGND -B- n1 -A- x -A- n1 -B- VGND | n2 -B- VGND -B- n2 -A- VGND -A- n2 -x- xn -x- n2 |
              VGND -x- G -x- VGND -xn- P -xn- VGND
    p strip   xn -B- p1 -A- VPWR -A- p1 -B- xn | VPWR -B- x -B- VPWR -A- x -A- VPWR -x- xn -x- VPWR |
              VPWR -x- G -x- VPWR -xn- P -xn- VPWR

The OAI21 inputs swap to B A once a stack is fingered, so that the pads
alternate B A B A. B then joins on met1 in the pad row and A on met1 above it.
"""

from . import primitives as p
from .. import tech
from .primitives import Drawing, Strip

NAME = "mi_gp_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "G", "P"]

# Most fingers a device is drawn with
FINGERS = 2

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

# Devices drawn as one unit, which must have the same finger count
STACKS = [("MN1", "MN2"), ("MP4", "MP5"), ("MN4", "MN5"), ("MP1", "MP2")]

# Gate pitches. The first node is contacted on neither strip. The xn pad moves
# left of its gate to clear the P column, and the last pitch grows to keep it
# clear of the x bar.
UNCONTACTED_PITCH = p.GATE + p.nm(p.R.poly_space)
XN_JOG = p.LI_PITCH - p.REACH
LAST_PITCH = p.BAR_PITCH + XN_JOG

# A fingered stack moves its first A pad left of the x column by the same jog,
# and its first pitch grows alike. When the OAI21 has a second x gate on n,
# the x pad stands beyond it and must clear the G column.
STACK_PITCH = LAST_PITCH
X_PAD_BREAK = max(p.BREAK_PITCH, p.BAR_PITCH + p.LI_PITCH + p.REACH)

# Tracks, y of mcon and li centres
N2_TRACK = 495
XN_LOW = 655
PAD_TRACK = (p.PAD_LICON[0] + p.PAD_LICON[1]) // 2
X_TRACK = 1580
XN_HIGH = 2225
# xn rises on li past the n2 wire when n2 reaches both sides of it
XN_MID = N2_TRACK + p.MCON // 2 + p.M1_SIDE + p.nm(p.R.met1_space) + p.M1_END + p.MCON // 2
# p1 strap, one li space above the x wire
P1_TRACK = X_TRACK + p.LI_PITCH


class Column:
    """A gate column with the finger it carries on each strip, if any."""

    def __init__(self, n=None, p=None):
        self.n = n
        self.p = p
        self.x = 0

    def strips(self):
        return self.n is not None, self.p is not None


def _count(widths, name):
    return len(widths[name])


def check_fingers(widths):
    """IllegalWidth where the two devices of a stack differ in finger count."""
    for names in STACKS:
        counts = {name: _count(widths, name) for name in names}
        if len(set(counts.values())) > 1:
            listed = ", ".join(f"{name} {count}" for name, count in counts.items())
            raise tech.IllegalWidth(f"{NAME}: {' and '.join(names)} are drawn as one stack "
                                    f"and need the same finger count ({listed})")


def plan(widths):
    """Gate columns by region, with the finger counts that shape them."""
    check_fingers(widths)
    two = {name: _count(widths, name) == 2 for name in widths}

    def f(name, index=0, present=True):
        """Finger index of a device as (device, width), or None where it is not drawn."""
        return (name, widths[name][index]) if present else None

    # Stacks: B A, mirrored to B A A B
    stack = [Column(f("MN2"), f("MP5")), Column(f("MN1"), f("MP4"))]
    stacked = two["MN1"] or two["MP4"]
    if stacked:
        stack += [Column(f("MN1", 1, two["MN1"]), f("MP4", 1, two["MP4"])),
                  Column(f("MN2", 1, two["MN1"]), f("MP5", 1, two["MP4"]))]

    # OAI21 and NAND inputs, each pair mirrored in place, then x
    first, second = (("MN5", "MP2"), ("MN4", "MP1")) if stacked else (("MN4", "MP1"), ("MN5", "MP2"))
    inputs = []
    paired = two["MN4"] or two["MP1"]
    for n_name, p_name in (first, second):
        inputs.append(Column(f(n_name), f(p_name)))
        if paired:
            inputs.append(Column(f(n_name, 1, two[n_name]), f(p_name, 1, two[p_name])))
    oai = [Column(f("MN3"), f("MP3"))]
    if two["MN3"] or two["MP3"]:
        oai.append(Column(f("MN3", 1, two["MN3"]), f("MP3", 1, two["MP3"])))

    # Inverters, second fingers on the outer sides
    g_inv = [Column(f("MN6"), f("MP6"))]
    if two["MN6"] or two["MP6"]:
        g_inv.insert(0, Column(f("MN6", 1, two["MN6"]), f("MP6", 1, two["MP6"])))
    p_inv = [Column(f("MN7"), f("MP7"))]
    if two["MN7"] or two["MP7"]:
        p_inv.append(Column(f("MN7", 1, two["MN7"]), f("MP7", 1, two["MP7"])))
    return stack, inputs, oai, g_inv, p_inv, two


def _width(finger):
    return finger[1] if finger else 0


def place(columns, pitches):
    """Gate centres at the given pitches, widened where neighbouring widths differ,
    centred in a whole number of sites. Returns the cell width."""
    left = p.EDGE + p.END_REACH + p.HALF_GATE
    x = left
    columns[0].x = x
    for before, after, base in zip(columns, columns[1:], pitches):
        pairs = [(_width(before.n), _width(after.n)), (_width(before.p), _width(after.p))]
        pairs = [pair for pair in pairs if all(pair)]
        x += p.pitch(base, *pairs)
        after.x = x
    right = x + p.HALF_GATE + p.END_REACH + p.EDGE
    width = p.sites(right)
    slack = (width - right) // 2 // 5 * 5
    for column in columns:
        column.x += slack
    return width


def arrange(widths):
    """Placed columns by region, the finger counts and the cell width."""
    stack, inputs, oai, g_inv, p_inv, two = plan(widths)
    pitches = ([STACK_PITCH if len(stack) == 4 else UNCONTACTED_PITCH]
               + [p.CONTACTED_PITCH] * (len(stack) - 2)
               + [p.BREAK_PITCH]
               + [p.CONTACTED_PITCH] * (len(inputs) + len(oai) - 1)
               + [X_PAD_BREAK if two["MN3"] and len(g_inv) == 1 else p.BREAK_PITCH]
               + [p.CONTACTED_PITCH] * (len(g_inv) - 1)
               + [LAST_PITCH]
               + [p.CONTACTED_PITCH] * (len(p_inv) - 1))
    width = place(stack + inputs + oai + g_inv + p_inv, pitches)
    return (stack, inputs, oai, g_inv, p_inv), two, width


def draw(d: Drawing, widths):
    (stack, inputs, oai, g_inv, p_inv), two, width = arrange(widths)
    columns = stack + inputs + oai + g_inv + p_inv
    stacked = len(stack) == 4
    xn_inside = two["MN3"]
    p_stacked = two["MP4"]
    n_stacked = two["MN1"]
    p.row(d, width)

    # Diffusion and gates
    n_min = min(column.n[1] for column in columns if column.n)
    p_min = min(column.p[1] for column in columns if column.p)

    def island(group, side):
        return [(column.x, getattr(column, side)[1]) for column in group if getattr(column, side)]

    n_strip = Strip("n").island(island(stack, "n")).island(island(inputs + oai, "n"))
    n_strip.island(island(g_inv + p_inv, "n")).draw(d)
    p_strip = Strip("p")
    if p_stacked:
        p_strip.island(island(stack, "p")).island(island(inputs + oai, "p"))
    else:
        p_strip.island(island(stack + inputs + oai, "p"))
    p_strip.island(island(g_inv + p_inv, "p")).draw(d)
    for column in columns:
        has_n, has_p = column.strips()
        bottom = p.POLY_BOTTOM if has_n else p.PAD[0]
        top = p.POLY_TOP if has_p else p.PAD[1]
        p.gate_column(d, column.x, bottom, top)

    low_li = p.LI_RAIL + p.LI_SPACE
    high_li = p.ROW - p.LI_RAIL - p.LI_SPACE
    pad_clear_below = p.PAD[0] - p.LI_SPACE
    pad_clear_above = p.PAD[1] + p.LI_SPACE
    x_strip = (X_TRACK - p.LI_HALF, X_TRACK + p.LI_HALF)
    x_clear_above = x_strip[1] + p.LI_SPACE
    p1_strip = (P1_TRACK - p.LI_HALF, P1_TRACK + p.LI_HALF)
    lowest = low_li + p.LI_END + p.LICON // 2
    highest = high_li - p.LI_END - p.LICON // 2
    below_pads = pad_clear_below - p.LI_END - p.LICON // 2
    half = p.MCON // 2
    spine = half + p.M1_SIDE

    def n_contact(x, end=False, high=below_pads):
        lo, hi = p.contact_window("n", n_min, low=lowest, high=high, end=end)
        return p.contacts(d, x, lo, hi)

    def p_contact(x, floor, end=False, high=highest):
        lo, hi = p.contact_window("p", p_min, low=floor + p.LI_END + p.LICON // 2,
                                  high=high, end=end)
        return p.contacts(d, x, lo, hi, from_top=True)

    def between(a, b):
        return (a.x + b.x) // 2

    def n_gates(group):
        return [column for column in group if column.n]

    def p_gates(group):
        return [column for column in group if column.p]

    l0, l1 = stack[0], stack[1]
    m_first, m_last = inputs[0], inputs[-1]
    x_gate, x_end = oai[0], oai[-1]
    g_gate, g_first = g_inv[-1], g_inv[0]
    xn_gate, xn_end = p_inv[0], p_inv[-1]

    # Pads. The inputs take one pad on each bar, the last on the last input
    # gate and the one before it a pad pitch to the left.
    x_pad = x_end.x + p.BAR_PITCH if xn_inside else m_last.x + p.PAD_PITCH
    xn_pad = xn_gate.x - XN_JOG
    pair_end, pair_start = inputs[len(inputs) // 2 - 1], inputs[len(inputs) // 2]
    last_pad = m_last.x
    middle_pad = min(pair_end.x, last_pad - p.PAD_PITCH)
    if stacked:
        a_first = l1.x - XN_JOG
        b_first = a_first - p.PAD_PITCH
        p.poly_pad(d, b_first, right=l0.x + p.HALF_GATE)
        p.poly_pad(d, a_first, right=stack[2].x + p.HALF_GATE)
        p.poly_pad(d, middle_pad, left=stack[3].x - p.HALF_GATE, right=pair_end.x + p.HALF_GATE)
    else:
        b_first = min(l0.x, l1.x - p.BAR_PITCH)
        p.poly_pad(d, b_first, right=l0.x + p.HALF_GATE)
        p.poly_pad(d, middle_pad, left=l1.x - p.HALF_GATE, right=pair_end.x + p.HALF_GATE)
    p.poly_pad(d, last_pad, left=pair_start.x - p.HALF_GATE, right=m_last.x + p.HALF_GATE)
    p.poly_pad(d, x_pad, left=x_gate.x - p.HALF_GATE, right=g_gate.x + p.HALF_GATE)
    p.poly_pad(d, xn_pad, right=xn_end.x + p.HALF_GATE)

    # VGND contacts
    vgnd = [(l0.x - p.REACH, True)]
    if n_stacked:
        vgnd.append((stack[3].x + p.REACH, True))
    m_n = n_gates(inputs)
    if len(m_n) == 4:
        vgnd += [(between(m_n[0], m_n[1]), False), (between(m_n[2], m_n[3]), False)]
    else:
        vgnd.append((between(m_n[0], m_n[1]), False))
    vgnd.append((between(g_gate, xn_gate), False))
    if g_first.n and g_first is not g_gate:
        vgnd.append((g_first.x - p.REACH, True))
    if xn_end.n and xn_end is not xn_gate:
        vgnd.append((xn_end.x + p.REACH, True))
    for x, end in vgnd:
        _, y1 = n_contact(x, end=end)
        d.li_column(x, 0, y1 + p.LI_END)

    # VPWR contacts, those in the x wire's span above it. The one over the p1
    # strap may reach the diffusion's top edge, since its li joins the rail.
    vpwr = []
    if p_stacked:
        vpwr.append((l1.x + p.REACH, p1_strip[1] + p.LI_SPACE, False, None))
        vpwr.append((m_first.x - p.REACH, x_clear_above, True, highest))
    else:
        vpwr.append((between(l1, m_first), x_clear_above, False, highest))
    m_p = p_gates(inputs)
    if len(m_p) == 4:
        vpwr.append((between(m_p[1], m_p[2]), x_clear_above, False, highest))
    vpwr.append((between(m_p[-1], x_gate), x_clear_above, False, highest))
    if x_end.p and x_end is not x_gate:
        vpwr.append((x_end.x + p.REACH, x_clear_above, True, highest))
    vpwr.append((between(g_gate, xn_gate), pad_clear_above, False, highest))
    if g_first.p and g_first is not g_gate:
        vpwr.append((g_first.x - p.REACH, x_clear_above, True, highest))
    if xn_end.p and xn_end is not xn_gate:
        vpwr.append((xn_end.x + p.REACH, pad_clear_above, True, highest))
    for x, floor, end, high in vpwr:
        y0, _ = p_contact(x, floor, end=end, high=high)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    # G and P, straight up through the pad row
    for name, x, n_end, p_end in (
            ("G", g_gate.x - p.REACH, g_first is g_gate or not g_first.n, g_first is g_gate or not g_first.p),
            ("P", xn_gate.x + p.REACH, xn_end is xn_gate or not xn_end.n, xn_end is xn_gate or not xn_end.p)):
        bottom = n_contact(x, end=n_end, high=None)[0] - p.LI_END
        top = p_contact(x, pad_clear_above, end=p_end)[1] + p.LI_END
        d.li_column(x, bottom, top)
        d.li_pin(name, x - p.LI_HALF, bottom, x + p.LI_HALF, top)

    # x on li: the n node up through the pad row, along a wire above the pads
    # to the p nodes and the x pad
    x_n = l1.x + p.REACH
    bottom = n_contact(x_n, end=not n_stacked, high=None)[0] - p.LI_END
    d.li_column(x_n, bottom, x_strip[1])
    d.li(x_n - p.LI_HALF, x_strip[0], x_pad + p.LI_HALF, x_strip[1])
    x_nodes = [between(m_p[0], m_p[1])]
    if len(m_p) == 4:
        x_nodes.append(between(m_p[2], m_p[3]))
    for x in x_nodes:
        _, top = p_contact(x, x_clear_above)
        d.li_column(x, x_strip[0], top + p.LI_END)
    d.li_column(x_pad, p.PAD[0], x_strip[1])

    # Stack nodes. Each half of a mirrored stack has its own n1 or p1, and the
    # two are strapped. p1 takes li under the VPWR contact; n1 takes met1,
    # because li cannot pass the x column between them, nor run between the
    # n diffusion and the pad row.
    if n_stacked:
        n1 = (between(l0, l1), between(stack[2], stack[3]))
        for x in n1:
            y0, y1 = n_contact(x)
            d.li_column(x, min(y0 - p.LI_END, N2_TRACK - half), max(y1 + p.LI_END, N2_TRACK + half))
            d.mcon(x, N2_TRACK)
        d.met1_run(*n1, N2_TRACK)
    if p_stacked:
        p1 = (between(l0, l1), between(stack[2], stack[3]))
        for x in p1:
            y0, y1 = p_contact(x, x_clear_above)
            d.li_column(x, min(y0 - p.LI_END, p1_strip[0]), y1 + p.LI_END)
        d.li(p1[0] - p.LI_HALF, p1_strip[0], p1[1] + p.LI_HALF, p1_strip[1])

    # n2 on met1 over the VGND contacts between its nodes
    n2 = [m_first.x - p.REACH]
    if len(m_n) == 4:
        n2.append(between(m_n[1], m_n[2]))
    n2.append(between(m_n[-1], x_gate))
    if xn_inside:
        n2.append(x_end.x + p.REACH)
    for index, x in enumerate(n2):
        end = index == 0 or (xn_inside and index == len(n2) - 1)
        y0, y1 = n_contact(x, end=end)
        d.li_column(x, min(y0 - p.LI_END, N2_TRACK - half), max(y1 + p.LI_END, N2_TRACK + half))
        d.mcon(x, N2_TRACK)
    d.met1_run(n2[0], n2[-1], N2_TRACK)

    # xn, a met1 spine at the OAI21 output with branches to the p ends and
    # the xn pad. Where n2 runs on both sides of the spine, xn climbs on li
    # to above the n2 wire first.
    xn = x_gate.x + p.REACH
    y0, y1 = n_contact(xn, end=not xn_inside)
    foot = XN_MID if xn_inside else XN_LOW
    d.li_column(xn, y0 - p.LI_END, max(y1 + p.LI_END, foot + half))
    far = l0.x - p.REACH
    xn_p = [far, xn]
    if p_stacked:
        xn_p.insert(1, stack[3].x + p.REACH)
    for x in xn_p:
        end = x != xn or not x_end.p or x_end is x_gate
        y0, y1 = p_contact(x, x_clear_above, end=end)
        d.li_column(x, min(y0 - p.LI_END, XN_HIGH - half), y1 + p.LI_END)
        d.mcon(x, XN_HIGH)
    d.met1_run(far, xn, XN_HIGH)
    d.box("mcon.drawing", xn - half, foot - half, xn + half, foot + half)
    # The spine is kept to the narrow enclosure at its sides and takes the
    # wide one below, because the end of the n2 wire can come within 160 nm
    d.met1(xn - spine, foot - half - p.M1_END, xn + spine, XN_HIGH + half + p.M1_SIDE)
    d.mcon(xn_pad, PAD_TRACK)
    d.met1_run(xn, xn_pad, PAD_TRACK)

    if not stacked:
        # A, one bar over the second and third gates
        d.li_pin("A", middle_pad - p.LI_HALF, p.PAD[0], middle_pad + p.LI_HALF, p.PAD[1])

        # B, the two pads joined on met1 above the pad row, which leaves the A
        # pad open to a via from above
        _over_the_pads(d, "B", b_first, last_pad, spine)
        return width

    # Fingered stacks: the pads alternate B A B A. B joins on met1 in the pad
    # row, and A above it, reaching its first pad by li left of the x column.
    _over_the_pads(d, "A", a_first, last_pad, spine)
    for x in (b_first, middle_pad):
        d.li_pin("B", x - p.LI_HALF, p.PAD[0], x + p.LI_HALF, p.PAD[1])
        d.mcon(x, PAD_TRACK)
    d.met1_run(b_first, middle_pad, PAD_TRACK)
    return width


def _over_the_pads(d, name, first, last, spine):
    """An input whose first pad rises on li1 to the X track, and whose last pad
    joins it there through a met1 spine from the pad row."""
    half = p.MCON // 2
    top = X_TRACK + half
    d.li_column(first, p.PAD[0], top)
    d.li_pin(name, first - p.LI_HALF, p.PAD[0], first + p.LI_HALF, top)
    d.li_pin(name, last - p.LI_HALF, p.PAD[0], last + p.LI_HALF, p.PAD[1])
    d.mcon(first, X_TRACK)
    d.met1_run(first, last, X_TRACK)
    d.mcon(last, PAD_TRACK)
    d.met1(last - spine, PAD_TRACK, last + spine, X_TRACK)
