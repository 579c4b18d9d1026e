"""mi_incb_1: incrementer bit, S = A ^ CI and CO = A & CI.

Three inverters give an = !A, cin = !CI and abuf = !an. Two transmission
gates pass an to S while CI is high and abuf while CI is low, so no node of
the sum floats, and CO = !(an | cin) is a NOR with cin at the CO end of its
pull-up. The gates run cin an an cin CI A CI, which keeps the n strip whole
and breaks the p strip twice:

    n strip   VGND -cin- CO -an- VGND -an- abuf -cin- S -CI- an -A- VGND -CI- cin
    p strip   CO -cin- p3 -an- VPWR -an- abuf | an -cin- S -CI- abuf | an -A- VPWR -CI- cin

S, abuf and cin rise straight through the pad row, and CO crosses from its n
contact to its p contact on li1 just above the pads. an runs on met1 above
the pads and abuf above it. cin joins its pads on met1 in the pad row and
reaches its output on met1 beside VGND, and CI runs on met1 below the pads.

The router reaches every pin on li1 through an mcon of its own. The A pad
sits in the pad row between the CI and an runs, which leave just room for
that mcon and its met1. With the sum at one finger the cin and CI runs
stop short of S in the pad row. With the p sum at two fingers CI crosses S
below the pads, and S takes a tab at the top of the pad row where the mcon
fits. With the n sum at two fingers the cin run crosses S in the pad row as
well, and S has no room for the router's mcon.

We give each second finger a gate column of its own, so the one-finger cell
is unchanged and a fingered group widens the cell only where it sits. A
column that one strip alone needs stops in the pad row, and the other strip
runs on under it. The carry gates grow at the left end (L1, L0) and the CI
inverter at the right end (R6). The an inverter takes G2 after c2, the A
inverter F5 before c5 on p and N5 after it on n, and the pull-downs among
them end in a break. The sum stacks are mirrored about their an contact, on
p into the first p break (Y5, Y4) and on n past c4 (Q1, Q2). With every
group at two fingers:

    n strip   VGND -an- CO -cin- VGND -cin- CO -an- VGND -an- abuf -an- VGND |
              abuf -cin- S -CI- an -CI- S -cin- abuf | an -A- VGND -A- an | VGND -CI- cin -CI- VGND
    p strip   VPWR -an- p3 -cin- CO -cin- p3 -an- VPWR -an- abuf -an- VPWR |
              abuf -CI- S -cin- an -cin- S -CI- abuf | VPWR -A- an -A- VPWR -CI- cin -CI- VPWR

A mirrored stack has two pieces of its inner node (p3, or S in the sum). A
li1 strap joins them in the licon row nearest the rail, and the contact it
passes (CO, or an) is lifted off that row onto a tab of diffusion. The
other second pieces (CO and abuf on n, abuf on p, an on n) join their net on
met1.
"""

from .. import tech
from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_incb_1"
PORTS = ["A", "CI", "VGND", "VNB", "VPB", "VPWR", "CO", "S"]

# Most fingers a device is drawn with
FINGERS = 2

# Device, type, gate net, column
DEVICES = [
    ("MN1", "nfet_01v8", "A", 5),
    ("MN2", "nfet_01v8", "CI", 6),
    ("MN3", "nfet_01v8", "an", 2),
    ("MN4", "nfet_01v8", "CI", 4),
    ("MN5", "nfet_01v8", "cin", 3),
    ("MN6", "nfet_01v8", "an", 1),
    ("MN7", "nfet_01v8", "cin", 0),
    ("MP1", "pfet_01v8_hvt", "A", 5),
    ("MP2", "pfet_01v8_hvt", "CI", 6),
    ("MP3", "pfet_01v8_hvt", "an", 2),
    ("MP4", "pfet_01v8_hvt", "cin", 3),
    ("MP5", "pfet_01v8_hvt", "CI", 4),
    ("MP6", "pfet_01v8_hvt", "an", 1),
    ("MP7", "pfet_01v8_hvt", "cin", 0),
]

# First fingers by column, n then p
COLUMNS = [("c0", "cin", "MN7", "MP7"), ("c1", "an", "MN6", "MP6"), ("c2", "an", "MN3", "MP3"),
           ("c3", "cin", "MN5", "MP4"), ("c4", "CI", "MN4", "MP5"), ("c5", "A", "MN1", "MP1"),
           ("c6", "CI", "MN2", "MP2")]

# Devices that share a width group, and so a finger count
STACKS = [("MN4", "MN5"), ("MP4", "MP5"), ("MN6", "MN7"), ("MP6", "MP7")]

M1_SPACE = p.nm(p.R.met1_space)

# A pad stands this far off its gate, so that a contact one REACH beyond
# the gate can rise past it on li1
PAD_OFFSET = p.LI_PITCH - p.REACH

# The last CI pad stands off its gate towards the A gate, which keeps it a
# poly space away
A_CI_PITCH = PAD_OFFSET + p.PAD_HALF + p.nm(p.R.poly_space) + p.HALF_GATE

# From the first CI gate: the abuf contact, the an riser, the A pad and the
# last CI pad, each one li1 pitch or a pad pitch from the one before
AN_RISER = p.REACH + p.LI_PITCH
A_PAD = AN_RISER + p.LI_PITCH
CI_A_PITCH = A_PAD + p.PAD_PITCH + PAD_OFFSET - A_CI_PITCH

# The L1 pad stands between L1 and L0, a poly space clear of the L0 bar, and
# the lifted CO contact between L0 and c0
CARRY_PITCH = p.REACH + p.PAD_HALF + p.nm(p.R.poly_space) + p.HALF_GATE
LIFT_PITCH = 2 * p.LIFT_REACH

# The pad of the second CI gate of the p sum stands off it like the first,
# a poly space clear of the cin bar
SUM_PAD_PITCH = PAD_OFFSET + p.PAD_HALF + p.nm(p.R.poly_space) + p.HALF_GATE

# With a second an pull-down, abuf takes a second n contact clear of the cin
# pad's via, which the n strip reaches past a break after the VGND contact
VIA_HALF = p.MCON // 2 + p.M1_END
ABUF_SECOND = PAD_OFFSET + 2 * VIA_HALF + M1_SPACE
ABUF_ISLAND_PITCH = p.HALF_GATE + p.END_REACH + p.nm(p.R.diff_space) + p.DIFF_END + p.LICON // 2 + ABUF_SECOND

# Second fingers of the n sum, mirrored about the an contact beyond the
# first CI gate: that contact is lifted off the strap row that joins the S
# pieces, Q2's cin pad stands off it towards Q1, and the abuf contact beyond
# Q2 rises clear of the VPWR contact before F5. The A pad then moves past
# the A gate, a pad pitch from the last CI pad.
LIFT_RISER_PITCH = AN_RISER + p.LIFT_REACH
ABUF_TO_F5 = 2 * p.REACH + 2 * p.LI_HALF + p.LI_SPACE
SUM_A_CI_PITCH = 2 * PAD_OFFSET + p.PAD_PITCH

# Tracks, y of mcon centres, from the lowest met1 clear of the VGND rail
TRACK_PITCH = p.MCON + 2 * p.M1_SIDE + M1_SPACE
CIN_TRACK = p.RAIL + M1_SPACE + p.MCON // 2 + p.M1_SIDE
CI_TRACK = CIN_TRACK + TRACK_PITCH
PAD_TRACK = CI_TRACK + TRACK_PITCH

# The an track stands 10 nm above the pitch, so that a router's mcon on a
# pad-row pin fits between the CI and an runs with its met1 at met1 spacing
AN_TRACK = PAD_TRACK + TRACK_PITCH + 10
ABUF_TRACK = AN_TRACK + TRACK_PITCH

# The cin and CI runs stop short of S, so that S has room for an mcon in
# the pad row. cin meets the sum pad on li1 to its left, and CI meets its
# first pad on li1 to its right.
SUM_PAD_VIA = 90
CI_PAD_VIA = 80

# With the p sum at two fingers CI crosses S, which then has room only for
# an mcon at the top of the pad row. We move the first CI pad right and give
# S a tab there, a li1 width tall, so that the router finds that spot as the
# tab's centre.
SUM_TAB = 40

# li1 row of the CO jog, one li1 space above the pads
CO_ROW = (p.PAD[1] + p.LI_SPACE, p.PAD[1] + p.LI_SPACE + 2 * p.LI_HALF)

# li1 limits: clear of the rails, and clear of a pad above or below
LOWEST = p.LI_RAIL + p.LI_SPACE
HIGHEST = p.ROW - p.LI_RAIL - p.LI_SPACE
UNDER_PAD = p.PAD[0] - p.LI_SPACE
OVER_PAD = p.PAD[1] + p.LI_SPACE


def check_fingers(widths):
    """Refuse finger counts that the layout has no place for, naming the device."""
    count = {name: len(split) for name, split in widths.items()}
    for group in STACKS:
        if len({count[name] for name in group}) > 1:
            listed = ", ".join(f"{name} {sum(widths[name]) / p.NM:g} um" for name in group)
            raise tech.IllegalWidth(f"{NAME}: {listed} share a width group and need the same number of fingers",
                                    device=group[0])
    return {name: value > 1 for name, value in count.items()}


class Plan:
    """Gate columns left to right, each with the finger it draws on either strip.

    A finger is (device, width in nm), or None where the column does not
    cross that strip. c0 to c6 hold the first fingers and the other columns
    the second. breaks and n_breaks name the columns after which the p and
    the n strip break.
    """

    def __init__(self, widths):
        two = check_fingers(widths)
        self.carry_n, self.carry_p = two["MN6"], two["MP6"]
        self.an_n, self.an_p = two["MN3"], two["MP3"]
        self.a_n = two["MN1"]
        self.a_p = two["MP1"]
        self.sum_n, self.sum_p = two["MN4"], two["MP4"]
        self.ci_n, self.ci_p = two["MN2"], two["MP2"]
        self.carry = self.carry_n or self.carry_p
        order = []
        self.breaks = set()
        self.n_breaks = set()

        def finger(name, index=0, drawn=True):
            return (name, widths[name][index]) if drawn else None

        def column(key, net, n, pw, base=None):
            order.append([key, net, n, pw, base])

        def gap(base):
            order[-1][4] = base

        # Carry gates at the left end: an, then cin, whose pad joins c0's
        if self.carry:
            column("L1", "an", finger("MN6", 1, self.carry_n), finger("MP6", 1, self.carry_p),
                   CARRY_PITCH)
            column("L0", "cin", finger("MN7", 1, self.carry_n), finger("MP7", 1, self.carry_p),
                   LIFT_PITCH if self.carry_p else p.CONTACTED_PITCH)
        for key, net, n_name, p_name in COLUMNS:
            column(key, net, finger(n_name), finger(p_name), p.CONTACTED_PITCH)
            if key == "c2":
                if self.an_n or self.an_p:
                    column("G2", "an", finger("MN3", 1, self.an_n), finger("MP3", 1, self.an_p),
                           p.CONTACTED_PITCH)
                    if self.an_n:
                        self.n_breaks.add("G2")
                    if self.an_p:
                        self.breaks.add("G2")
                if self.sum_p:
                    if not self.an_p:
                        gap(p.CONTACTED_PITCH)
                    else:
                        gap(p.BREAK_PITCH)
                    column("Y5", "CI", None, finger("MP5", 1), SUM_PAD_PITCH)
                    column("Y4", "cin", None, finger("MP4", 1), LIFT_PITCH)
                else:
                    self.breaks.add("c2" if not self.an_p else "G2")
                    gap(ABUF_ISLAND_PITCH if self.an_n else p.BREAK_PITCH)
            elif key == "c4":
                self.breaks.add("c4")
                if self.sum_n:
                    gap(LIFT_RISER_PITCH)
                    column("Q1", "CI", finger("MN4", 1), None, SUM_PAD_PITCH)
                    column("Q2", "cin", finger("MN5", 1), None, ABUF_TO_F5 if self.a_p else p.BREAK_PITCH)
                    self.n_breaks.add("Q2")
                else:
                    gap(p.BREAK_PITCH if self.a_p else CI_A_PITCH)
                if self.a_p:
                    column("F5", "A", None, finger("MP1", 1), p.CONTACTED_PITCH)
            elif key == "c5":
                gap(SUM_A_CI_PITCH if self.sum_n else A_CI_PITCH)
                if self.a_n:
                    gap(p.CONTACTED_PITCH)
                    column("N5", "A", finger("MN1", 1), None, p.BREAK_PITCH)
                    self.n_breaks.add("N5")
        if self.ci_n or self.ci_p:
            column("R6", "CI", finger("MN2", 1, self.ci_n), finger("MP2", 1, self.ci_p))

        # Centres, widened where the widths of neighbours on a strip differ
        left = p.EDGE + p.END_REACH + p.HALF_GATE
        centres = [left]
        for (_, _, n0, p0, base), (_, _, n1, p1, _) in zip(order, order[1:]):
            pairs = [(a[1], b[1]) for a, b in ((n0, n1), (p0, p1)) if a and b]
            centres.append(centres[-1] + p.pitch(base, *pairs))
        right = centres[-1] + p.HALF_GATE + p.END_REACH + p.EDGE
        self.width = p.sites(right)
        slack = (self.width - right) // 2 // 5 * 5
        self.x = {key: x + slack for (key, *_), x in zip(order, centres)}
        self.columns = [(key, net, n, pw) for key, net, n, pw, _ in order]

    def __getitem__(self, key):
        return self.x[key]

    def __contains__(self, key):
        return key in self.x

    def islands(self, polarity):
        """(x, width) of the gates on one strip, split into islands at its breaks."""
        index, breaks = (2, self.n_breaks) if polarity == "n" else (3, self.breaks)
        islands = [[]]
        for column in self.columns:
            if column[index]:
                islands[-1].append((self.x[column[0]], column[index][1]))
            if column[0] in breaks:
                islands.append([])
        return [island for island in islands if island]

    def strip(self, polarity):
        """(x, width) of the gates on one strip, left to right."""
        index = 2 if polarity == "n" else 3
        return [(self.x[column[0]], column[index][1]) for column in self.columns if column[index]]


def draw(d: Drawing, widths):
    plan = Plan(widths)
    width = plan.width
    c = [plan[f"c{index}"] for index in range(7)]
    p.row(d, width)

    # Diffusion and gates
    for polarity in ("n", "p"):
        strip = Strip(polarity)
        for island in plan.islands(polarity):
            strip.island(island)
        strip.draw(d)
    for key, _, n, pw in plan.columns:
        if n and pw:
            p.gate_column(d, plan[key])
        elif n:
            p.gate_column(d, plan[key], top=p.PAD[1])
        else:
            p.gate_column(d, plan[key], bottom=p.PAD[0])

    n_min = min(w for _, w in plan.strip("n"))
    p_min = min(w for _, w in plan.strip("p"))

    def n_contact(x, top=UNDER_PAD, end=False):
        lo, hi = p.contact_window("n", n_min, low=LOWEST + p.LI_END + p.LICON // 2,
                                  high=top - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi)
        return y0 - p.LI_END, y1 + p.LI_END

    def p_contact(x, bottom=OVER_PAD, end=False):
        lo, hi = p.contact_window("p", p_min, low=bottom + p.LI_END + p.LICON // 2,
                                  high=HIGHEST - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi, from_top=True)
        return y0 - p.LI_END, y1 + p.LI_END

    def vgnd(x, top=UNDER_PAD, end=False):
        lo, hi = p.contact_window("n", n_min, high=top - p.LI_END - p.LICON // 2, end=end)
        _, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, 0, y1 + p.LI_END)

    def vpwr(x, bottom=OVER_PAD, end=False):
        lo, hi = p.contact_window("p", p_min, low=bottom + p.LI_END + p.LICON // 2, end=end)
        y0, _ = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    # Pads
    cin_pad = c[0] - PAD_OFFSET
    an_pad = c[1] + p.REACH
    sum_pad = c[3] - PAD_OFFSET
    sum_tab = plan.sum_p and not plan.sum_n
    ci_pad = c[4] + PAD_OFFSET + (SUM_TAB if sum_tab else 0)
    if plan.sum_n:
        a_pad = c[5] + PAD_OFFSET
    elif plan.a_p:
        a_pad = plan["F5"] + p.REACH
    else:
        a_pad = c[4] + A_PAD
    ci_end_pad = c[6] - PAD_OFFSET
    riser = c[4] + AN_RISER
    an_top = AN_TRACK + p.MCON // 2
    ci_drop = CI_TRACK - p.MCON // 2

    # VGND and VPWR contacts
    vgnd(c[0] - p.REACH, end=not plan.carry_n)
    vgnd(c[1] + p.REACH)
    vgnd(c[5] + p.REACH, top=ci_drop - p.LI_SPACE)
    vpwr(c[1] + p.REACH, bottom=an_top + p.LI_SPACE)
    vpwr(c[5] + p.REACH)

    # CO: n contact up through the pad row, across on li1 to the p contact
    # left of the first gate
    co_n = c[0] + p.REACH
    bottom, _ = n_contact(co_n, top=HIGHEST)
    d.li_column(co_n, bottom, CO_ROW[1])
    d.li_pin("CO", co_n - p.LI_HALF, bottom, co_n + p.LI_HALF, CO_ROW[1])
    if plan.carry_p:
        co_p = (plan["L0"] + c[0]) // 2
        _, top = p.lifted_contact(d, "p", co_p)
    else:
        co_p = c[0] - p.REACH
        _, top = p_contact(co_p, end=True)
    d.li_column(co_p, CO_ROW[0], top)
    d.li(co_p - p.LI_HALF, CO_ROW[0], co_n + p.LI_HALF, CO_ROW[1])

    # S, straight up between the cin and CI gates of the sum
    s_x = c[3] + p.REACH
    bottom, _ = n_contact(s_x, top=HIGHEST)
    _, top = p_contact(s_x, bottom=LOWEST)
    d.li_column(s_x, bottom, top)
    d.li_pin("S", s_x - p.LI_HALF, bottom, s_x + p.LI_HALF, top)
    if sum_tab:
        d.li(s_x + p.LI_HALF, p.PAD[1] - 2 * p.LI_HALF, s_x + p.LI_HALF + SUM_TAB, p.PAD[1])

    # abuf, straight up beside the an inverter, then over the sum on met1
    # to the end of the p sum and, when it is fingered, of the n sum
    abuf_x = c[2] + p.REACH
    abuf_far = c[4] + p.REACH
    bottom, _ = n_contact(abuf_x, top=HIGHEST)
    _, top = p_contact(abuf_x, bottom=LOWEST, end=not (plan.an_p or plan.sum_p))
    d.li_column(abuf_x, bottom, top)
    y0, y1 = p_contact(abuf_far, bottom=LOWEST, end=True)
    d.li_column(abuf_far, min(y0, ABUF_TRACK - p.MCON // 2), y1)
    d.mcon(abuf_x, ABUF_TRACK)
    d.mcon(abuf_far, ABUF_TRACK)
    if plan.sum_n:
        abuf_far = plan["Q2"] + p.REACH
        bottom, _ = n_contact(abuf_far, top=HIGHEST, end=True)
        d.li_column(abuf_far, bottom, ABUF_TRACK + p.MCON // 2)
        d.mcon(abuf_far, ABUF_TRACK)
    d.met1_run(abuf_x, abuf_far, ABUF_TRACK)

    # an: the pad on the c1 and c2 bar up to its track, the p contacts beside
    # the sum and the A gate, and the n contact past the first CI gate, which
    # rises in the second p break. With the n sum at two fingers that contact
    # is lifted, and the n contact before the A gate takes its place beside
    # the p one.
    an_left = (plan["Y4"] + c[3]) // 2 if plan.sum_p else c[3] - p.REACH
    an_right = c[5] - p.REACH
    p.poly_pad(d, an_pad, left=c[1] - p.HALF_GATE, right=plan["G2" if "G2" in plan else "c2"] + p.HALF_GATE)
    d.li_column(an_pad, p.PAD[0], an_top)
    for x, end in ((an_left, True), (an_right, not plan.a_p)):
        if x == an_left and plan.sum_p:
            _, top = p.lifted_contact(d, "p", x)
        else:
            _, top = p_contact(x, bottom=AN_TRACK - p.MCON // 2, end=end)
        d.li_column(x, AN_TRACK - p.MCON // 2, top)
    if plan.sum_n:
        bottom, _ = p.lifted_contact(d, "n", riser)
        d.li_column(riser, bottom, an_top)
        d.mcon(riser, AN_TRACK)
        bottom, _ = n_contact(an_right, top=HIGHEST, end=True)
        d.li_column(an_right, bottom, AN_TRACK)
    else:
        bottom, _ = n_contact(riser, top=HIGHEST)
        d.li_column(riser, bottom, an_top)
        if plan.a_p:
            d.mcon(riser, AN_TRACK)
        else:
            d.li(riser - p.LI_HALF, AN_TRACK - p.MCON // 2, an_right + p.LI_HALF, an_top)
    for x in (an_pad, an_left, an_right):
        d.mcon(x, AN_TRACK)
    d.met1_run(an_pad, plan["N5"] + p.REACH if plan.a_n else an_right, AN_TRACK)

    # cin: the inverter's output straight up at the right end, the pads
    # joined in the pad row, and the c3 pad down to the low track
    cin_x = c[6] + p.REACH
    bottom, _ = n_contact(cin_x, top=HIGHEST, end=not plan.ci_n)
    _, top = p_contact(cin_x, bottom=LOWEST, end=not plan.ci_p)
    d.li_column(cin_x, bottom, top)
    cin_left = plan["L0"] - p.HALF_GATE if plan.carry else None
    p.poly_pad(d, cin_pad, left=cin_left, right=c[0] + p.HALF_GATE)
    p.poly_pad(d, sum_pad, left=plan["Y4"] - p.HALF_GATE if plan.sum_p else None, right=c[3] + p.HALF_GATE)
    d.li_column(sum_pad, CIN_TRACK - p.MCON // 2, p.PAD[1])
    cin_pads = [cin_pad, sum_pad]
    if plan.sum_n:
        cin_pads.append(plan["Q2"] - PAD_OFFSET)
        p.poly_pad(d, cin_pads[-1], right=plan["Q2"] + p.HALF_GATE)
    else:
        cin_pads[1] = sum_pad - SUM_PAD_VIA
        d.li(cin_pads[1] - p.LI_HALF, p.PAD[0], sum_pad, p.PAD[1])
    for x in cin_pads:
        d.mcon(x, PAD_TRACK)
    d.met1_run(cin_pad, cin_pads[-1], PAD_TRACK)
    d.mcon(sum_pad, CIN_TRACK)
    d.mcon(cin_x, CIN_TRACK)
    d.met1_run(sum_pad, cin_x, CIN_TRACK)

    # CI, every pad down to its track
    ci_right = plan["R6"] + p.HALF_GATE if "R6" in plan else c[6] + p.HALF_GATE
    p.poly_pad(d, ci_pad, left=c[4] - p.HALF_GATE, right=plan["Q1"] + p.HALF_GATE if plan.sum_n else None)
    p.poly_pad(d, ci_end_pad, right=ci_right)
    ci_pads = [ci_pad, ci_end_pad]
    if plan.sum_p:
        ci_pads.insert(0, plan["Y5"] + PAD_OFFSET)
        p.poly_pad(d, ci_pads[0], left=plan["Y5"] - p.HALF_GATE)
    ci_vias = list(ci_pads)
    if not (plan.sum_n or plan.sum_p):
        ci_vias[0] = ci_pad + CI_PAD_VIA
        d.li(ci_pad, ci_drop, ci_vias[0] + p.LI_HALF, CI_TRACK + p.MCON // 2)
    for x, via in zip(ci_pads, ci_vias):
        d.li_column(x, ci_drop, p.PAD[1])
        d.mcon(via, CI_TRACK)
    d.met1_run(ci_vias[0], ci_end_pad, CI_TRACK)
    d.li_pin("CI", ci_end_pad - p.LI_HALF, p.PAD[0], ci_end_pad + p.LI_HALF, p.PAD[1])

    # A
    a_right = plan["N5"] if plan.a_n else c[5]
    p.poly_pad(d, a_pad, left=plan["F5"] - p.HALF_GATE if plan.a_p else None, right=a_right + p.HALF_GATE)
    d.li_pin("A", a_pad - p.LI_HALF, p.PAD[0], a_pad + p.LI_HALF, p.PAD[1])

    _second_fingers(d, plan, widths, vgnd, vpwr, n_contact, p_contact)
    return width


def _second_fingers(d, plan, widths, vgnd, vpwr, n_contact, p_contact):
    # CI inverter: rail contacts beyond R6
    if plan.ci_n:
        vgnd(plan["R6"] + p.REACH, end=True)
    if plan.ci_p:
        vpwr(plan["R6"] + p.REACH, end=True)

    # an and A pull-ups: a VPWR contact beyond G2 and before F5, the latter
    # above the an riser
    if plan.an_p:
        vpwr(plan["G2"] + p.REACH, end=True)
    if plan.a_p:
        vpwr(plan["F5"] - p.REACH, bottom=AN_TRACK + p.MCON // 2 + p.LI_SPACE, end=True)

    # n sum: the two S pieces strapped over the lifted an contact
    if plan.sum_n:
        s_second = plan["Q1"] + p.REACH
        p.strap(d, "n", [s_second])
        y0, y1 = p.strap_row("n")
        d.li(plan["c3"] + p.REACH - p.LI_HALF, y0, s_second, y1)

    # p sum: the two S pieces strapped over the lifted an contact, and an
    # abuf contact of its own after the an pull-up's VPWR
    if plan.sum_p:
        y5, y4, c3 = plan["Y5"], plan["Y4"], plan["c3"]
        s_first = (y5 + y4) // 2
        p.strap(d, "p", [s_first])
        y0, y1 = p.strap_row("p")
        d.li(s_first, y0, c3 + p.REACH + p.LI_HALF, y1)
        if plan.an_p:
            x = y5 - p.REACH
            y0, y1 = p_contact(x, bottom=LOWEST, end=True)
            d.li_column(x, min(y0, ABUF_TRACK - p.MCON // 2), y1)
            d.mcon(x, ABUF_TRACK)

    # an pull-down: VGND beyond G2, a break, and a second abuf contact
    # before the sum, joined to the first on met1 beside VGND
    if plan.an_n:
        c2, c3 = plan["c2"], plan["c3"]
        vgnd(plan["G2"] + p.REACH, end=True)
        x = c3 - ABUF_SECOND
        finger = widths["MN5"][0]
        d.box("diff.drawing", x - p.LICON // 2 - p.DIFF_END, p.N_BOTTOM, c3, p.N_BOTTOM + finger)
        y0, y1 = n_contact(x, end=True)
        d.li_column(x, min(y0, CIN_TRACK - p.MCON // 2), max(y1, CIN_TRACK + p.MCON // 2))
        d.mcon(x, CIN_TRACK)
        d.mcon(c2 + p.REACH, CIN_TRACK)
        d.met1_run(c2 + p.REACH, x, CIN_TRACK)

    # A pull-down: a VGND contact before the last CI gate, and the second an
    # contact up to its track
    if plan.a_n:
        x = plan["N5"] + p.REACH
        bottom, _ = n_contact(x, top=HIGHEST, end=True)
        d.li_column(x, bottom, AN_TRACK + p.MCON // 2)
        d.mcon(x, AN_TRACK)
        vgnd(plan["c6"] - p.REACH, top=CI_TRACK - p.MCON // 2 - p.LI_SPACE, end=True)

    if not plan.carry:
        return

    # Carry: rail contacts at the left end, and the L1 pad up to the an
    # track between L1 and L0
    l1, l0, c0, c1 = plan["L1"], plan["L0"], plan["c0"], plan["c1"]
    if plan.carry_n:
        vgnd(l1 - p.REACH, end=True)
    if plan.carry_p:
        vpwr(l1 - p.REACH, end=True)
    pad = l1 + p.REACH
    p.poly_pad(d, pad, left=l1 - p.HALF_GATE)
    d.li_column(pad, p.PAD[0], AN_TRACK + p.MCON // 2)
    d.mcon(pad, AN_TRACK)
    d.met1_run(pad, c1 + p.REACH, AN_TRACK)

    # The second CO contact joins the first on met1 beside VGND
    if plan.carry_n:
        x = l1 + p.REACH
        y0, y1 = n_contact(x)
        d.li_column(x, min(y0, CIN_TRACK - p.MCON // 2), max(y1, CIN_TRACK + p.MCON // 2))
        d.mcon(x, CIN_TRACK)
        d.mcon(c0 + p.REACH, CIN_TRACK)
        d.met1_run(x, c0 + p.REACH, CIN_TRACK)

    # The two p3 pieces, strapped over the lifted CO contact
    if plan.carry_p:
        p.strap(d, "p", [l1 + p.REACH, (c0 + c1) // 2])
