"""rx_fe drawn: the receiver front end of one data bit, written as build/gds/rx_fe.gds.

    $PYTHON_EXE layout/rx_fe.py [build/gds/rx_fe.gds]   (from the project's root; `make layout`)

A klayout.db script: it draws each device of cells/rx_preamp.spice, cells/rx_sa.spice and
cells/rx_sr.spice at its size from the kit's layers (layout/kit.py holds the layers, the rules used
and the few shapes that every device is built from) and routes them by the coordinates written in
layout/rx_preamp.py, layout/rx_sa.py, layout/rx_sr.py and below. No router, generator library or
schematic writer takes part.

Floor plan (x to the right, y up; um):

     pre_p pre_n (top edge)       clk_o (top edge)
          ||
          +------------------------+ | +----------+
          | slicer O (rx_sa, flipped)| | latch O  |-- q_o
    +-----+  nfets / channel / pfets |-+ (flipped)|
    |     +------------------------+ | +----------+   vdd strap (met4) over both slicers' and
    | pre |  pfets / channel / nfets |-+ latch E  |   latches' well ties, between the halves
    | amp |  slicer E (rx_sa)        | |          |-- q_e
    +-----+------------------------+ | +----------+
                                  clk_e (bottom edge)

Layout choices:
- The preamp (left, full height) has its input pair in one diffusion, common-centroid A A B B B B A A,
  its tail of 16 fingers under it, its two load resistors side by side (layout/rx_preamp.py).
- The two slicers are one cell drawn once, slicer O a mirror image of slicer E about the line between
  them, so that both see the same wiring; each slicer is two mirrored halves about its cross-coupled
  pair, with the regenerating nodes xn and xp on neighbouring tracks of equal span (layout/rx_sa.py).
- Each latch stands right of its slicer with its s and r tracks level with the slicer's outn and outp,
  so that two straight met3 wires join them across the gap; where a latch so placed reaches past its
  slicer's edge, the two halves stand further apart, so that the latches' rings keep GAP_HALF too.
- The preamp's outputs reach both slicers by one met2 wire each, side by side in the gap between the
  preamp and the slicers, where no other wire runs, with each slicer's input met3 of the same length
  (the mirror). A first drawing ran the clocks in that gap beside them: clk_e coupled 0.51 fF to pa_p and
  0.23 fF to pa_n, and the kick moved the slicers' input by about 30 mV (failure note
  rx_fe-extracted-decision-time).
- The clock: each slicer's clock track leaves it on the right, towards the latches; clk_e enters at the
  bottom edge and runs up the gap between slicers and latches to slicer E, clk_o enters at the top edge
  and runs down the same line to slicer O; by the mirror the two wires are of equal length.
- Guard rings and ties: every sub-cell is ringed by a p+ substrate tie, and its pfets by an n+ well tie;
  all substrate ties are one net, vss (one substrate ground), joined on met1 across the gaps. vdd is
  one met4 strap over the slicers' well ties between the two halves, a second piece over the latches'
  (at their own height), met1-to-met4 stacks onto each well tie and onto the preamp's load resistors'
  strip, and a met4 wire from that strip down to the strap.
- The preamp's outputs are ports too (pre_p = pa_p, pre_n = pa_n, for the strobe's receiver, which takes
  them to stb_buf): their two met2 verticals go on up the same gap to the top edge, side by side, with
  nothing else in that gap; a data bit leaves them unconnected there.
- Every port of rx_fe is labelled on metal in this top cell: pad, vref, nbias (met3, left edge), clk_e
  (met2, bottom edge, beside the latches), clk_o (met2, top edge), pre_p, pre_n (met2, top edge, at the
  gap beside the preamp), q_e, q_o (met3, right edge), vdd (met4), vss (met1).
"""

import sys

import klayout.db as db

if __package__ in (None, ""):
    import os
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import kit, rx_preamp, rx_sa, rx_sr  # noqa: E402
from layout.kit import M1, M2, M3, M4  # noqa: E402

NAME = "rx_fe"
GAP_PRE = 3.2      # between the preamp and the slicers: the met2 verticals of pa_p and pa_n, 1.6 apart
GAP_SR = 1.6       # between a slicer and its latch: the clock's met2 vertical (outn and outp cross on met3)
GAP_HALF = 0.4     # between the two halves' substrate rings (n-well to n-well 1.27 at least)


def draw(layout):
    pre = rx_preamp.draw(layout)
    sa = rx_sa.draw(layout)
    sr = rx_sr.draw(layout)
    top = kit.Drawing(layout, NAME)
    d = top
    # ---- placement ----
    # Slicer E is the flipped one (its pfets and clock track at the bottom edge, its nfets and inputs at
    # the middle), slicer O the upright one above it (nfets and inputs at the middle, pfets and clock at
    # the top edge): the inputs of both slicers meet near the preamp's outputs, and each clock enters the
    # cell next to its own slicer's clock track.
    pb = pre.d.bbox()
    sab = sa.d.bbox()
    srb = sr.d.bbox()
    xs = (pb[2] - pb[0]) + GAP_PRE - sab[0]
    xl = xs + sab[2] + GAP_SR - srb[0]
    # latches: their s and r tracks level with the slicers' outn and outp tracks (straight met3 wires)
    dy_e = sa.ports["outn"][1] - sr.ports["s"][1]
    assert abs((sa.ports["outp"][1] - sa.ports["outn"][1]) - (sr.ports["r"][1] - sr.ports["s"][1])) < 1e-6
    # the two halves meet at their substrate rings (GAP_HALF apart), further where a latch so placed
    # reaches below its slicer's nfet-side edge
    reach = max(0.0, sab[1] - (dy_e + srb[1]))
    gap = GAP_HALF + 2 * reach
    mid = sab[3] - sab[1]                                  # slicer E's nfet-side edge, from y = 0
    E = d.place(sa.d, xs, sab[3], flip=True)               # E spans 0 .. mid
    O = d.place(sa.d, xs, mid + gap - sab[1])              # O spans mid + gap .. mid + gap + its height
    e_box, o_box = E.bbox(), O.bbox()
    LE = d.place(sr.d, xl, E.dy - dy_e, flip=True)
    LO = d.place(sr.d, xl, O.dy + dy_e)
    le_box, lo_box = LE.bbox(), LO.bbox()
    # the preamp: its outputs' tracks level with the middle of the slicers' inputs, inside the cell's height
    inputs = [S.pt(sa.ports[p])[1] for S in (E, O) for p in ("inp", "inn")]
    outs = [pre.ports[p][1] for p in ("outp", "outn")]
    dy_p = (min(inputs) + max(inputs)) / 2 - (min(outs) + max(outs)) / 2
    dy_p = min(max(dy_p, min(e_box[1], le_box[1]) - pb[1]), max(o_box[3], lo_box[3]) - pb[3])
    P = d.place(pre.d, -pb[0], kit.snap(dy_p))
    pre_box = P.bbox()
    right = le_box[2]
    top_y = max(o_box[3], pre_box[3], lo_box[3])
    bot_y = min(e_box[1], pre_box[1], le_box[1])
    # ---- preamp to slicers: pa_p (preamp outp) -> inp, pa_n (outn) -> inn; nothing else in this gap ----
    col = dict(pa_p=pre_box[2] + 0.8, pa_n=pre_box[2] + 2.4)     # met2 verticals, 1.3 um apart

    def hook(x_col, p_from, x_to):
        """met3 from a sub-cell port's track end to the vertical at x_col (via2 there)."""
        d.via2(x_col, p_from[1])
        d.hwire(M3, x_col, x_to, p_from[1], 0.33)

    def vertical(x, y1, y2):
        d.vwire(M2, x, y1, y2, 0.3)

    # Each vertical goes on up the same gap to the top edge, where it is the port pre_p (pa_p) or pre_n
    # (pa_n): the strobe's receiver takes its preamp's outputs there to stb_buf, side by side.
    for net, pre_port, sa_port, name in (("pa_p", "outp", "inp", "pre_p"), ("pa_n", "outn", "inn", "pre_n")):
        a = P.pt(pre.ports[pre_port])
        be, bo = E.pt(sa.ports[sa_port]), O.pt(sa.ports[sa_port])
        x = col[net]
        hook(x, a, a[0])
        hook(x, be, be[0])
        hook(x, bo, bo[0])
        vertical(x, min(a[1], be[1], bo[1]), top_y - 0.2)
        d.label(M2, name, x, top_y - 0.35)

    # ---- the clocks, in the gap between the slicers and the latches (away from the preamp's outputs):
    # clk_e up from the bottom edge to slicer E's clock track, clk_o down from the top edge to slicer O's,
    # on one met2 line (their spans do not meet); by the mirror both wires have the same length ----
    lx = [e_box[2] + 0.8]
    ce = E.pt(sa.ports["clk"])
    hook(lx[0], ce, ce[0])
    vertical(lx[0], bot_y + 0.2, ce[1])
    d.label(M2, "clk_e", lx[0], bot_y + 0.35)
    co = O.pt(sa.ports["clk"])
    hook(lx[0], co, co[0])
    vertical(lx[0], co[1], top_y - 0.2)
    d.label(M2, "clk_o", lx[0], top_y - 0.35)

    # ---- slicer to latch: outn -> s, outp -> r, each one straight met3 wire across the gap ----
    for S, L in ((E, LE), (O, LO)):
        for sa_port, sr_port in (("outn", "s"), ("outp", "r")):
            a, b = S.pt(sa.ports[sa_port]), L.pt(sr.ports[sr_port])
            assert abs(a[1] - b[1]) < 1e-6, (sa_port, sr_port)
            d.hwire(M3, a[0], b[0], a[1], 0.33)
    # latch outputs to the right edge
    for L, name in ((LE, "q_e"), (LO, "q_o")):
        q = L.pt(sr.ports["q"])
        d.hwire(M3, q[0], right, q[1], 0.33)
        d.label(M3, name, right - 0.2, q[1])

    # ---- input ports on the preamp's tracks at the left edge ----
    for pre_port, name in (("inp", "pad"), ("inn", "vref"), ("nbias", "nbias")):
        a = P.pt(pre.ports[pre_port])
        d.hwire(M3, a[0] - 0.165, a[0] + 0.6, a[1], 0.33)
        d.label(M3, name, a[0], a[1])

    # ---- vss: the sub-cells' substrate rings joined on met1 across the gaps ----
    def bridge_x(x1, x2, y):
        d.hwire(M1, x1, x2, y, 0.6)

    # the preamp ring's right side to each slicer ring's left side, 1.5 um inside the preamp's height
    bridge_x(pre_box[2] - 0.3, e_box[0] + 0.3, pre_box[1] + 1.5)
    bridge_x(pre_box[2] - 0.3, o_box[0] + 0.3, pre_box[3] - 1.5)
    # slicer rings to latch rings (at the latches' substrate ring rows)
    for S, L in ((E, LE), (O, LO)):
        bridge_x(S.bbox()[2] - 0.3, L.bbox()[0] + 0.3, L.y(sr.vss_y))
    # slicer E to slicer O across the gap between the halves (their nfet-side rings face each other)
    d.rect(M1, e_box[0] + 0.4, e_box[3] - 0.2, e_box[2] - 0.4, o_box[1] + 0.2)
    d.label(M1, "vss", (e_box[0] + e_box[2]) / 2, E.y(sa.vss_y))

    # ---- vdd: a met4 strap along the bottom edge over slicer E's and latch E's well ties, one along the
    # top edge over slicer O's and latch O's, stacks onto the ties, the preamp's strip to the top strap,
    # and a met4 spine at the right edge joining the two straps ----
    for S, Lc in ((E, LE), (O, LO)):
        for cell, pl in ((sa, S), (sr, Lc)):
            for x in cell.tap_points():
                d.stack(pl.pt((x, cell.vdd_y))[0], pl.y(cell.vdd_y))
    spine_x = right + 0.8
    for S, Lc in ((E, LE), (O, LO)):
        ys, yl = S.y(sa.vdd_y), Lc.y(sr.vdd_y)
        sb, lb = S.bbox(), Lc.bbox()
        d.rect(M4, sb[0] + 0.3, ys - 0.5, sb[2] - 0.3, ys + 0.5)
        d.rect(M4, lb[0] + 0.3, yl - 0.5, spine_x + 0.5, yl + 0.5)
        # across the gap between slicer and latch, from the slicer's strap to the latch's
        d.rect(M4, sb[2] - 0.8, min(ys, yl) - 0.5, lb[0] + 0.8, max(ys, yl) + 0.5)
    ylo, yle = LO.y(sr.vdd_y), LE.y(sr.vdd_y)
    d.vwire(M4, spine_x, yle, ylo, 1.0)
    # the preamp's vdd strip (its resistors' top heads) up to slicer O's strap
    vx1, vx2, vy = pre.vdd_strip
    vy = P.y(vy)
    vxa, vxb = P.pt((vx1, 0))[0], P.pt((vx2, 0))[0]
    for x in kit.spread(vxa, vxb, 1.0):
        d.stack(x, vy)
    yo = O.y(sa.vdd_y)
    d.rect(M4, vxa - 0.3, vy - 0.3, vxb + 0.3, vy + 0.3)
    d.rect(M4, vxb - 0.5, vy, o_box[0] + 0.8, yo + 0.5)
    d.label(M4, "vdd", (o_box[0] + o_box[2]) / 2, yo)
    d.rect(kit.BOUNDARY, pre_box[0], bot_y, spine_x + 0.5, top_y)
    return top


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/rx_fe.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    import os
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    x1, y1, x2, y2 = top.bbox()
    print(f"{out}: {NAME} {x2 - x1:.2f} x {y2 - y1:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
