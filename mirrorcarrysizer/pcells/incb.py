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
"""

from . import primitives as p
from .primitives import Drawing, Strip

NAME = "mi_incb_1"
PORTS = ["A", "CI", "VGND", "VNB", "VPB", "VPWR", "CO", "S"]

# Most fingers a device is drawn with
FINGERS = 1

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


def draw(d: Drawing, widths):
    n, pw, cols, width = p.columns(DEVICES, widths, PITCHES)
    p.row(d, width)

    # Diffusion and gates
    Strip("n").island(zip(cols, n)).draw(d)
    (Strip("p").island(zip(cols[:3], pw[:3])).island(zip(cols[3:6], pw[3:6]))
     .island(zip(cols[6:], pw[6:])).draw(d))
    for x in cols:
        p.gate_column(d, x)

    # Pads and nodes
    pads = [cols[0] - PAD_SHIFT, cols[1], cols[2] + PAD_SHIFT, cols[3] - PAD_SHIFT,
            cols[4], cols[5], cols[6], cols[7] + PAD_SHIFT]
    an_x = cols[0] - p.REACH
    end_x = cols[7] + p.REACH
    co_p = cols[2] + p.REACH
    cin_p = cols[3] - p.REACH
    s_p = cols[5] + p.REACH
    vgnd = [(cols[0] + cols[1]) // 2, (cols[4] + cols[5]) // 2, (cols[6] + cols[7]) // 2]
    vpwr = [(cols[0] + cols[1]) // 2, (cols[3] + cols[4]) // 2, cols[6] - p.REACH]

    # Places in the breaks: the S contact clear of the cin pad and the CI via,
    # the CO contact clear of the S via and the an pad, and the cin leg between
    # the A row and the S contact
    s_n = _middle(pads[2] + p.LI_PITCH, pads[3] - 2 * VIA_HALF - M1_SPACE)
    co_n = _middle(s_p + 2 * VIA_HALF + M1_SPACE, pads[6] - p.LI_PITCH)
    leg = _middle(pads[4] + p.LI_PITCH, s_p - p.LI_PITCH)
    drop = vgnd[1] + p.LI_PITCH

    n_min, p_min = min(n), min(pw)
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

    # VGND contacts, kept low for the pads that drop beside them
    for x in vgnd:
        lo, hi = p.contact_window("n", n_min, high=pad_drop - p.LI_SPACE - p.LI_END - p.LICON // 2)
        _, y1 = p.contacts(d, x, lo, hi)
        d.li_column(x, 0, y1 + p.LI_END)

    # VPWR contacts, above the A row and the upper row
    lo, hi = p.contact_window("p", p_min, low=A_ROW[1] + p.LI_SPACE + p.LI_END + p.LICON // 2)
    y0, _ = p.contacts(d, vpwr[0], lo, hi, from_top=True)
    d.li_column(vpwr[0], y0 - p.LI_END, p.ROW)
    for x, end in ((vpwr[1], False), (vpwr[2], True)):
        lo, hi = p.contact_window("p", p_min, low=UPPER_ROW[1] + p.LI_SPACE + p.LICON // 2, end=end)
        _flush_contact(d, x, lo, hi)

    # A, first and fifth pads joined by the A row
    p.poly_pad(d, pads[0], right=cols[0] + p.HALF_GATE)
    p.poly_pad(d, pads[4])
    for x in (pads[0], pads[4]):
        d.li_column(x, p.PAD[0], A_ROW[1])
    d.li(pads[0] - p.LI_HALF, A_ROW[0], pads[4] + p.LI_HALF, A_ROW[1])
    d.li_pin("A", pads[0] - p.LI_HALF, p.PAD[0], pads[0] + p.LI_HALF, A_ROW[1])

    # an, both contacts at the left end, up the edge on met1
    bottom, _ = n_contact(an_x, under_pad, end=True)
    d.li_column(an_x, bottom, under_pad)
    an_low = under_pad - p.MCON // 2
    d.mcon(an_x, an_low)
    _, top = p_contact(an_x, UPPER_ROW[0], end=True)
    d.li_column(an_x, UPPER_ROW[0], top)
    d.mcon(an_x, CO_TRACK)
    _riser(d, an_x, an_low, CO_TRACK)

    # an to the second and seventh pads
    for x in (pads[1], pads[6]):
        p.poly_pad(d, x)
        d.li_column(x, pad_drop, p.PAD[1])
        d.mcon(x, AN_TRACK)
    d.met1_run(an_x, pads[6], AN_TRACK)

    # CI, fourth and eighth pads
    p.poly_pad(d, pads[3], right=cols[3] + p.HALF_GATE)
    p.poly_pad(d, pads[7], left=cols[7] - p.HALF_GATE)
    for x in (pads[3], pads[7]):
        d.mcon(x, CI_TRACK)
    d.met1_run(pads[3], pads[7], CI_TRACK)
    d.li_pin("CI", pads[7] - p.LI_HALF, p.PAD[0], pads[7] + p.LI_HALF, p.PAD[1])

    # cin, n contact at the right end and p contact beside the first break
    bottom, top = n_contact(end_x, under_pad, end=True)
    d.li_column(end_x, bottom, max(top, CIN_TRACK + p.MCON // 2))
    d.mcon(end_x, CIN_TRACK)
    _, top = p_contact(cin_p, UPPER_ROW[0], end=True)
    d.li_column(cin_p, UPPER_ROW[0], top)
    d.li(cin_p - p.LI_HALF, UPPER_ROW[0], leg + p.LI_HALF, UPPER_ROW[1])

    # cin to the third pad, dropped to its track
    p.poly_pad(d, pads[2], left=cols[2] - p.HALF_GATE)
    d.li_column(pads[2], CIN_TRACK - p.MCON // 2, p.PAD[1])
    d.mcon(pads[2], CIN_TRACK)

    # cin to the sixth pad, down the leg and on to the track beside VGND
    p.poly_pad(d, pads[5])
    d.li_column(leg, p.PAD[0], UPPER_ROW[1])
    d.li(leg - p.LI_HALF, p.PAD[0], drop + p.LI_HALF, p.PAD[1])
    d.li_column(drop, CIN_TRACK - p.MCON // 2, p.PAD[1])
    d.mcon(drop, CIN_TRACK)
    d.met1_run(pads[2], end_x, CIN_TRACK)

    # S, n side up to a via in the pad row
    bottom, _ = n_contact(s_n, p.PAD[1])
    d.li_column(s_n, bottom, CI_TRACK + p.MCON // 2)
    d.mcon(s_n, CI_TRACK)
    _riser(d, s_n, CI_TRACK, S_TRACK)

    # S, p sides joined by the upper row
    _, top = p_contact(s_p, A_ROW[0], end=True)
    d.li_column(s_p, A_ROW[0], top)
    d.mcon(s_p, S_TRACK)
    d.met1_run(s_n, s_p, S_TRACK)
    _, top = p_contact(end_x, UPPER_ROW[0], end=True)
    d.li_column(end_x, UPPER_ROW[0], top)
    d.li(s_p - p.LI_HALF, UPPER_ROW[0], end_x + p.LI_HALF, UPPER_ROW[1])
    d.li_pin("S", s_p - p.LI_HALF, UPPER_ROW[0], end_x + p.LI_HALF, UPPER_ROW[1])

    # CO, n side straight up through the second break
    bottom, _ = n_contact(co_n, p.PAD[1])
    co_top = S_TRACK + p.MCON // 2
    d.li_column(co_n, bottom, co_top)
    d.li_pin("CO", co_n - p.LI_HALF, bottom, co_n + p.LI_HALF, co_top)
    d.mcon(co_n, S_TRACK)
    _riser(d, co_n, S_TRACK, CO_TRACK)

    # CO, p side
    _, top = p_contact(co_p, UPPER_ROW[0], end=True)
    d.li_column(co_p, UPPER_ROW[0], top)
    d.mcon(co_p, CO_TRACK)
    d.met1_run(co_p, co_n, CO_TRACK)
    return width
