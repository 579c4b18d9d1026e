"""Drawing primitives for cells in the sky130_fd_sc_hd row.

Coordinates are integer nanometres, which is the database unit of the GDS.
"""

import klayout.db as db

from .. import tech

NM = 1000  # nm per um


def nm(value_um):
    return int(round(value_um * NM))


R = tech.RULES
ROW = nm(tech.ROW_HEIGHT)
SITE = nm(tech.SITE_WIDTH)

# Row template, y in nm
RAIL = nm(tech.RAIL_WIDTH) // 2
LI_RAIL = nm(tech.LI_RAIL_WIDTH) // 2
N_BOTTOM = 235          # n diffusion is aligned on its bottom edge
P_TOP = 2485            # p diffusion is aligned on its top edge
NWELL_BOTTOM = 1305
WELL_OVERHANG = 190
NSDM_TOP = 1015
PSDM_BOTTOM = 1355
HVTP_BOTTOM = 1305
PAD_LICON = (1075, 1245)  # poly contact row
PAD = (995, 1325)         # poly and li1 pad around it
NPC = (975, 1345)
POLY_BOTTOM = N_BOTTOM - nm(R.poly_endcap)
POLY_TOP = P_TOP + nm(R.poly_endcap)

LICON = nm(R.licon)
LICON_PITCH = LICON + nm(R.licon_space)
GATE = nm(R.poly_width)
HALF_GATE = GATE // 2
LI_HALF = nm(R.li_width) // 2
LI_SPACE = nm(R.li_space)
LI_END = nm(R.li_enclose_licon_end)
MCON = nm(R.mcon)
M1_SIDE = nm(R.met1_enclose_mcon)
M1_END = nm(R.met1_enclose_mcon_end)
TO_GATE = nm(R.licon_to_gate_sc)
DIFF_END = nm(R.diff_enclose_licon)
DIFF_SIDE = nm(R.diff_enclose_licon_end)

# Reach of a contacted diffusion end beyond the gate edge
END_REACH = TO_GATE + LICON + DIFF_END
# Gate pitches: a contact between, two poly pads side by side, a poly bar
# beside a pad, and a li1 wire that runs up between two pads
PAD_HALF = LICON // 2 + nm(R.poly_enclose_licon)
CONTACTED_PITCH = GATE + 2 * TO_GATE + LICON
PAD_PITCH = 2 * PAD_HALF + nm(R.poly_space)
BAR_PITCH = HALF_GATE + PAD_HALF + nm(R.poly_space)
LI_PITCH = 2 * LI_HALF + LI_SPACE
WIRE_PITCH = 2 * LI_PITCH
# Gate pitch across a break in the diffusion, both ends contacted
BREAK_PITCH = 2 * (HALF_GATE + END_REACH) + nm(R.diff_space)
# Gate centre to the centre of a contact beside it
REACH = HALF_GATE + TO_GATE + LICON // 2
# Edge margin that keeps diffusion apart from any abutting cell
EDGE = nm(R.diff_space) // 2


class Drawing:
    """A flat cell being drawn, with boxes placed on the kit's layers by name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = tech.LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {name}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(name)).insert(db.Box(x0, y0, x1, y1))

    def text(self, name, string, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(string, db.Trans(x, y)))

    # Wiring
    def li(self, x0, y0, x1, y1):
        self.box("li1.drawing", x0, y0, x1, y1)

    def li_column(self, x, y0, y1):
        self.li(x - LI_HALF, y0, x + LI_HALF, y1)

    def met1(self, x0, y0, x1, y1):
        self.box("met1.drawing", x0, y0, x1, y1)

    def mcon(self, x, y):
        """An mcon centred on (x, y), with a met1 pad that runs sideways."""
        half = MCON // 2
        self.box("mcon.drawing", x - half, y - half, x + half, y + half)
        self.met1(x - half - M1_END, y - half - M1_SIDE, x + half + M1_END, y + half + M1_SIDE)

    def met1_run(self, x0, x1, y):
        """A horizontal met1 wire between two mcons centred at y."""
        half = MCON // 2
        self.met1(x0 - half - M1_END, y - half - M1_SIDE, x1 + half + M1_END, y + half + M1_SIDE)

    # Pins
    def li_pin(self, name, x0, y0, x1, y1, label_at=None):
        self.box("li1.pin", x0, y0, x1, y1)
        x, y = label_at or ((x0 + x1) // 2, (y0 + y1) // 2)
        self.text("li1.label", name, x, y)


def row(drawing, width):
    """Rails, wells, implants and boundary of one cell in the row."""
    if width % SITE:
        raise ValueError(f"cell width {width} nm is not a whole number of {SITE} nm sites")
    d = drawing

    # Supply rails
    d.li(0, -LI_RAIL, width, LI_RAIL)
    d.li(0, ROW - LI_RAIL, width, ROW + LI_RAIL)
    d.met1(0, -RAIL, width, RAIL)
    d.met1(0, ROW - RAIL, width, ROW + RAIL)
    half = MCON // 2
    for x in range(SITE // 2, width, SITE):
        d.box("mcon.drawing", x - half, -half, x + half, half)
        d.box("mcon.drawing", x - half, ROW - half, x + half, ROW + half)

    # Wells and implants
    d.box("nwell.drawing", -WELL_OVERHANG, NWELL_BOTTOM, width + WELL_OVERHANG, ROW + WELL_OVERHANG)
    d.box("nsdm.drawing", 0, -WELL_OVERHANG, width, NSDM_TOP)
    d.box("psdm.drawing", 0, PSDM_BOTTOM, width, ROW + WELL_OVERHANG)
    d.box("hvtp.drawing", 0, HVTP_BOTTOM, width, ROW)
    d.box("npc.drawing", 0, NPC[0], width, NPC[1])

    # Boundary
    d.box("areaid.sc", 0, 0, width, ROW)
    d.box("prBoundary.boundary", 0, 0, width, ROW)

    # Supply ports
    pin = (SITE // 2 - half, SITE // 2 + half)
    d.box("met1.pin", 0, -RAIL, width, RAIL)
    d.box("met1.pin", 0, ROW - RAIL, width, ROW + RAIL)
    d.text("met1.label", "VGND", SITE // 2, 0)
    d.text("met1.label", "VPWR", SITE // 2, ROW)
    d.box("nwell.pin", pin[0], ROW - half, pin[1], ROW + half)
    d.text("nwell.label", "VPB", SITE // 2, ROW)
    d.box("pwell.pin", pin[0], -half, pin[1], half)
    d.text("pwell.label", "VNB", SITE // 2, 0)


def sites(width):
    """Smallest whole number of sites, in nm, that holds a drawn width."""
    return -(-width // SITE) * SITE


# Transistor strips

# Where two neighbouring gates differ in width, the diffusion steps down
# SD_LENGTH past the wider gate (poly.7) and at least POLY_TO_DIFF before the
# narrower one (poly.4), so such gates sit at least STEP_PITCH apart.
SD_LENGTH = nm(R.sd_length)
POLY_TO_DIFF = nm(R.poly_to_diff)
# Pitches stay on a 10 nm grid, so that node centres fall on the 5 nm grid
STEP_PITCH = -(-(GATE + SD_LENGTH + POLY_TO_DIFF) // 10) * 10


def pitch(base, *pairs):
    """A gate pitch of at least base, widened to STEP_PITCH where a pair of widths differs."""
    if any(a != b for a, b in pairs):
        return max(base, STEP_PITCH)
    return base


def step(left, w_left, right, w_right):
    """x of the diffusion edge between two gates of one strip."""
    if w_left == w_right:
        return (left + right) // 2
    if right - left < STEP_PITCH:
        raise ValueError(f"gates at {left} and {right} nm differ in width and stand closer than {STEP_PITCH} nm")
    if w_left > w_right:
        return left + HALF_GATE + SD_LENGTH
    return right - HALF_GATE - SD_LENGTH

def columns(devices, widths, pitches):
    """Finger widths by column on each strip, gate centres and cell width, all in nm.

    devices holds (name, type, gate net, column) rows. The gates stand at
    the given pitches, widened where neighbouring widths differ, and are
    centred in a whole number of sites.
    """
    count = len(pitches) + 1
    n, pw = [0] * count, [0] * count
    for name, kind, _, column in devices:
        if len(widths[name]) != 1:
            raise ValueError(f"{name}: {len(widths[name])} fingers in a one-finger column")
        (n if kind.startswith("nfet") else pw)[column] = widths[name][0]
    left = EDGE + END_REACH + HALF_GATE
    centres = [left]
    for index, base in enumerate(pitches):
        pairs = (n[index], n[index + 1]), (pw[index], pw[index + 1])
        centres.append(centres[-1] + pitch(base, *pairs))
    right = centres[-1] + HALF_GATE + END_REACH + EDGE
    width = sites(right)
    slack = (width - right) // 2 // 5 * 5
    return n, pw, [x + slack for x in centres], width


class Strip:
    """One diffusion strip of a polarity, made of islands of gates.

    Each island is a list of gate centres and finger widths (nm). The nodes at
    both ends of an island are contacted, so the diffusion reaches END_REACH
    past the outer gate edges.
    """

    def __init__(self, polarity, to_gate=TO_GATE):
        if polarity not in ("n", "p"):
            raise ValueError(f"polarity must be n or p, not {polarity!r}")
        self.polarity = polarity
        self.reach = to_gate + LICON + DIFF_END
        self.islands = []

    def island(self, gates):
        self.islands.append(list(gates))
        return self

    def extent(self, width):
        if self.polarity == "n":
            return N_BOTTOM, N_BOTTOM + width
        return P_TOP - width, P_TOP

    def draw(self, drawing):
        for gates in self.islands:
            xs = [x for x, _ in gates]
            if xs != sorted(xs):
                raise ValueError("gates of an island must be given left to right")
            edges = [xs[0] - HALF_GATE - self.reach]
            for (left, w_left), (right, w_right) in zip(gates, gates[1:]):
                edges.append(step(left, w_left, right, w_right))
            edges.append(xs[-1] + HALF_GATE + self.reach)
            for index, (x, width) in enumerate(gates):
                y0, y1 = self.extent(width)
                drawing.box("diff.drawing", edges[index], y0, edges[index + 1], y1)


def gate_column(drawing, x, bottom=POLY_BOTTOM, top=POLY_TOP):
    drawing.box("poly.drawing", x - HALF_GATE, bottom, x + HALF_GATE, top)


def poly_pad(drawing, x, left=None, right=None):
    """A poly contact in the pad row, centred on x, with its li1 pad.

    left and right widen the poly beyond the pad, to join neighbouring gates.
    """
    half = LICON // 2
    x0 = min(x - PAD_HALF, left if left is not None else x - PAD_HALF)
    x1 = max(x + PAD_HALF, right if right is not None else x + PAD_HALF)
    drawing.box("poly.drawing", x0, PAD[0], x1, PAD[1])
    drawing.box("licon1.drawing", x - half, PAD_LICON[0], x + half, PAD_LICON[1])
    drawing.li_column(x, PAD[0], PAD[1])


def contacts(drawing, x, low, high, from_top=False):
    """Diffusion contacts stacked at x with their centres inside [low, high].

    Returns the span (y0, y1) of the licons drawn. The caller draws the li1
    that joins them, which must reach LI_END beyond that span.
    """
    half = LICON // 2
    if high - low < 0:
        raise ValueError(f"no room for a contact at x={x}: {low}..{high}")
    count = (high - low) // LICON_PITCH + 1
    centres = [(low if not from_top else high - (count - 1) * LICON_PITCH) + i * LICON_PITCH
               for i in range(count)]
    for y in centres:
        drawing.box("licon1.drawing", x - half, y - half, x + half, y + half)
    return centres[0] - half, centres[-1] + half


def contact_window(polarity, width, low=None, high=None, end=False):
    """Range of licon centres inside a diffusion of one finger width, clipped.

    A contact at the end of a strip has only DIFF_END of diffusion beside it,
    so it needs DIFF_SIDE above and below (licon.5c).
    """
    if polarity == "n":
        y0, y1 = N_BOTTOM, N_BOTTOM + width
    else:
        y0, y1 = P_TOP - width, P_TOP
    half = LICON // 2
    margin = DIFF_SIDE if end else DIFF_END
    lo = y0 + margin + half
    hi = y1 - margin - half
    if low is not None:
        lo = max(lo, low)
    if high is not None:
        hi = min(hi, high)
    return lo, hi


def new_layout(name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    return layout, cell


def mos(drawing, polarity, split, hvt=False):
    """A lone transistor with one finger for each width in split (nm, widest
    first), every source and drain contacted and the gates joined by a poly
    bar above.

    Returns the gate centres. Neighbouring fingers of unequal width stand
    STEP_PITCH apart, so that the diffusion can step between them.
    """
    d = drawing
    to_gate = nm(R.licon_to_gate)
    reach = HALF_GATE + to_gate + LICON // 2
    gates = [0]
    for left, right in zip(split, split[1:]):
        gates.append(gates[-1] + pitch(2 * reach, (left, right)))
    strip = Strip(polarity, to_gate).island(list(zip(gates, split)))
    strip.draw(d)
    finger = max(split)
    narrow = min(split)
    y0, y1 = strip.extent(finger)
    nodes = [gates[0] - reach] + [(a + b) // 2 for a, b in zip(gates, gates[1:])] + [gates[-1] + reach]
    for index, x in enumerate(nodes):
        end = index in (0, len(nodes) - 1)
        lo, hi = contact_window(polarity, narrow, end=end)
        c0, c1 = contacts(d, x, lo, hi)
        d.li_column(x, c0 - LI_END, c1 + LI_END)

    # Gates and their bar
    licon_to_diff = nm(R.poly_licon_to_diff) if polarity == "n" else nm(R.poly_licon_to_pdiff)
    licon_bottom = y1 + licon_to_diff
    enclose = nm(R.poly_enclose_licon_end)
    bar, top = licon_bottom - enclose, licon_bottom + LICON + enclose
    for x in gates:
        gate_column(d, x, y0 - nm(R.poly_endcap), bar)
    half = LICON // 2
    pad = half + nm(R.poly_enclose_licon)
    centre = (gates[0] + gates[-1]) // 2
    d.box("poly.drawing", min(gates[0] - HALF_GATE, centre - pad), bar,
          max(gates[-1] + HALF_GATE, centre + pad), top)
    d.box("licon1.drawing", centre - half, licon_bottom, centre + half, licon_bottom + LICON)
    d.li_column(centre, bar, top)
    npc = nm(R.npc_enclose_licon)
    d.box("npc.drawing", centre - half - npc, licon_bottom - npc, centre + half + npc, licon_bottom + LICON + npc)

    # Implant and well
    left = nodes[0] - LICON // 2 - DIFF_END
    right = nodes[-1] + LICON // 2 + DIFF_END
    grow = nm(R.implant_enclose_diff)
    implant = "nsdm.drawing" if polarity == "n" else "psdm.drawing"
    d.box(implant, left - grow, y0 - grow, right + grow, y1 + grow)
    if polarity == "p":
        well = nm(R.nwell_enclose_pdiff)
        d.box("nwell.drawing", left - well, y0 - well, right + well, top + well)
        if hvt:
            reach = nm(R.hvtp_enclose_gate)
            d.box("hvtp.drawing", left - reach, y0 - reach, right + reach, y1 + reach)
    return gates


# Stacks mirrored about their output

# A two-finger stack drawn as X a u b Y b u a X has two pieces of every inner
# node u. The pieces are joined by a li1 strap in the licon row nearest the
# rail, and the output contact between them is lifted clear of that row onto
# a tab of diffusion, so that the strap passes it on li1 at any finger width.
LIFT_REACH = HALF_GATE + POLY_TO_DIFF + LICON // 2 + DIFF_END


def strap_row(polarity):
    """y span of the licons in the row nearest the rail."""
    if polarity == "n":
        return N_BOTTOM + DIFF_END, N_BOTTOM + DIFF_END + LICON
    return P_TOP - DIFF_END - LICON, P_TOP - DIFF_END


def strap(drawing, polarity, xs):
    """One licon at each x of the rail-side row, joined by one li1 strap."""
    y0, y1 = strap_row(polarity)
    half = LICON // 2
    for x in xs:
        drawing.box("licon1.drawing", x - half, y0, x + half, y1)
    drawing.li(min(xs) - half - LI_END, y0, max(xs) + half + LI_END, y1)


def lifted_contact(drawing, polarity, x):
    """A licon one li1 space clear of the strap row, on a tab of diffusion.

    The li1 around it encloses it sideways, so it stops flush with the licon
    on the strap side. Returns the licon's y span. Gates stand at least
    LIFT_REACH from x.
    """
    half = LICON // 2
    tab = half + DIFF_END
    y0, y1 = strap_row(polarity)
    if polarity == "n":
        low = y1 + LI_SPACE
        drawing.box("diff.drawing", x - tab, N_BOTTOM, x + tab, low + LICON + DIFF_SIDE)
    else:
        low = y0 - LI_SPACE - LICON
        drawing.box("diff.drawing", x - tab, low - DIFF_SIDE, x + tab, P_TOP)
    drawing.box("licon1.drawing", x - half, low, x + half, low + LICON)
    drawing.li(x - half - LI_END, low, x + half + LI_END, low + LICON)
    return low, low + LICON
