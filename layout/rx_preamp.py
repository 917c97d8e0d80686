"""rx_preamp drawn (inside rx_fe): the resistively loaded differential pair (cells/rx_preamp.spice).

Floor plan, bottom to top inside one p+ substrate tie ring: the nbias track; the tail xmt (16 fingers
of 5 um at l = 0.5, its gate bar below, sources down to the ring, drains up to the tail track); the
lower channel (tracks tail, inn); the input pair xm1 / xm2 (lvt, 4 fingers of 3.5 um each) in one
diffusion, common-centroid in the order A A B B B B A A (A = xm1, the pad's side; B = xm2, vref's),
each side's two neighbouring fingers sharing a drain strip and every strip between sides a shared
source on the tail; the upper channel (tracks outn, inp, outp: the pad's track between the two outputs,
so that they do not run side by side); then the two P+ poly load resistors xr1 (outn) and xr2 (outp),
side by side right of the pair (towards the outputs' ends at the right edge, and outside the pair's
span so that their heads' wires meet no drain wire), each at its schematic size (1 um wide, a 9.1 um
body), their top heads on one vdd met1 strip.
Ports (met3 labels at the track ends): inp inn nbias (left) outp outn (right); vss on the ring's met1,
vdd on the resistors' met1 strip.
"""

from layout import kit
from layout.kit import M1, Mos, Pair, PolyRes, TapRing

NAME = "rx_preamp"
S = kit.schematic_sizes(kit.ROOT / "cells" / "rx_preamp.spice")     # the devices at their schematic sizes
TAIL_FINGERS = 16
PAIR = "AABBBBAA"       # A = xm1 (inp), B = xm2 (inn), common-centroid


def draw(layout):
    d = kit.Drawing(layout, NAME)
    # the tail, gate bar below: diffusion from y = 0
    wt, lt, _ = S["xmt"]
    tail = Mos(d, 0.0, 0.0, kit.snap(wt / TAIL_FINGERS), lt, TAIL_FINGERS, "n", gate="bottom")
    tail_track = tail.y2 + 0.8
    inn_track = tail_track + 0.7
    # the pair, centred over the tail
    pat = PAIR
    wi, li_, _ = S["xm1"]
    assert S["xm2"][:2] == (wi, li_), "the pair's two devices differ in the schematic"
    pw = len(pat) * li_ + (len(pat) + 1) * kit.SD
    px0 = kit.snap((tail.x + tail.x2) / 2 - pw / 2)
    py0 = inn_track + 0.7 + 0.35 + 0.33 + 0.1
    pair = Pair(d, px0, py0, kit.snap(wi / pat.count("A")), li_, pat, lvt=True)
    # outn and outp with the pad's track between them (not side by side: their coupling counts twice
    # against the preamp's difference)
    outn_track = pair.y2 + 0.34 + 0.33 + 0.65
    inp_track = outn_track + 0.7
    outp_track = inp_track + 0.7
    # the load resistors, outside the pair's span
    ry = outp_track + 0.6 + PolyRes.HEAD
    rw, rl, _ = S["xr1"]
    assert S["xr2"] == S["xr1"], "the two load resistors differ in the schematic"
    # both loads right of the pair (towards the outputs' ends), 1.3 um apart (their rpm 0.84 apart)
    r1 = PolyRes(d, pair.box_[2] + 1.0, ry, rw, rl)
    r2 = PolyRes(d, pair.box_[2] + 1.0 + rw + 1.3, ry, rw, rl)
    nbias_track = tail.poly_box[1] - 0.6
    # ring
    x1 = min(tail.box()[0], r1.box[0]) - 0.4
    x2 = max(tail.box()[2], r2.box[2]) + 0.4
    ring = TapRing(d, x1, nbias_track - 0.6, x2, max(r1.box[3], r2.box[3]) + 0.8, "p")
    vss_y = ring.inner[1] - TapRing.W / 2
    left, right = ring.outer[0], ring.outer[2]
    # tail: sources to vss, drains to the tail track, gate to nbias
    for i in range(0, TAIL_FINGERS + 1, 2):
        sx, y1, y2 = tail.sd[i]
        d.vwire(M1, sx, y1, vss_y, 0.23)
    tail_terms = [tail.sd_end(i, "top") for i in range(1, TAIL_FINGERS + 1, 2)]
    tail_terms += [pair.sd_end(i, "bottom") for i, s in enumerate(pair.strips) if s == "S"]
    d.net(tail_terms, tail_track)
    d.stub(tail.gate_pad, nbias_track)
    d.track(left + 0.165, tail.gate_pad[0], nbias_track)
    d.label(kit.M3, "nbias", left + 0.165, nbias_track)
    # gates of the pair
    d.stub(pair.pads["B"], inn_track)
    d.track(left + 0.165, pair.pads["B"][0], inn_track)
    d.label(kit.M3, "inn", left + 0.165, inn_track)
    d.stub(pair.pads["A"], inp_track)
    d.track(left + 0.165, pair.pads["A"][0], inp_track)
    d.label(kit.M3, "inp", left + 0.165, inp_track)
    # drains and loads
    outn = [pair.sd_end(i, "top") for i, s in enumerate(pair.strips) if s == "A"]
    outp = [pair.sd_end(i, "top") for i, s in enumerate(pair.strips) if s == "B"]
    for r, terms, y, name in ((r1, outn, outn_track, "outn"), (r2, outp, outp_track, "outp")):
        hx, hy = r.heads[0]
        terms = terms + [(hx, kit.snap(hy - 0.85))]
        d.stubs(terms, y)
        d.track(min(t[0] for t in terms), right - 0.165, y)
        d.label(kit.M3, name, right - 0.165, y)
    # vdd: both top heads on one met1 strip above them
    vy = max(r1.heads[1][1], r2.heads[1][1]) + 1.3
    for r in (r1, r2):
        hx, hy = r.heads[1]
        d.vwire(M1, hx, hy, vy, 0.29)
    d.hwire(M1, r1.heads[1][0] - 0.145, r2.heads[1][0] + 0.145, vy, 0.3)
    d.label(M1, "vdd", (r1.heads[1][0] + r2.heads[1][0]) / 2, vy)
    d.label(M1, "vss", (left + right) / 2, vss_y)
    d.close_gaps(kit.NPC, 0.27)
    d.rect(kit.BOUNDARY, *ring.outer)

    return Cell(d, dict(inp=(left + 0.165, inp_track), inn=(left + 0.165, inn_track),
                        nbias=(left + 0.165, nbias_track), outn=(right - 0.165, outn_track),
                        outp=(right - 0.165, outp_track), vdd=((r1.heads[1][0] + r2.heads[1][0]) / 2, vy),
                        vss=((left + right) / 2, vss_y)),
                vdd_strip=(r1.heads[1][0], r2.heads[1][0], vy), ring=ring)


class Cell:
    """A drawn cell with its ports' met3 (or met1) points in its own coordinates."""

    def __init__(self, d, ports, **more):
        self.d, self.ports = d, ports
        self.__dict__.update(more)
