"""rx_sr drawn: the SR latch that holds one slicer's decision (cells/rx_sr.spice).

Floor plan (kit.TwoRows): the nfets in one row over the substrate, the pfets above them in an n-well
with its n+ tie ring, a p+ substrate tie ring round both; between the rows a channel of met3 tracks,
one a net, reached from each drain and gate by a met2 wire. Sources go straight to the rings' met1
(vss below, vdd above). Each pfet stands over the nfet of its stage (the r inverter, the q driver, the
two keepers), so a stage's drains and gates meet on one met2 line. The q driver's devices are split
in two fingers (2.5 and 3 um) to keep the cell as high as the slicer's rows; the keepers are one
0.42 um finger each.
Ports (met3 track ends, labelled): s r q qb; vdd and vss on the rings' met1.
"""

from layout import kit

NAME = "rx_sr"

# columns: (nfet, pfet): name, width of a finger, fingers
COLS = [(("xir_n", 0.7, 1), ("xir_p", 2.5, 2)), (("xqn", 2.5, 2), ("xqp", 3.0, 2)),
        (("xkqn", 0.42, 1), ("xkqp", 0.42, 1)), (("xkbn", 0.42, 1), ("xkbp", 0.42, 1))]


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
    # nets on tracks 0 (lowest) .. 4
    rows.net(0, "r", [rows.gate(n["xir_n"]), rows.gate(p["xir_p"])], port="left")
    rows.net(1, "ri", [rows.drain(n["xir_n"], 1), rows.drain(p["xir_p"], 1), rows.gate(n["xqn"])])
    rows.net(2, "s", [rows.gate(p["xqp"])], port="left")
    rows.net(3, "q", [rows.drain(n["xqn"], 1), rows.drain(p["xqp"], 1), rows.drain(n["xkqn"], 1),
                      rows.drain(p["xkqp"], 1), rows.gate(n["xkbn"]), rows.gate(p["xkbp"])], port="right")
    rows.net(4, "qb", [rows.drain(n["xkbn"], 1), rows.drain(p["xkbp"], 1), rows.gate(n["xkqn"]),
                       rows.gate(p["xkqp"])], port="right")
    rows.finish()
    return rows
