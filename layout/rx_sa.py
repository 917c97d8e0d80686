"""rx_sa drawn: the StrongARM slicer (cells/rx_sa.spice), as two mirrored halves about its middle.

Floor plan (kit.TwoRows): nfets in one row, pfets above them in the n-well, the met3 channel between.
Left to right: outn's output inverter (xb2), its clocked reset (xr_on), the bn inverter (xb1), one half
of the clocked tail (xm0a) under sn's reset xm9, the input device xm1 under xn's reset xm7, the
cross-coupled nfet xm3 under the cross-coupled pfet xm5, then in the middle the equalisers xm11 (xn-xp)
and xm12 (sn-sp), then the right half in the mirror order (xm4 / xm6, xm2 / xm8, xm0b / xm10, xc1,
xr_op, xc2). The cross-coupled pair stands in the middle, so that xn and xp (tracks 5 and 6) span no
more than the pair, the resets, the equaliser and the first buffer; each half's gate pads face the
middle, so those spans are mirror images of the same length; the input devices sit one each side of
the pair, each between it and its half of the tail (6 um in all, drawn as two 3 um devices, the
schematic's one xm0 in parallel).
Sizes are the schematic's (read from cells/rx_sa.spice): the 2-finger devices (input devices and the
cross-coupled nfets, drain in the middle between two sources: less drain capacitance on sn, sp, xn and
xp) have half the width a finger; every other device is one finger of its width.
sn and sp: each side's input-device drain and its cross-coupled nfet's two sources are joined by a met1
bar under the nfet row, not by met2 wires beside xn's and xp's; one met2 wire from the input device's
drain (between two ts strips) reaches the resets' track.
Tracks: 0 ts, 1 inp, 2 inn, 3 sn, 4 sp, 5 xn, 6 xp, 7 bn (left) and bp (right), 8 outn, 9 outp, 10 clk
(inp and inn to the left edge, towards the preamp; outn, outp and clk to the right edge, towards the
latch and the clock wire that runs between slicers and latches). An nfet's wire reaches up to its track
and a pfet's down to its own, so where two of them share an x (xm2's gate under xm8's) the nfet's net
has the lower track.
Ports (met3 labels at the track ends): inp inn clk outp outn; vdd and vss on the rings' met1.
"""

from layout import kit

NAME = "rx_sa"

L, R = "right", "left"     # gate pads towards the middle
S = kit.schematic_sizes(kit.ROOT / "cells" / "rx_sa.spice")     # every device at its schematic size
F = kit.fingers
COLS = [
    (F(S, "xb2n"), F(S, "xb2p"), L),
    (None, F(S, "xr_on"), L),
    (F(S, "xb1n"), F(S, "xb1p"), L),
    (("xm0a", S["xm0"][0] / 2, 1, S["xm0"][1]), F(S, "xm9"), L),
    (F(S, "xm1", 2), F(S, "xm7"), L),
    (F(S, "xm3", 2), F(S, "xm5"), L),
    (None, F(S, "xm11"), L),
    (None, F(S, "xm12"), R),
    (F(S, "xm4", 2), F(S, "xm6"), R),
    (F(S, "xm2", 2), F(S, "xm8"), R),
    (("xm0b", S["xm0"][0] / 2, 1, S["xm0"][1]), F(S, "xm10"), R),
    (F(S, "xc1n"), F(S, "xc1p"), R),
    (None, F(S, "xr_op"), R),
    (F(S, "xc2n"), F(S, "xc2p"), R),
]


def draw(layout):
    rows = kit.TwoRows(layout, NAME, COLS, ntracks=11, bars=True)
    n, p = rows.n, rows.p
    dr, g = rows.drain, rows.gate
    for name in ("xb2n", "xb1n", "xc1n", "xc2n"):
        rows.to_vss(n[name], [0])
    rows.to_vss(n["xm0a"], [0])
    rows.to_vss(n["xm0b"], [1])
    for name in ("xb2p", "xr_on", "xb1p", "xm5", "xm7", "xm9", "xm10", "xm8", "xm6", "xc1p", "xr_op", "xc2p"):
        rows.to_vdd(p[name], [0])
    rows.net(0, "ts", [dr(n["xm0a"], 1), dr(n["xm1"], 0), dr(n["xm1"], 2), dr(n["xm2"], 0), dr(n["xm2"], 2),
                       dr(n["xm0b"], 0)])
    rows.net(1, "inp", [g(n["xm1"])], port="left")
    rows.net(2, "inn", [g(n["xm2"])], port="left")
    # sn and sp: the input device's drain and the cross-coupled nfet's two sources joined by a met1 bar
    # under the nfet row (no met2 beside xn's and xp's), one met2 wire from there to the resets' track
    # (from the input device's drain strip, between two ts strips, away from xn's and xp's wires)
    rows.bar_below([(n["xm1"], 1), (n["xm3"], 0), (n["xm3"], 2)])
    rows.bar_below([(n["xm2"], 1), (n["xm4"], 0), (n["xm4"], 2)])
    rows.net(3, "sn", [dr(n["xm1"], 1), dr(p["xm9"], 1), dr(p["xm12"], 0)])
    rows.net(4, "sp", [dr(n["xm2"], 1), dr(p["xm10"], 1), dr(p["xm12"], 1)])
    rows.net(5, "xn", [dr(n["xm3"], 1), dr(p["xm5"], 1), dr(p["xm7"], 1), dr(p["xm11"], 0),
                       g(n["xm4"]), g(p["xm6"]), g(n["xb1n"]), g(p["xb1p"])])
    rows.net(6, "xp", [dr(n["xm4"], 1), dr(p["xm6"], 1), dr(p["xm8"], 1), dr(p["xm11"], 1),
                       g(n["xm3"]), g(p["xm5"]), g(n["xc1n"]), g(p["xc1p"])])
    rows.net(7, "bn", [dr(n["xb1n"], 1), dr(p["xb1p"], 1), g(n["xb2n"]), g(p["xb2p"])])
    rows.net(7, "bp", [dr(n["xc1n"], 1), dr(p["xc1p"], 1), g(n["xc2n"]), g(p["xc2p"])])
    rows.net(8, "outn", [dr(n["xb2n"], 1), dr(p["xb2p"], 1), dr(p["xr_on"], 1)], port="right")
    rows.net(9, "outp", [dr(n["xc2n"], 1), dr(p["xc2p"], 1), dr(p["xr_op"], 1)], port="right")
    rows.net(10, "clk", [g(n["xm0a"]), g(n["xm0b"])] + [g(p[k]) for k in ("xr_on", "xm7", "xm9", "xm11", "xm12",
                                                                         "xm10", "xm8", "xr_op")], port="right")
    rows.finish()
    return rows
