"""mi_incb_1: incrementer bit, S = A ^ CI and CO = A & CI.

Two inverters give an = !A and cin = !CI. S comes from one complex gate whose
devices next to S take CI and cin, and CO = !(an | cin) is a NOR with cin at
the CO end of its pull-up, so CI reaches CO through two stages. The gates run
A an cin CI A cin an CI, which keeps the n strip whole and breaks the p strip
twice.

    n strip   an -A- VGND -an- n2 -cin- S -CI- n1 -A- VGND -cin- CO -an- VGND -CI- cin
    p strip   an -A- VPWR -an- p3 -cin- CO | cin -CI- VPWR -A- p2 -cin- S | VPWR -an- p1 -CI- S

Every net that crosses the cell has a met1 track of its own. A, cin and S also
run on two li1 rows above the pad row.

We give a second finger a gate column of its own beside the first, so the
one-finger layout is unchanged and each fingered group widens the cell only
where it sits. Where the other strip keeps one finger, the new gate crosses one
strip only and ends in the pad row. The inverters grow outwards, A at the left
end and CI at the right end, each with a rail contact beyond the new gate (the
p side of the CI inverter grows into the first p break). The n sum stacks and
the p carry stack are mirrored about their output into the first p break, where
one strip is free while the other is fingered, and the new cin and CI gates
share pads with c2 and c3:

    n strip   ... -cin- S -cin- n2 -an- VGND -A- n1 -CI- S -CI- n1 -A- VGND ...
    p strip   ... -cin- CO -cin- p3 -an- VPWR

Every inner node then has two pieces of diffusion. A li1 strap joins them in
the licon row nearest the rail, and the S or CO contact it passes is lifted off
that row onto a tab of diffusion. The CO pull-down takes its second fingers in
the second p break (CO -cin- VGND -an- CO), and both CO contacts go up to the
CO track.

The p sum stacks at two fingers do not fit that plan. Mirrored about S, the
second A gate of the A and cin stack sits beyond c5, and no A wire can get past
the cin leg, which takes the last li1 and met1 room between c4 and c5. So in
this case the CI inverter's pull-up leaves c3 for the right end of the cell,
the cin leg goes with it, and the A row runs on to the new A gate:

    p strip   ... VPWR -A- p2 -cin- S -cin- p2 -A- VPWR | ... VPWR -an- p1 -CI- S -CI- p1 -an- VPWR -CI- cin

Both stacks are mirrored about their S contact, the A and cin stack into the
second p break (W, Z) and the an and CI stack past c7 (R7, Q), followed by the
CI pull-up (M, and M2 when it has two fingers). The p2 and p1 pieces are
strapped over lifted S contacts as above. The S via moves beyond Z so that the
A row passes under the S contacts, and the CO contacts move with it. The second
cin gate of the CO pull-down can then no longer share the c5 poly, so it takes
a pad of its own down to the cin track.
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
    ("MN1", "nfet_01v8", "A", 0),
    ("MN6", "nfet_01v8", "an", 1),
    ("MN5", "nfet_01v8", "cin", 2),
    ("MN3", "nfet_01v8", "CI", 3),
    ("MN4", "nfet_01v8", "A", 4),
    ("MN8", "nfet_01v8", "cin", 5),
    ("MN7", "nfet_01v8", "an", 6),
    ("MN2", "nfet_01v8", "CI", 7),
    ("MP1", "pfet_01v8_hvt", "A", 0),
    ("MP7", "pfet_01v8_hvt", "an", 1),
    ("MP8", "pfet_01v8_hvt", "cin", 2),
    ("MP2", "pfet_01v8_hvt", "CI", 3),
    ("MP6", "pfet_01v8_hvt", "A", 4),
    ("MP5", "pfet_01v8_hvt", "cin", 5),
    ("MP4", "pfet_01v8_hvt", "an", 6),
    ("MP3", "pfet_01v8_hvt", "CI", 7),
]

# Devices that are fingered together, and those kept to one finger
N_SUM = ("MN3", "MN4", "MN5", "MN6")
N_CARRY = ("MN7", "MN8")
P_CARRY = ("MP7", "MP8")
P_SUM = ("MP3", "MP4", "MP5", "MP6")

# Spacings used below
VIA_HALF = p.MCON // 2 + p.M1_END               # met1 pad of an mcon, along its track
M1_HALF = p.nm(p.R.met1_width) // 2
M1_SPACE = p.nm(p.R.met1_space)

# Gate pitches. The third and sixth hold the breaks in the p strip, and the
# sixth also lets the CO wire rise between the S via and the an pad.
CO_PITCH = max(p.BREAK_PITCH, p.REACH + 2 * VIA_HALF + M1_SPACE + p.LI_PITCH)
PITCHES = [p.CONTACTED_PITCH, p.BAR_PITCH, p.BREAK_PITCH, p.CONTACTED_PITCH,
           p.PAD_PITCH, CO_PITCH, p.CONTACTED_PITCH]

# Pads beside a contacted pitch move off their gate, into a break or to the edge
PAD_SHIFT = p.PAD_PITCH - p.CONTACTED_PITCH

# Pitches of the second fingers. A lifted contact sits between c2 and X1 and
# between X4 and c3. The cin pad drops to its track between the n2 strap and
# X2, and the S via beside c3 keeps a met1 space from the CI via.
VIA_PITCH = 2 * VIA_HALF + M1_SPACE
LIFT_PITCH = 2 * p.LIFT_REACH
STRAP_END = p.LICON // 2 + p.LI_END
CIN_DROP = p.REACH + STRAP_END + p.LI_SPACE + p.nm(p.R.li_width) // 2
X4_PITCH = -(-(PAD_SHIFT + VIA_PITCH + p.LIFT_REACH) // 10) * 10
ISLAND_GAP = 2 * (p.HALF_GATE + p.END_REACH) + p.nm(p.R.diff_space)

# Pitches of the p sum stacks at two fingers. A strap licon one REACH from a
# gate keeps a li1 space from the flush VPWR contact beyond the next gate.
FLUSH_SIDE = p.LI_HALF + p.LI_END
STRAP_PITCH = STRAP_END + p.LI_SPACE + FLUSH_SIDE
S_DROP_PITCH = p.LI_PITCH + VIA_PITCH + p.LI_PITCH

# Tracks, y of mcon centres, from the lowest met1 clear of the VGND rail
TRACK_PITCH = p.MCON + 2 * p.M1_SIDE + M1_SPACE
CIN_TRACK = p.RAIL + M1_SPACE + p.MCON // 2 + p.M1_SIDE
AN_TRACK = CIN_TRACK + TRACK_PITCH
CI_TRACK = AN_TRACK + TRACK_PITCH
S_TRACK = CI_TRACK + TRACK_PITCH
CO_TRACK = S_TRACK + TRACK_PITCH

# li1 rows above the pad row: A, then cin on the left and S on the right
A_ROW = (S_TRACK - p.MCON // 2, S_TRACK + p.MCON // 2)
UPPER_ROW = (A_ROW[1] + p.LI_SPACE, A_ROW[1] + p.LI_SPACE + 2 * p.LI_HALF)


def _middle(low, high):
    if high < low:
        raise ValueError(f"no room between {low} and {high} nm")
    return (low + high) // 2 // 5 * 5


def _flush_contact(d, x, lo, hi):
    """A rail contact whose li1 encloses the licons sideways, so that it stops at their bottom."""
    y0, _ = p.contacts(d, x, lo, hi, from_top=True)
    side = p.LI_HALF + p.LI_END
    d.li(x - side, y0, x + side, p.ROW)


def _riser(d, x, y0, y1):
    d.met1(x - M1_HALF, y0, x + M1_HALF, y1)


def check_fingers(widths):
    """Refuse finger counts that the layout has no place for, naming the devices."""
    count = {name: len(split) for name, split in widths.items()}
    for group in (N_SUM, N_CARRY, P_CARRY, P_SUM):
        if len({count[name] for name in group}) > 1:
            listed = ", ".join(f"{name} {sum(widths[name]) / p.NM:g} um" for name in group)
            raise tech.IllegalWidth(f"{NAME}: {listed} are fingered together and need the same number of fingers")
    return {name: value > 1 for name, value in count.items()}


class Plan:
    """Gate columns left to right, each with the finger it draws on either strip.

    A finger is (device, width in nm), or None where the column does not cross
    that strip. Columns c0 to c7 hold the first fingers and the others the
    second, except M, which takes the CI pull-up off c3 when the p sum stacks
    have two fingers.
    """

    def __init__(self, widths):
        two = check_fingers(widths)
        self.a_n, self.a_p = two["MN1"], two["MP1"]
        self.ci_n, self.ci_p = two["MN2"], two["MP2"]
        self.sum_n, self.carry_n, self.carry_p = two["MN3"], two["MN7"], two["MP7"]
        self.sum_p = two["MP3"]
        ci_p_left = self.ci_p and not self.sum_p
        order = []

        def first(name):
            return name, widths[name][0]

        def second(name, drawn=True):
            return (name, widths[name][1]) if drawn else None

        def column(key, net, n, pw, base=None):
            order.append([key, net, n, pw, base])

        def gap(base):
            order[-1][4] = base

        # Each base pitch is set on the column left of its gap
        if self.a_n or self.a_p:
            column("L0", "A", second("MN1", self.a_n), second("MP1", self.a_p), p.CONTACTED_PITCH)
        column("c0", "A", first("MN1"), first("MP1"), PITCHES[0])
        column("c1", "an", first("MN6"), first("MP7"), PITCHES[1])
        column("c2", "cin", first("MN5"), first("MP8"))

        # First p break
        if self.sum_n or self.carry_p:
            gap(LIFT_PITCH)
            column("X1", "cin", second("MN5", self.sum_n), second("MP8", self.carry_p),
                   CIN_DROP + p.PAD_PITCH if self.sum_n else p.CONTACTED_PITCH)
            column("X2", "an", second("MN6", self.sum_n), second("MP7", self.carry_p))
            if self.sum_n:
                both = self.carry_p and ci_p_left
                gap(max(p.PAD_PITCH, ISLAND_GAP - p.CONTACTED_PITCH) if both else p.PAD_PITCH)
                column("X3", "A", second("MN4"), None, p.CONTACTED_PITCH)
                column("X4", "CI", second("MN3"), second("MP2", ci_p_left), X4_PITCH)
            else:
                gap(ISLAND_GAP)
        else:
            gap(PITCHES[2])
        if ci_p_left and not self.sum_n:
            column("L3", "CI", None, second("MP2"), p.CONTACTED_PITCH)
        column("c3", "CI", first("MN3"), None if self.sum_p else first("MP2"), PITCHES[3])
        column("c4", "A", first("MN4"), first("MP6"), STRAP_PITCH if self.sum_p else PITCHES[4])
        column("c5", "cin", first("MN8"), first("MP5"))

        # Second halves of the A and cin stack, mirrored about S, with the
        # S via and the CO contacts beyond them
        if self.sum_p:
            gap(LIFT_PITCH)
            column("W", "cin", None, second("MP5"), STRAP_PITCH)
            column("Z", "A", None, second("MP6"), S_DROP_PITCH)

        # Second p break: the CO contact clear of the S via and the cin drop,
        # then the CO' contact clear of the an pad
        if self.carry_n:
            if not self.sum_p:
                gap(p.REACH + VIA_PITCH + p.REACH)
            column("Y1", "cin", second("MN8"), None, p.LI_PITCH + p.REACH if self.sum_p else p.CONTACTED_PITCH)
            column("Y2", "an", second("MN7"), None, p.REACH + p.LI_PITCH)
        elif not self.sum_p:
            gap(PITCHES[5])
        column("c6", "an", first("MN7"), first("MP4"), STRAP_PITCH if self.sum_p else PITCHES[6])
        column("c7", "CI", first("MN2"), first("MP3"))

        # Second halves of the an and CI stack, mirrored about S, then the CI
        # inverter's pull-up, which leaves c3 so that the A row can reach Z
        if self.sum_p:
            gap(LIFT_PITCH)
            column("R7", "CI", second("MN2", self.ci_n), second("MP3"), p.CONTACTED_PITCH)
            column("Q", "an", None, second("MP4"), p.PAD_PITCH)
            column("M", "CI", None, first("MP2"))
            if self.ci_p:
                gap(p.LI_PITCH + p.REACH)
                column("M2", "CI", None, second("MP2"))
        elif self.ci_n:
            gap(p.CONTACTED_PITCH)
            column("R7", "CI", second("MN2"), None)

        # Centres, widened where the widths of neighbours on a strip differ
        left = p.EDGE + p.END_REACH + p.HALF_GATE
        centres = [left]
        for (_, _, n0, p0, base), (_, _, n1, p1, _) in zip(order, order[1:]):
            pairs = [(a[1], b[1]) for a, b in ((n0, n1), (p0, p1)) if a and b]
            centres.append(centres[-1] + p.pitch(base, *pairs))
        right = centres[-1] + p.HALF_GATE + p.END_REACH + p.EDGE
        if self.sum_p and not self.ci_p:
            right = max(right, centres[-1] + p.LI_PITCH + p.LICON // 2 + p.DIFF_END + p.EDGE)
        self.width = p.sites(right)
        slack = (self.width - right) // 2 // 5 * 5
        self.x = {key: x + slack for (key, *_), x in zip(order, centres)}
        self.columns = [(key, net, n, pw) for key, net, n, pw, _ in order]

    def __getitem__(self, key):
        return self.x[key]

    def __contains__(self, key):
        return key in self.x

    def strip(self, polarity, keys=None):
        """(x, width) of the gates on one strip, left to right."""
        index = 2 if polarity == "n" else 3
        return [(self.x[column[0]], column[index][1]) for column in self.columns
                if column[index] and (keys is None or column[0] in keys)]


def draw(d: Drawing, widths):
    plan = Plan(widths)
    width = plan.width
    cols = [plan[f"c{index}"] for index in range(8)]
    p.row(d, width)

    # Diffusion and gates
    island1 = {"L0", "c0", "c1", "c2", "X1", "X2"}
    island2 = {"L3", "X4", "c3", "c4", "c5", "W", "Z"}
    island3 = {"c6", "c7", "R7", "Q", "M", "M2"}
    Strip("n").island(plan.strip("n")).draw(d)
    (Strip("p").island(plan.strip("p", island1)).island(plan.strip("p", island2))
     .island(plan.strip("p", island3)).draw(d))
    for key, _, n, pw in plan.columns:
        if n and pw:
            p.gate_column(d, plan[key])
        elif n:
            p.gate_column(d, plan[key], top=p.PAD[1])
        else:
            p.gate_column(d, plan[key], bottom=p.PAD[0])

    # Pads and nodes
    pads = [cols[0] - PAD_SHIFT, cols[1], cols[2] + PAD_SHIFT, cols[3] - PAD_SHIFT,
            cols[4], cols[5], cols[6], cols[7] + PAD_SHIFT]
    if plan.sum_n:
        pads[2] = plan["X1"] + CIN_DROP
    an_x = cols[0] - p.REACH
    end_x = cols[7] + p.REACH
    cin_p = cols[3] - p.REACH
    lift = p.LIFT_REACH if plan.sum_p else p.REACH
    s_p = cols[5] + lift
    s_end = cols[7] + lift
    vgnd = [(cols[0] + cols[1]) // 2, (cols[4] + cols[5]) // 2, (cols[6] + cols[7]) // 2]
    vpwr = [(cols[0] + cols[1]) // 2, (cols[3] + cols[4]) // 2, cols[6] - p.REACH]

    # Places in the breaks: the S contact clear of the cin pad and the CI via,
    # the CO contact clear of the S via and the an pad, and the cin leg between
    # the A row and the S contact
    s_low = pads[2] + p.LI_PITCH
    if plan.carry_p:
        s_low = max(s_low, plan["X2"] + p.LI_PITCH)
    s_n = None if plan.sum_n else _middle(s_low, pads[3] - VIA_PITCH)
    s_drop = plan["Z"] + p.LI_PITCH if plan.sum_p else s_p
    if plan.carry_n:
        co_high = plan["Y1"] - (p.LI_PITCH if plan.sum_p else p.REACH)
    else:
        co_high = pads[6] - p.LI_PITCH
    co_n = _middle(s_drop + VIA_PITCH, co_high)
    leg = None if plan.sum_p else _middle(pads[4] + p.LI_PITCH, s_p - p.LI_PITCH)
    drop = vgnd[1] + p.LI_PITCH

    n_min = min(w for _, w in plan.strip("n"))
    p_min = min(w for _, w in plan.strip("p"))
    lowest = p.LI_RAIL + p.LI_SPACE + p.LI_END + p.LICON // 2
    highest = p.ROW - p.LI_RAIL - p.LI_SPACE - p.LI_END - p.LICON // 2
    pad_drop = AN_TRACK - p.MCON // 2
    under_pad = p.PAD[0] - p.LI_SPACE

    def n_contact(x, top, end=False):
        lo, hi = p.contact_window("n", n_min, low=lowest, high=top - p.LI_END - p.LICON // 2, end=end)
        y0, y1 = p.contacts(d, x, lo, hi)
        return y0 - p.LI_END, y1 + p.LI_END

    def p_contact(x, bottom, end=False):
        lo, hi = p.contact_window("p", p_min, low=bottom + p.LI_END + p.LICON // 2, high=highest, end=end)
        y0, y1 = p.contacts(d, x, lo, hi, from_top=True)
        return y0 - p.LI_END, y1 + p.LI_END

    def vgnd_contact(x, end=False):
        lo, hi = p.contact_window("n", n_min, high=pad_drop - p.LI_SPACE - p.LI_END - p.LICON // 2, end=end)
        _, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, 0, y1 + p.LI_END)

    def vpwr_contact(x, end=False):
        lo, hi = p.contact_window("p", p_min, low=A_ROW[1] + p.LI_SPACE + p.LI_END + p.LICON // 2, end=end)
        y0, _ = p.contacts(d, x, lo, hi, from_top=True)
        d.li_column(x, y0 - p.LI_END, p.ROW)

    # VGND contacts, kept low for the pads that drop beside them
    for x in vgnd:
        vgnd_contact(x)
    if plan.sum_n:
        vgnd_contact((plan["X2"] + plan["X3"]) // 2)
    if plan.carry_n:
        vgnd_contact(plan["Y1"] + p.LI_PITCH if plan.sum_p else (plan["Y1"] + plan["Y2"]) // 2)

    # VPWR contacts, above the A row and the upper row
    vpwr_contact(vpwr[0])
    for x, end in ((vpwr[1], plan.sum_p), (vpwr[2], True)):
        lo, hi = p.contact_window("p", p_min, low=UPPER_ROW[1] + p.LI_SPACE + p.LICON // 2, end=end)
        _flush_contact(d, x, lo, hi)
    if plan.sum_p:
        lo, hi = p.contact_window("p", p_min, low=UPPER_ROW[1] + p.LI_SPACE + p.LICON // 2, end=True)
        _flush_contact(d, plan["Z"] + p.REACH, lo, hi)
        vpwr_contact((plan["Q"] + plan["M"]) // 2)
        if plan.ci_p:
            vpwr_contact(plan["M2"] + p.REACH, end=True)

    # Second fingers of the inverters, with a rail contact beyond them
    if plan.a_n:
        vgnd_contact(plan["L0"] - p.REACH, end=True)
    if plan.a_p:
        vpwr_contact(plan["L0"] - p.REACH, end=True)
    if plan.ci_p and not plan.sum_p:
        vpwr_contact(plan["X4" if plan.sum_n else "L3"] - p.REACH, end=True)
    if plan.ci_n:
        vgnd_contact(plan["R7"] + p.REACH, end=True)

    # A, first and fifth pads joined by the A row, which runs on to Z when
    # the p sum stacks are mirrored
    a_left = plan["L0"] - p.HALF_GATE if "L0" in plan else None
    p.poly_pad(d, pads[0], left=a_left, right=cols[0] + p.HALF_GATE)
    p.poly_pad(d, pads[4])
    a_end = plan["Z"] if plan.sum_p else pads[4]
    for x in (pads[0], pads[4], a_end):
        d.li_column(x, p.PAD[0], A_ROW[1])
    d.li(pads[0] - p.LI_HALF, A_ROW[0], a_end + p.LI_HALF, A_ROW[1])
    d.li_pin("A", pads[0] - p.LI_HALF, p.PAD[0], pads[0] + p.LI_HALF, A_ROW[1])

    # an, both contacts at the left end, up the edge on met1
    bottom, _ = n_contact(an_x, under_pad, end=not plan.a_n)
    d.li_column(an_x, bottom, under_pad)
    an_low = under_pad - p.MCON // 2
    d.mcon(an_x, an_low)
    _, top = p_contact(an_x, UPPER_ROW[0], end=not plan.a_p)
    d.li_column(an_x, UPPER_ROW[0], top)
    d.mcon(an_x, CO_TRACK)
    _riser(d, an_x, an_low, CO_TRACK)

    # an to the second and seventh pads
    an_right = plan["Y2"] - p.HALF_GATE if plan.carry_n else None
    for x, left in ((pads[1], None), (pads[6], an_right)):
        p.poly_pad(d, x, left=left)
        d.li_column(x, pad_drop, p.PAD[1])
        d.mcon(x, AN_TRACK)
    an_end = pads[6]
    if plan.sum_p:
        an_end = plan["Q"]
        p.poly_pad(d, an_end)
        d.li_column(an_end, pad_drop, p.PAD[1])
        d.mcon(an_end, AN_TRACK)
    d.met1_run(an_x, an_end, AN_TRACK)

    # CI, fourth and eighth pads
    ci_left = next((plan[key] - p.HALF_GATE for key in ("X4", "L3") if key in plan), None)
    ci_right = plan["R7"] + p.HALF_GATE if "R7" in plan else None
    p.poly_pad(d, pads[3], left=ci_left, right=cols[3] + p.HALF_GATE)
    p.poly_pad(d, pads[7], left=cols[7] - p.HALF_GATE, right=ci_right)
    for x in (pads[3], pads[7]):
        d.mcon(x, CI_TRACK)
    ci_end = pads[7]
    if plan.sum_p:
        ci_end = plan["M"]
        p.poly_pad(d, ci_end, right=plan["M2"] + p.HALF_GATE if plan.ci_p else None)
        d.mcon(ci_end, CI_TRACK)
    d.met1_run(pads[3], ci_end, CI_TRACK)
    d.li_pin("CI", pads[7] - p.LI_HALF, p.PAD[0], pads[7] + p.LI_HALF, p.PAD[1])

    # cin, n contact at the right end and p contact beside the first break
    bottom, top = n_contact(end_x, under_pad, end=not plan.ci_n)
    d.li_column(end_x, bottom, max(top, CIN_TRACK + p.MCON // 2))
    d.mcon(end_x, CIN_TRACK)
    if not plan.sum_p:
        _, top = p_contact(cin_p, UPPER_ROW[0], end=not plan.ci_p)
        d.li_column(cin_p, UPPER_ROW[0], top)
        d.li(cin_p - p.LI_HALF, UPPER_ROW[0], leg + p.LI_HALF, UPPER_ROW[1])

    # cin to the third pad, dropped to its track
    cin_right = plan["X1"] + p.HALF_GATE if "X1" in plan else None
    p.poly_pad(d, pads[2], left=cols[2] - p.HALF_GATE, right=cin_right)
    d.li_column(pads[2], CIN_TRACK - p.MCON // 2, p.PAD[1])
    d.mcon(pads[2], CIN_TRACK)

    # cin to the sixth pad, down the leg and on to the track beside VGND
    cin_right = plan["Y1"] + p.HALF_GATE if plan.carry_n else None
    if plan.sum_p:
        cin_right = plan["W"] + p.HALF_GATE
    p.poly_pad(d, pads[5], right=cin_right)
    if plan.sum_p:
        d.li(pads[5] - p.LI_HALF, p.PAD[0], drop + p.LI_HALF, p.PAD[1])
    else:
        d.li_column(leg, p.PAD[0], UPPER_ROW[1])
        d.li(leg - p.LI_HALF, p.PAD[0], drop + p.LI_HALF, p.PAD[1])
    d.li_column(drop, CIN_TRACK - p.MCON // 2, p.PAD[1])
    d.mcon(drop, CIN_TRACK)
    cin_end = end_x

    # cin with the p sum stacks at two fingers: the CO' cin gate drops to the
    # track on a pad of its own, and the CI pull-up's output at the right end
    # drops beside the CI pad. Without a second finger beyond it, that contact
    # needs diffusion past the strip's end.
    if plan.sum_p:
        if plan.carry_n:
            y1 = plan["Y1"]
            p.poly_pad(d, y1)
            d.li_column(y1, CIN_TRACK - p.MCON // 2, p.PAD[1])
            d.mcon(y1, CIN_TRACK)
        cin_end = plan["M"] + p.LI_PITCH
        lo, hi = p.contact_window("p", p_min, high=highest, end=not plan.ci_p)
        _, top = p.contacts(d, cin_end, lo, hi, from_top=True)
        d.li_column(cin_end, CIN_TRACK - p.MCON // 2, top + p.LI_END)
        d.mcon(cin_end, CIN_TRACK)
        if not plan.ci_p:
            finger = widths["MP2"][0]
            d.box("diff.drawing", plan["M"], p.P_TOP - finger, cin_end + p.LICON // 2 + p.DIFF_END, p.P_TOP)
    d.met1_run(pads[2], cin_end, CIN_TRACK)

    # S, n side up to a via in the pad row, at both ends of the mirrored n sum
    # stacks when they have two fingers
    if plan.sum_n:
        s_vias = [cols[2] + p.LIFT_REACH, plan["X4"] + p.LIFT_REACH]
        for x in s_vias:
            bottom, _ = p.lifted_contact(d, "n", x)
            d.li_column(x, bottom, CI_TRACK + p.MCON // 2)
    else:
        s_vias = [s_n]
        bottom, _ = n_contact(s_n, p.PAD[1])
        d.li_column(s_n, bottom, CI_TRACK + p.MCON // 2)
    for x in s_vias:
        d.mcon(x, CI_TRACK)
        _riser(d, x, CI_TRACK, S_TRACK)

    # S, p sides joined by the upper row, lifted clear of the straps when the
    # p sum stacks are mirrored
    if plan.sum_p:
        for x in (s_p, s_end):
            _, top = p.lifted_contact(d, "p", x)
            d.li_column(x, UPPER_ROW[0], top)
        d.li_column(s_drop, A_ROW[0], UPPER_ROW[1])
    else:
        _, top = p_contact(s_p, A_ROW[0], end=True)
        d.li_column(s_p, A_ROW[0], top)
        _, top = p_contact(s_end, UPPER_ROW[0], end=True)
        d.li_column(s_end, UPPER_ROW[0], top)
    d.mcon(s_drop, S_TRACK)
    d.met1_run(s_vias[0], s_drop, S_TRACK)
    d.li(s_p - p.LI_HALF, UPPER_ROW[0], s_end + p.LI_HALF, UPPER_ROW[1])

    # The CO track runs further over the upper row when the p sum stacks are
    # mirrored, so the S pin then starts past the last CO via
    pin_left = s_p - p.LI_HALF
    if plan.sum_p:
        pin_left = (plan["Y2"] + p.REACH if plan.carry_n else co_n) + VIA_HALF
    d.li_pin("S", pin_left, UPPER_ROW[0], s_end + p.LI_HALF, UPPER_ROW[1])

    # CO, n side straight up through the second break, twice when the
    # pull-down has two fingers
    co_top = S_TRACK + p.MCON // 2
    co_vias = [co_n] + ([plan["Y2"] + p.REACH] if plan.carry_n else [])
    for x in co_vias:
        bottom, _ = n_contact(x, p.PAD[1])
        d.li_column(x, bottom, co_top)
        if x == co_n:
            d.li_pin("CO", x - p.LI_HALF, bottom, x + p.LI_HALF, co_top)
        d.mcon(x, S_TRACK)
        _riser(d, x, S_TRACK, CO_TRACK)

    # CO, p side, lifted clear of the p3 strap when the pull-up is mirrored
    if plan.carry_p:
        co_p = cols[2] + p.LIFT_REACH
        _, top = p.lifted_contact(d, "p", co_p)
    else:
        co_p = cols[2] + p.REACH
        _, top = p_contact(co_p, UPPER_ROW[0], end=True)
    d.li_column(co_p, UPPER_ROW[0], top)
    d.mcon(co_p, CO_TRACK)
    d.met1_run(co_p, co_vias[-1], CO_TRACK)

    # Mirrored halves of the stacks: pads of the new an and A gates, the
    # rail contact at the end of the p carry stack, and the straps
    if plan.sum_n or plan.carry_p:
        x2 = plan["X2"]
        p.poly_pad(d, x2)
        d.li_column(x2, pad_drop, p.PAD[1])
        d.mcon(x2, AN_TRACK)
    if plan.sum_n:
        x3 = plan["X3"]
        p.poly_pad(d, x3)
        d.li_column(x3, p.PAD[0], A_ROW[1])
        p.strap(d, "n", [(cols[1] + cols[2]) // 2, plan["X1"] + p.REACH])
        p.strap(d, "n", [plan["X3"] + p.REACH, (cols[3] + cols[4]) // 2])
    if plan.carry_p:
        vpwr_contact(plan["X2"] + p.REACH, end=True)
        p.strap(d, "p", [(cols[1] + cols[2]) // 2, plan["X1"] + p.REACH])
    if plan.sum_p:
        p.poly_pad(d, plan["Z"])
        p.strap(d, "p", [cols[5] - p.REACH, plan["W"] + p.REACH])
        p.strap(d, "p", [cols[7] - p.REACH, plan["R7"] + p.REACH])
    return width
