"""rx_sr drawn: the SR latch that holds one slicer's decision (cells/rx_sr.spice).

Floor plan (kit.TwoRows): the nfets in one row over the substrate, the pfets above them in an n-well
with its n+ tie ring, a p+ substrate tie ring round both; between the rows a channel of met3 tracks,
one a net, reached from each drain and gate by a met2 wire. Sources go straight to the rings' met1
(vss below, vdd above). Each pfet stands over the nfet of its stage (the r inverter, the q driver, the
two keepers), so a stage's drains and gates meet on one met2 line. The q driver's devices are split
in two fingers (2.5 and 3 um) to keep the cell as high as the slicer's rows; the keepers are one
0.42 um finger each.
Tracks: 0 ri, 1 s, 2 r, 3 q, 4 qb (where the q driver's gate pads share an x, the nfet's net ri has the
lower track). Ports (met3 track ends, labelled): s r (left, level with the slicer's outn and outp) q qb
(right); vdd and vss on the rings' met1.
"""

from layout import kit

NAME = "rx_sr"

# columns: (nfet, pfet), each at its schematic size, the r inverter's pfet and the q driver in two fingers
S = kit.schematic_sizes(kit.ROOT / "cells" / "rx_sr.spice")
F = kit.fingers
COLS = [(F(S, "xir_n"), F(S, "xir_p", 2)), (F(S, "xqn", 2), F(S, "xqp", 2)),
        (F(S, "xkqn"), F(S, "xkqp")), (F(S, "xkbn"), F(S, "xkbp"))]


def draw(layout):
    rows = kit.TwoRows(layout, NAME, COLS, ntracks=5)
    n, p = rows.n, rows.p
    # sources to the rails
    rows.to_vss(n["xir_n"], [0])
    rows.to_vss(n["xqn"], [0, 2])
    rows.to_vss(n["xkqn"], [0])
    rows.to_vss(n["xkbn"], [0])
    rows.to_vdd(p["xir_p"], [0, 2])
    rows.to_vdd(p["xqp"], [0, 2])
    rows.to_vdd(p["xkqp"], [0])
    rows.to_vdd(p["xkbp"], [0])
    # nets on tracks 0 (lowest) .. 4: s and r next to each other in the order and at the pitch of the
    # slicer's outn and outp tracks, so that rx_fe joins them by straight met3 wires
    rows.net(0, "ri", [rows.drain(n["xir_n"], 1), rows.drain(p["xir_p"], 1), rows.gate(n["xqn"])])
    rows.net(1, "s", [rows.gate(p["xqp"])], port="left")
    rows.net(2, "r", [rows.gate(n["xir_n"]), rows.gate(p["xir_p"])], port="left")
    rows.net(3, "q", [rows.drain(n["xqn"], 1), rows.drain(p["xqp"], 1), rows.drain(n["xkqn"], 1),
                      rows.drain(p["xkqp"], 1), rows.gate(n["xkbn"]), rows.gate(p["xkbp"])], port="right")
    rows.net(4, "qb", [rows.drain(n["xkbn"], 1), rows.drain(p["xkbp"], 1), rows.gate(n["xkqn"]),
                       rows.gate(p["xkqp"])], port="right")
    rows.finish()
    return rows
