"""SKY130 drawing primitives for the receiver front end's layout (klayout.db).

Layers, the design rules that the drawing relies on, and the few shapes that every device and wire is
built from: a MOSFET of vertical fingers with its source/drain contacts up to metal 1 and its gates
joined by a poly bar with contacts, a P+ poly resistor with its contact heads, substrate and well tie
rings, vias and wires. Coordinates are in um (the database unit is 1 nm); every coordinate that is
drawn is a multiple of 5 nm, the kit's grid.

Rules used (SKY130 periphery rules, the kit's KLayout deck and Magic's rule deck carry them):
  diff/tap width 0.15, spacing 0.27; poly width 0.15, spacing 0.21, past diff 0.13, diff past poly
  0.25, poly to diff 0.075; licon 0.17, spacing 0.17, to gate 0.055, diff and poly enclosure 0.04 /
  0.05 (0.06 / 0.08 on one pair of sides), poly licon to diff 0.19, npc over poly licon 0.1; li width
  and spacing 0.17, licon enclosure 0 / 0.08; mcon 0.17, spacing 0.19, met1 enclosure 0.03 / 0.06;
  met1 width and spacing 0.14, area 0.083; via 0.15, spacing 0.17, met1 and met2 enclosure 0.055 /
  0.085; met2 width and spacing 0.14; via2 0.2, spacing 0.2, met2 enclosure 0.04 / 0.085, met3
  enclosure 0.065; met3 width and spacing 0.3; nsdm / psdm over diff and tap 0.125, width and spacing
  0.38; nwell over pdiff and ntap 0.18, nwell to ndiff 0.34, nwell width 0.84; lvtn over the gate 0.18.
"""

import math

import klayout.db as db

# GDS layer / datatype of the SKY130 layers drawn here
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
RPM = (86, 20)
POLYRES = (66, 13)
BOUNDARY = (235, 4)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005
ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent

# finger geometry: a source/drain strip between two gates holds one licon column with 0.06 to each
# gate (0.055 is the rule), an end strip the same; the finger pitch is l + SD
SD = 0.29
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA_PITCH = 0.32


def snap(v):
    """v rounded to the kit's 5 nm grid."""
    return round(v / GRID) * GRID


def dbu(v):
    return int(round(snap(v) * 1000))


class Drawing:
    """One layout cell and the shapes drawn into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, ld):
        return self.layout.layer(ld[0], ld[1])

    def rect(self, ld, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layer(ld)).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def label(self, ld, text, x, y):
        """A port or net name on metal: the text (purpose 5) and a small pin shape (purpose 16)."""
        self.cell.shapes(self.layer(LABEL[ld])).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        self.rect(PIN[ld], x - 0.07, y - 0.07, x + 0.07, y + 0.07)

    def place(self, child, x, y, flip=False):
        """An instance of child (a Drawing) with its origin at (x, y); flip mirrors it top to bottom
        (its y becomes -y). Returns a Placed that maps the child's points into this cell."""
        t = db.Trans(0, bool(flip), db.Vector(dbu(x), dbu(y)))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), t))
        return Placed(child, x, y, flip)

    # ---- contacts and vias ----
    def licon_row(self, x1, x2, y, pitch=LICON_PITCH):
        """licons centred on y between x1 and x2 (centres), as many as fit."""
        for x in spread(x1, x2, pitch):
            self.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def licon_col(self, x, y1, y2, pitch=LICON_PITCH):
        for y in spread(y1, y2, pitch):
            self.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def mcon_col(self, x, y1, y2):
        for y in spread(y1, y2, MCON_PITCH):
            self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def mcon_row(self, x1, x2, y):
        for x in spread(x1, x2, MCON_PITCH):
            self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via2(self, x, y):
        """met2 -> met3 via: met2 0.04 / 0.085 (0.28 x 0.37), met3 0.065 (0.33 square) round the 0.2 cut."""
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect(M3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        """met3 -> met4 via: met3 0.15 round the 0.2 um cut (0.5 square, for met3's 0.24 um2 area
        rule), met4 0.065 (0.33 square; a strap goes over it)."""
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect(M4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def stack(self, x, y):
        """met1 up to met4 at one point (a supply tap)."""
        self.via1_pad(x, y)
        self.via2(x, y)
        self.via3(x, y)

    # ---- hand-placed routes ----
    def stub(self, term, track_y, w=0.2):
        """A terminal on met1 (a strip end or a gate pad) up or down on met2 to a met3 track at track_y:
        via1 at the terminal, met2 wire, via2 on the track."""
        x, y = term
        self.via1_pad(x, y)
        self.vwire(M2, x, y, track_y, w)
        self.via2(x, track_y)

    def via1_pad(self, x, y):
        """via1 with met1 and met2 pads of 0.26 x 0.32 (0.055 / 0.085 enclosure)."""
        self.rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def track(self, x1, x2, y, w=0.33):
        """A met3 track from x1 to x2 (at least 0.8 long, for met3's area rule)."""
        if abs(x2 - x1) < 0.8:
            m = (x1 + x2) / 2
            x1, x2 = m - 0.4, m + 0.4
        self.rect(M3, min(x1, x2) - 0.165, y - w / 2, max(x1, x2) + 0.165, y + w / 2)

    def net(self, terms, track_y):
        """One net: every terminal stubbed to the track at track_y, the track over their span."""
        self.stubs(terms, track_y)
        xs = [t[0] for t in terms]
        self.track(min(xs), max(xs), track_y)

    def stubs(self, terms, track_y, w=0.2):
        """Stubs of one net to one track; terminals closer than 0.6 in x share one via2 (a via2 is a
        0.2 um square, and two that overlap make a longer one), the met2 joined at the track."""
        for t in terms:
            self.via1_pad(*t)
            self.vwire(M2, t[0], t[1], track_y, w)
        xs = sorted(t[0] for t in terms)
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < 0.6:
                groups[-1].append(x)
            else:
                groups.append([x])
        for g in groups:
            self.via2(g[0], track_y)
            if len(g) > 1:
                self.rect(M2, g[0] - 0.14, track_y - 0.185, g[-1] + 0.14, track_y + 0.185)

    def rail(self, term, rail_y, w=0.23):
        """A strip end straight to a tie ring's met1 at rail_y."""
        x, y = term
        self.vwire(M1, x, y, rail_y, w)

    # ---- wires ----
    def hwire(self, ld, x1, x2, y, w):
        self.rect(ld, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)

    def vwire(self, ld, x, y1, y2, w):
        self.rect(ld, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))

    def close_gaps(self, ld, gap):
        """Merges the shapes of one layer and fills every gap narrower than gap between them (npc,
        implants: a gap under their spacing rule between two pieces of one layer is filled, as the
        rule's text asks)."""
        index = self.layer(ld)
        shapes = self.cell.shapes(index)
        region = db.Region(shapes).merged()
        half = dbu(gap / 2)
        closed = region.sized(half).sized(-half)
        shapes.clear()
        shapes.insert(closed)

    def bbox(self):
        b = self.cell.bbox()
        return b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000


def schematic_sizes(path):
    """{device: (w, l, nf)} of every MOSFET and P+ poly resistor line of a SPICE cell file (w the total
    width, um; a resistor's nf is 1)."""
    import re
    from pathlib import Path
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line[:1].lower() == "x" or not ("fet_01v8" in line or "res_high_po" in line):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        found[words[0]] = (float(params["w"]), float(params["l"]), int(params.get("nf", 1)))
    return found


def fingers(sizes, name, n=1, device=None):
    """A TwoRows device spec for schematic device `device` (default: name) drawn as n fingers of equal
    width: (name, width of a finger, n, length)."""
    w, l, _ = sizes[device or name]
    return (name, snap(w / n), n, l)


class Placed:
    """Where a child's points land in its parent: (x, y) -> (x + dx, dy +- y)."""

    def __init__(self, child, dx, dy, flip):
        self.child, self.dx, self.dy, self.flip = child, dx, dy, flip

    def pt(self, p):
        return (snap(self.dx + p[0]), snap(self.dy - p[1] if self.flip else self.dy + p[1]))

    def y(self, y):
        return snap(self.dy - y if self.flip else self.dy + y)

    def bbox(self):
        x1, y1, x2, y2 = self.child.bbox()
        a, b = self.pt((x1, y1)), self.pt((x2, y2))
        return (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))


def spread(a, b, pitch):
    """Centres from a to b at no less than pitch, as many as fit, centred in the span; on the grid."""
    if b < a:
        a, b = b, a
    n = int(math.floor((b - a) / pitch + 1e-6)) + 1
    if n == 1:
        return [snap((a + b) / 2)]
    step = max(math.floor((b - a) / (n - 1) / GRID + 1e-6) * GRID, pitch)
    span = step * (n - 1)
    start = math.ceil(((a + b) / 2 - span / 2) / GRID - 1e-6) * GRID
    return [snap(start + i * step) for i in range(n)]


def gate_bar(d, bx1, bx2, b1, b2, px):
    """A gate bar of poly from bx1 to bx2 between b1 and b2 (0.33 high), licons along it over its whole
    length, npc over them, li along them, and at x = px (the bar's pad end) one mcon under a met1 pad.
    Returns the pad's centre."""
    d.rect(POLY, bx1, b1, bx2, b2)
    by = (b1 + b2) / 2
    cxs = spread(bx1 + 0.135, bx2 - 0.135, LICON_PITCH)
    for cx in cxs:
        d.rect(LICON, cx - 0.085, by - 0.085, cx + 0.085, by + 0.085)
    d.rect(NPC, cxs[0] - 0.185, by - 0.185, cxs[-1] + 0.185, by + 0.185)
    d.rect(LI, min(cxs[0], px) - 0.165, by - 0.085, max(cxs[-1], px) + 0.165, by + 0.085)
    d.rect(MCON, px - 0.085, by - 0.085, px + 0.085, by + 0.085)
    d.rect(M1, px - 0.145, by - 0.115, px + 0.145, by + 0.115)
    return (snap(px), snap(by))


def sd_strip(d, sx, y1, y2):
    """One source/drain strip at x = sx over a diffusion from y1 to y2: a licon column 0.06 from the
    diffusion's ends, li over it (0.08 past the end licons, 0.33 long at least), an mcon column and a
    met1 strip over those (0.37 long at least). Returns (sx, met1 bottom, met1 top)."""
    ly1, ly2 = y1 + 0.06 + 0.085, y2 - 0.06 - 0.085
    if ly2 < ly1:
        ly1 = ly2 = (y1 + y2) / 2
    d.licon_col(sx, ly1, ly2)
    cy = spread(ly1, ly2, LICON_PITCH)
    li_y1, li_y2 = cy[0] - 0.085 - 0.08, cy[-1] + 0.085 + 0.08
    if li_y2 - li_y1 < 0.33:
        mid = (li_y1 + li_y2) / 2
        li_y1, li_y2 = mid - 0.165, mid + 0.165
    d.rect(LI, sx - 0.085, li_y1, sx + 0.085, li_y2)
    d.mcon_col(sx, ly1, ly2)
    mc = spread(ly1, ly2, MCON_PITCH)
    m_y1, m_y2 = mc[0] - 0.145, mc[-1] + 0.145
    if m_y2 - m_y1 < 0.37:
        mid = (m_y1 + m_y2) / 2
        m_y1, m_y2 = mid - 0.185, mid + 0.185
    d.rect(M1, sx - 0.115, m_y1, sx + 0.115, m_y2)
    return (sx, m_y1, m_y2)


class Mos:
    """A MOSFET of nf vertical fingers of width w (um) and length l, its diffusion's lower left at
    (x, y). Every source/drain strip gets a licon column and li under an mcon column and a met1 strip
    (sd[i] = (x centre, y bottom, y top) of strip i's met1, i = 0 .. nf). The gates are joined by a
    poly bar above the diffusion (gate='top') or below it ('bottom'), with licons and li along it;
    the bar runs on past the diffusion's right end (or left, side='left') to a contact pad with mcon
    and met1 whose centre is gate_pad, far enough out that a met2 wire from it clears the strips'.
    kind 'n' or 'p'; lvt draws lvtn over the device. The implant is drawn by the device; the n-well of
    a pfet by the caller, over a whole row (0.18 past every pfet's diffusion)."""

    PAD_OUT = 0.35  # gate pad centre beyond the diffusion's end: its licon 0.25 off a p+ diffusion (licon.9 + psdm.5a), its met1 and met2 clear of the last strip's

    def __init__(self, d, x, y, w, l, nf, kind, gate="top", side="right", lvt=False):
        self.d, self.x, self.y, self.w, self.l, self.nf, self.kind = d, x, y, w, l, nf, kind
        length = nf * l + (nf + 1) * SD
        self.x2 = x + length
        self.y2 = y + w
        d.rect(DIFF, x, y, self.x2, self.y2)
        self.gx = [x + SD + i * (l + SD) + l / 2 for i in range(nf)]
        self.sdx = [x + SD / 2 + i * (l + SD) for i in range(nf + 1)]
        self.sd = [sd_strip(d, sx, y, self.y2) for sx in self.sdx]
        # poly fingers and the gate bar (0.33 high, 0.17 off the diffusion: its licons 0.25 off, for
        # licon.9 + psdm.5a's 0.235)
        bar_h = 0.33
        if gate == "top":
            bar1, bar2 = self.y2 + 0.17, self.y2 + 0.17 + bar_h
            py1, py2 = y - 0.13, bar2
        else:
            bar1, bar2 = y - 0.17 - bar_h, y - 0.17
            py1, py2 = bar1, self.y2 + 0.13
        for gx in self.gx:
            d.rect(POLY, gx - l / 2, py1, gx + l / 2, py2)
        if side == "right":
            px = self.x2 + self.PAD_OUT
            bx1, bx2 = self.gx[0] - l / 2, px + 0.135
        else:
            px = x - self.PAD_OUT
            bx1, bx2 = px - 0.135, self.gx[-1] + l / 2
        self.gate_pad = gate_bar(d, bx1, bx2, bar1, bar2, px)
        self.poly_box = (bx1, py1, bx2, py2)
        imp = NSDM if kind == "n" else PSDM
        d.rect(imp, x - 0.125, y - 0.125, self.x2 + 0.125, self.y2 + 0.125)
        if lvt:
            d.rect(LVTN, x - 0.18, y - 0.18, self.x2 + 0.18, self.y2 + 0.18)

    def sd_end(self, i, end):
        """Where a via goes on strip i: end 'top' or 'bottom' of its met1, 0.16 in."""
        sx, y1, y2 = self.sd[i]
        return (sx, snap(y2 - 0.16) if end == "top" else snap(y1 + 0.16))

    def box(self):
        """The device's outline over diffusion, poly and the gate pad."""
        return (min(self.x, self.poly_box[0]), min(self.y, self.poly_box[1]),
                max(self.x2, self.poly_box[2]), max(self.y2, self.poly_box[3]))


class TapRing:
    """A substrate tie (kind 'p': p+ tap in psdm) or a well tie (kind 'n': n+ tap in nsdm, inside the
    n-well that the caller draws) as a closed ring of tap 0.29 wide whose inner edge is the box
    (x1, y1, x2, y2), with licons, li and met1 all round (mcons along each side)."""

    W = 0.29

    def __init__(self, d, x1, y1, x2, y2, kind):
        w = self.W
        self.outer = (x1 - w, y1 - w, x2 + w, y2 + w)
        self.inner = (x1, y1, x2, y2)
        imp = PSDM if kind == "p" else NSDM
        ox1, oy1, ox2, oy2 = self.outer
        # four overlapping sides, each drawn over the ring's full length so that no notch is left
        sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, oy1, x1, oy2), (x2, oy1, ox2, oy2)]
        for (a, b, c, e) in sides:
            d.rect(TAP, a, b, c, e)
            d.rect(imp, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
            d.rect(LI, a, b, c, e)
            d.rect(M1, a + 0.03, b + 0.03, c - 0.03, e - 0.03)
        # contacts: the bottom and top rows 0.12 in from the corners (licon.7), the sides between
        ym_b, ym_t = y1 - w / 2, y2 + w / 2
        xm_l, xm_r = x1 - w / 2, x2 + w / 2
        for yy in (ym_b, ym_t):
            d.licon_row(ox1 + 0.205, ox2 - 0.205, yy)
            d.mcon_row(ox1 + 0.205, ox2 - 0.205, yy)
        for xx in (xm_l, xm_r):
            d.licon_col(xx, y1 + 0.2, y2 - 0.2)
            d.mcon_col(xx, y1 + 0.23, y2 - 0.23)


class PolyRes:
    """A P+ poly resistor (sky130_fd_pr__res_high_po) of width w and body length l, vertical, its
    body's lower left at (x, y): poly with psdm, npc and rpm over it, polyres over the body, a
    contact head of licons (0.19 x 2.0 um slots, as the kit's rule licon.1c wants) at each end under
    li and met1. head_bottom and head_top give each head's met1 centre."""

    HEAD = 2.16 + 0.1

    def __init__(self, d, x, y, w, l):
        h = self.HEAD
        y1, y2 = y - h, y + l + h
        d.rect(POLY, x, y1, x + w, y2)
        d.rect(POLYRES, x, y, x + w, y + l)
        d.rect(RPM, x - 0.2, y1 - 0.2, x + w + 0.2, y2 + 0.2)
        d.rect(PSDM, x - 0.11, y1 - 0.11, x + w + 0.11, y2 + 0.11)
        d.rect(NPC, x - 0.095, y1 - 0.095, x + w + 0.095, y2 + 0.095)
        self.heads = []
        for (ha, hb) in ((y1, y), (y + l, y2)):
            # slot 0.19 wide, 2.0 long, 0.08 from the poly's end
            cy1, cy2 = (ha + 0.08, ha + 2.08) if ha == y1 else (hb - 2.08, hb - 0.08)
            xs = spread(x + 0.05 + 0.095, x + w - 0.05 - 0.095, 0.19 + 0.17 + 0.01)
            for cx in xs:
                d.rect(LICON, cx - 0.095, cy1, cx + 0.095, cy2)
            d.rect(LI, x, cy1 - 0.08, x + w, cy2 + 0.08)
            d.mcon_col(x + w / 2, cy1 + 0.1, cy2 - 0.1)
            d.rect(M1, x + w / 2 - 0.145, cy1 + 0.015 - 0.06, x + w / 2 + 0.145, cy2 - 0.015 + 0.06)
            self.heads.append((x + w / 2, (cy1 + cy2) / 2))
        self.box = (x - 0.2, y1 - 0.2, x + w + 0.2, y2 + 0.2)


class TwoRows:
    """The floor plan of a slicer or latch: nfets in a row over the substrate (gate bars on top), pfets
    in a row above in an n-well (gate bars below) with an n+ tie ring round them, a p+ substrate tie
    ring round both, and between the rows a channel of met3 tracks (TRACK apart) that every drain and
    gate reaches by a met2 wire. cols: left to right, (nfet, pfet, side) with either device None; a
    device is (name, finger width, fingers) or (name, finger width, fingers, length); side is where
    the column's gate pads go ('right' or 'left'), so that two mirrored halves put theirs towards the
    middle. nfets' drains and gates reach up to their track, pfets' down: where two such wires of
    different nets share an x, the nfet's track must be the lower."""

    TRACK = 0.63

    def __init__(self, layout, name, cols, ntracks, gap=0.25, x0=0.0, bars=False):
        self.d = Drawing(layout, name)
        d = self.d
        self.n, self.p = {}, {}
        nspecs = [c[0] for c in cols if c[0]]
        wn = max(f[1] for f in nspecs)
        nbar_top = wn + 0.5
        self.c0 = nbar_top + 0.65
        self.tracks = [self.c0 + k * self.TRACK for k in range(ntracks)]
        chan_top = self.tracks[-1] + 0.6
        ring_in_bot = chan_top + 0.29 + 0.25
        yp = ring_in_bot + 0.35 + 0.5
        x = x0
        for col in cols:
            nf_, pf_ = col[0], col[1]
            side = col[2] if len(col) > 2 else "right"
            shift = (Mos.PAD_OUT + 0.135) if side == "left" else 0.0
            right = x
            for f, kind, yy in ((nf_, "n", None), (pf_, "p", yp)):
                if not f:
                    continue
                l = f[3] if len(f) > 3 else 0.15
                y = wn - f[1] if kind == "n" else yp
                m = Mos(d, x + shift, y, f[1], l, f[2], kind, gate="top" if kind == "n" else "bottom",
                        side=side)
                (self.n if kind == "n" else self.p)[f[0]] = m
                right = max(right, m.box()[2])
            x = right + gap
        xr = x - gap
        ptop = max(m.y2 for m in self.p.values())
        self.nring = TapRing(d, x0 - 0.4, ring_in_bot, xr + 0.4, ptop + 0.4, "n")
        o = self.nring.outer
        self.well = (o[0] - 0.18, o[1] - 0.18, o[2] + 0.18, o[3] + 0.18)
        d.rect(NWELL, *self.well)
        nbot = min(m.poly_box[1] for m in self.n.values())
        # bars: room below the nfet row for met1 bars that join strips of one net there (bar_below)
        self.bar_y = min(m.y for m in self.n.values()) - 0.3
        low = min(nbot, self.bar_y - 0.115) if bars else nbot
        self.pring = TapRing(d, self.well[0] - 0.25, low - 0.35, self.well[2] + 0.25, self.well[3] + 0.25, "p")
        self.vss_y = self.pring.inner[1] - TapRing.W / 2
        self.vdd_y = self.nring.inner[3] + TapRing.W / 2
        self.left = self.pring.outer[0]
        self.right = self.pring.outer[2]
        self.ports = {}
        self.vdd_x = []

    def bar_below(self, terms):
        """A met1 bar under the nfet row joining strips of one net: terms [(nfet, strip index)], each
        strip's met1 run down to the bar (the other strips over the bar end above it)."""
        xs = []
        for m, i in terms:
            sx, y1, y2 = m.sd[i]
            self.d.vwire(M1, sx, y1, self.bar_y, 0.23)
            xs.append(sx)
        self.d.hwire(M1, min(xs) - 0.115, max(xs) + 0.115, self.bar_y, 0.23)

    def to_vss(self, m, strips):
        for i in strips:
            sx, y1, y2 = m.sd[i]
            self.d.vwire(M1, sx, y1, self.vss_y, 0.23)

    def to_vdd(self, m, strips):
        for i in strips:
            sx, y1, y2 = m.sd[i]
            self.d.vwire(M1, sx, y2, self.vdd_y, 0.23)
            self.vdd_x.append(sx)

    def tap_points(self, pitch=2.5):
        """x positions on the well tie's top row for supply stacks, clear of the pfets' met1 to it."""
        o = self.nring.outer
        out = []
        for x in spread(o[0] + 0.6, o[2] - 0.6, pitch):
            for dx in (0.0, 0.3, -0.3, 0.6, -0.6):
                if all(abs(x + dx - v) > 0.5 for v in self.vdd_x):
                    out.append(snap(x + dx))
                    break
        return out

    def drain(self, m, i):
        return m.sd_end(i, "top" if m.kind == "n" else "bottom")

    def gate(self, m):
        return m.gate_pad

    def net(self, k, name, terms, port=None):
        """Net name on track k: every terminal stubbed to it; port 'left' / 'right' runs the track on
        to the cell's edge and labels it there."""
        y = self.tracks[k]
        self.d.stubs(terms, y)
        xs = [t[0] for t in terms]
        x1, x2 = min(xs), max(xs)
        if port == "left":
            x1 = self.left + 0.165
        elif port == "right":
            x2 = self.right - 0.165
        self.d.track(x1, x2, y)
        if port:
            px = x1 if port == "left" else x2
            self.d.label(M3, name, px, y)
            self.ports[name] = (px, y)

    def finish(self):
        d = self.d
        d.close_gaps(NPC, 0.27)
        o = self.pring.outer
        d.label(M1, "vss", (o[0] + o[2]) / 2, self.vss_y)
        d.label(M1, "vdd", (o[0] + o[2]) / 2, self.vdd_y)
        self.ports["vss"] = ((o[0] + o[2]) / 2, self.vss_y)
        self.ports["vdd"] = ((o[0] + o[2]) / 2, self.vdd_y)
        d.rect(BOUNDARY, *o)


class Pair:
    """A differential pair in one diffusion, common-centroid: fingers of width w and length l in the
    order pattern (e.g. 'AABBBBAA'), each pair of fingers of one side sharing its drain strip, every
    strip between two sides a shared source. A's gates are joined by a poly bar above the diffusion,
    B's by one below, each bar reaching past the diffusion's right end to its contact pad (pad_a,
    pad_b); the other side's fingers stop 0.13 past the diffusion, 0.21 short of the bar. sd[i] as in
    Mos; strips[i] is 'S', 'A' or 'B' (source, A's drain, B's drain)."""

    def __init__(self, d, x, y, w, l, pattern, kind="n", lvt=False):
        nf = len(pattern)
        self.x, self.y, self.w, self.l, self.kind = x, y, w, l, kind
        self.x2 = x + nf * l + (nf + 1) * SD
        self.y2 = y + w
        d.rect(DIFF, x, y, self.x2, self.y2)
        gx = [x + SD + i * (l + SD) + l / 2 for i in range(nf)]
        sdx = [x + SD / 2 + i * (l + SD) for i in range(nf + 1)]
        # even strips are sources, odd strips the drain of the two fingers beside them (one side's)
        self.strips = []
        for i in range(nf + 1):
            if i % 2 == 0:
                self.strips.append("S")
            elif pattern[i - 1] == pattern[i]:
                self.strips.append(pattern[i])
            else:
                raise ValueError(f"pattern {pattern}: fingers {i - 1} and {i} share a drain strip")
        self.sd = [sd_strip(d, sx, y, self.y2) for sx in sdx]
        bar_h, off = 0.33, 0.34
        top1, top2 = self.y2 + off, self.y2 + off + bar_h
        bot1, bot2 = y - off - bar_h, y - off
        px = self.x2 + Mos.PAD_OUT
        for i, side in enumerate(pattern):
            if side == "A":
                d.rect(POLY, gx[i] - l / 2, y - 0.13, gx[i] + l / 2, top2)
            else:
                d.rect(POLY, gx[i] - l / 2, bot1, gx[i] + l / 2, self.y2 + 0.13)
        self.pads = {}
        for side, (b1, b2) in (("A", (top1, top2)), ("B", (bot1, bot2))):
            first = gx[pattern.index(side)]
            bx1, bx2 = first - l / 2, px + 0.135
            self.pads[side] = gate_bar(d, bx1, bx2, b1, b2, px)
        d.rect(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, self.x2 + 0.125, self.y2 + 0.125)
        if lvt:
            d.rect(LVTN, x - 0.18, y - 0.18, self.x2 + 0.18, self.y2 + 0.18)
        self.box_ = (x, bot1, px + 0.135, top2)

    def sd_end(self, i, end):
        sx, y1, y2 = self.sd[i]
        return (sx, snap(y2 - 0.16) if end == "top" else snap(y1 + 0.16))
