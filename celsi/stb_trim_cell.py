"""Writes cells/stb_trim.spice, the strobe delay trim with its 2-bit range setting.

    python3 -m celsi.stb_trim_cell > cells/stb_trim.spice

The cell's header text (HEADER) and its devices come from this one file; the cell says that it is
generated. The sizes are the design's parameters below (see the header for the reasons).
"""

import math
import sys

CA = 2.0      # fF/um^2, sky130_fd_pr__cap_mim_m3_1 area capacitance, nominal
DW = 0.15     # um, its edge term, nominal: C = CA (w + DW)^2 for a square of side w
MIM_MIN = 1.0  # um, least side used here
SW_PER_FF = 0.125  # um of nfet per fF of MIM (the five-bit trim's rule: t4 3.52 um for 28.1 fF nominal)
SW_MIN = 0.42      # um, the kit's least nfet width


# The five-bit trim's sides (um) a 3/6 node, bits t0..t4
BASE_SIDE = {0: 1.05, 1: 1.167, 2: 1.715, 3: 2.5, 4: 3.6}
BASE_SCALE = 1.33   # the short chain's loads against the five-bit trim's
OUT_SCALE = 4.0     # out's driver (12/24 um) and loads against a 3/6 node's
A5_SCALE = 1.5      # a5's driver (4.5/9 um) and loads
# short chain nodes and their drive (x 3/6 um); a4, a5 and out are shared with the long chain
SHORT = (("a1", 1.0), ("a2", 1.0), ("a3", 1.0), ("a4", 1.0), ("a5", A5_SCALE), ("out", OUT_SCALE))
T0_NODES = ("a3", "a4", "a5", "out")
# long chain's loaded nodes and their drive
LONG = (("l2", 0.67), ("l3", 1.0), ("l4", 1.0), ("l5", 1.0))
L1_FRACTION = 0.62  # bits t1..t4 a long node (code only), of the base bit's 3/6-node capacitance x 2/3
L2_FRACTION = 3.0   # each bit a long node (gated code u = t and s1), the same measure
COARSE_FF = 29.0    # coarse load a long node (gate s0), fF nominal


def cap(side):
    return CA * (side + DW) ** 2


def side_for(c_ff):
    return math.sqrt(c_ff / CA) - DW


def fet(kind, name, d, g, s, w):
    w = round(max(SW_MIN, w), 3)
    a = round(0.29 * w, 4)
    p = round(2 * (w + 0.29), 3)
    body = "vss" if kind == "n" else "vdd"
    return f"{name} {d} {g} {s} {body} sky130_fd_pr__{kind}fet_01v8 w={w} l=0.15 ad={a} as={a} pd={p} ps={p}"


def inverter(name, out, inp, x):
    return [fet("n", f"xn{name}", out, inp, "vss", 3 * x), fet("p", f"xp{name}", out, inp, "vdd", 6 * x)]


def nand2(name, out, a, b, x, xpb):
    """NAND2 with a 3x/6x inverter's drive from input a: two 6x nfets in series (a's on top), a's pfet
    6x, b's pfet 6 xpb (b a static enable where xpb is small)."""
    mid = f"m{name}"
    return [fet("n", f"xna{name}", out, a, mid, 6 * x), fet("n", f"xnb{name}", mid, b, "vss", 6 * x),
            fet("p", f"xpa{name}", out, a, "vdd", 6 * x), fet("p", f"xpb{name}", out, b, "vdd", 6 * xpb)]


def mim(name, top, bottom, c_ff):
    side = round(side_for(c_ff), 3)
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"


def switched(name, node, c_ff, gates):
    """A MIM from node to a bottom plate that a series of nfets (gates, top first) ties to vss."""
    lines = [mim(f"xc_{name}", node, f"p_{name}", c_ff)]
    w = SW_PER_FF * c_ff
    here = f"p_{name}"
    for k, gate in enumerate(gates):
        below = "vss" if k == len(gates) - 1 else f"q{k}_{name}"
        lines.append(fet("n", f"xs{k}_{name}", here, gate, below, w))
        here = below
    return lines


def spread(total_ff, nodes):
    """Split total_ff over as many of nodes as keep each MIM at MIM_MIN or more, spread along them."""
    if total_ff <= 0:
        return []
    n = max(1, min(len(nodes), int(total_ff // cap(MIM_MIN))))
    chosen = list(nodes) if n == len(nodes) else [nodes[round((i + 0.5) * len(nodes) / n - 0.5)] for i in range(n)]
    return [(node, total_ff / n) for node in chosen]


def devices():
    lines = ["* setting decode: en_s = nor(s0, s1) selects the short chain, en_l its complement the long one"]
    lines += [fet("p", "xpd1", "md", "s0", "vdd", 0.84), fet("p", "xpd2", "en_s", "s1", "md", 0.84),
              fet("n", "xnd1", "en_s", "s0", "vss", 0.42), fet("n", "xnd2", "en_s", "s1", "vss", 0.42)]
    lines += inverter("_enl", "en_l", "en_s", 0.14)
    lines += ["* gated code for the long chain's larger range: u<bit> = t<bit> and s1"]
    for bit in range(5):
        lines += [fet("p", f"xpu{bit}a", f"ub{bit}", f"t{bit}", "vdd", 0.42), fet("p", f"xpu{bit}b", f"ub{bit}", "s1", "vdd", 0.42),
                  fet("n", f"xnu{bit}a", f"ub{bit}", f"t{bit}", f"mu{bit}", 0.42), fet("n", f"xnu{bit}b", f"mu{bit}", "s1", "vss", 0.42)]
        lines += inverter(f"_u{bit}", f"u{bit}", f"ub{bit}", 0.14)
    lines += ["* short chain (setting 0): a1, a2, a3 = nand(a2, en_s); a4 = nand(a3, l5) merges the long chain"]
    lines += inverter("1", "a1", "in", 1.0) + inverter("2", "a2", "a1", 1.0)
    lines += nand2("3", "a3", "a2", "en_s", 1.0, 0.07) + nand2("4", "a4", "a3", "l5", 1.0, 1.0)
    lines += ["* shared tail: a5 and out"]
    lines += inverter("5", "a5", "a4", A5_SCALE) + inverter("6", "out", "a5", OUT_SCALE)
    lines += ["* long chain (settings 1 to 3): l1 = nand(in, en_l), l2 .. l4, l5 = nand(l4, en_l) into a4"]
    lines += nand2("l1", "l1", "in", "en_l", 0.33, 0.07)
    lines += inverter("l2", "l2", "l1", LONG[0][1]) + inverter("l3", "l3", "l2", 1.0) + inverter("l4", "l4", "l3", 1.0)
    lines += nand2("l5", "l5", "l4", "en_l", 1.0, 0.07)
    lines.append("* short chain and shared loads (code only)")
    for bit in range(5):
        unit = cap(BASE_SIDE[bit]) * BASE_SCALE
        for node, x in SHORT:
            if bit == 0 and node not in T0_NODES:
                continue
            c = unit * (1.0 if (bit == 0 and node == "out") else x)
            lines += switched(f"b_{node}_t{bit}", node, c, [f"t{bit}"])
    lines.append("* long chain loads: L1 (code only), L2 (code and s1)")
    for bit in range(5):
        unit = cap(BASE_SIDE[bit])
        share = 4.0 / 6.0 if bit > 0 else 0.75
        nodes = [n for n, _ in LONG]
        for bank, frac, gates in (("l1", L1_FRACTION if bit > 0 else 0.0, [f"t{bit}"]), ("l2", L2_FRACTION, [f"u{bit}"])):
            for node, c in spread(frac * unit * share * len(nodes), nodes):
                x = dict(LONG)[node]
                lines += switched(f"{bank}_{node}_t{bit}", node, c * x / (sum(dict(LONG).values()) / len(nodes)), gates)
    lines.append("* coarse loads (gate s0: settings 1 and 3)")
    for node, x in LONG:
        lines += switched(f"c_{node}", node, COARSE_FF * x, ["s0"])
    lines.append("* estimated wire load")
    lines.append("cw_out out vss 5f")
    return lines


HEADER = """* stb_trim: 5-bit switched-load strobe delay (t0 the LSB) with a 2-bit range setting (s1 s0), non-inverting.
* Generated by celsi/stb_trim_cell.py (python3 -m celsi.stb_trim_cell > cells/stb_trim.spice): edit that file.
*
* Function: out follows in after a delay set by the code t4..t0 and the setting s1 s0 (CMOS levels from the
*   register block); at each setting the delay grows with the code. Settings, in the order that the
*   training tries them (it starts at 0 and moves on while its window touches code 0 or 31):
*     0: the short chain (six loaded nodes, the five-bit trim's loads x 1.33): the typical corner's
*     1: the long chain with its coarse loads (one UI later at the slow corner): the slow corner's
*     2: the long chain with its larger-range bank and no coarse loads: the fast corner's
*     3: the long chain with both (the latest of all; no corner's own)
@@FIGURES@@
* Topology: two chains that merge at a4 and share a4, a5 and out.
*   short chain: in -> a1 -> a2 -> a3 = nand(a2, en_s) -> a4 (3/6 um inverters, the NAND2 with a 3/6
*     inverter's drive from its chain input, its enable pfet 0.42 um);
*   long chain:  in -> l1 = nand(in, en_l) (1/2 um drive) -> l2 (2/4) -> l3 -> l4 (3/6) ->
*     l5 = nand(l4, en_l) -> a4;
*   merge and tail: a4 = nand(a3, l5) -> a5 (4.5/9 um) -> out (12/24 um, to clk_buf's input).
*   The chain that is not selected holds its input to a4 high (its NAND's enable low), so a4 follows the
*   other. Decode (inside, minimum size): en_s = nor(s0, s1), en_l = not en_s; u<bit> = t<bit> and s1.
*   Loads, each a kit MIM (sky130_fd_pr__cap_mim_m3_1) whose bottom plate one nfet ties to vss:
*     base (gate t<bit>): the five-bit trim's units x 1.33 on a1 .. a4 (t1 .. t4) and a3, a4 (t0); on a5
*       and out scaled with their drive (x 1.5, x 4), t0's unit on out at 1.33 of the 3/6 side;
*     L1 (gate t<bit>, bits t1 .. t4): 0.62 x 2/3 of a 3/6 node's unit a long node, scaled with each
*       long node's drive (l2 at 2/3 of l3 .. l5);
*     L2 (gate u<bit>, settings 2 and 3): 3.0 x 2/3 of a 3/6 node's unit a long node (t0 at 3/4);
*     coarse (gate s0, settings 1 and 3): 29 fF a long node (l2 19 fF).
* Ports: in (from stb_buf: a1's 3/6 um gate and l1's 1/2 um NAND input, about 20 fF), t0 .. t4 (code, t0
*   the LSB; the switches' and the gated-code NANDs' gates), out (to clk_buf: e1's gate and, through
*   its transmission gate, clk_o's 22/44 um output stage, about 135 fF), s0 s1 (the setting, s0 the
*   LSB; minimum gates), vdd, vss.
* Supply: vdd 1.71 to 1.89 V. No static current.
* Node voltages: the selected chain's nodes full swing 0..vdd at the settings that keep the clock (see
*   above); the other chain's NAND node held at vdd; switch drains p_* at vss when on.
*
* Sizes and why:
* - Corner tracking: the inverters are 1.7 times faster at ff than at ss and the MIM units 1.3 to 1.7
*   times smaller, so one load set gives about half the range at ff that it gives at ss; and the
*   strobe-only stages take about 610 ps at ss before code 0 (the eye's centre about 709 ps after the
*   preamp's crossing) and 350 ps at ff (734 ps). One setting a corner: the typical corner's range on the
*   short chain (x 1.33), the slow corner's one UI later on the long chain's coarse loads (+359 ps at
*   ss code 0), the fast corner's on the long chain's larger bank (about x 2 at ff) with the long chain's two
*   extra stages as its fixed delay (+98.5 ps at ff code 0, which centres its window).
* - No range bank on the short chain: a switched load adds its switch's junction at every code where
*   it is off, and a bank of series switches on the six nodes added 21 ps at tt's code 0, the select 28
*   ps more (failure note on the range bank's off-state load). The short chain's loads are one set
*   scaled, and the tail is tapered (a5 4.5/9, out 12/24, their loads scaled with the drive): out drives
*   clk_buf's 135 fF at a fan-out of about 2.5 in place of 5 (37 ps less at tt, the same note).
* - The long chain's larger bank switches through gated code bits, single nfets of the one-switch width:
*   series setting switches loaded the slow corner's setting at its top codes (failure note on the
*   series switch's mid node). t0 has no load on the long chain: at the least MIM side it weighed 1.5
*   LSB there (failure note on the long chain's LSB weight).
* - Switches: 0.125 um of nfet per fF of MIM (nominal), at least 0.42 um (the five-bit trim's rule: R_on C
*   about 37 ps at ss against node edges of 100 .. 250 ps).
* - MIM sides from C = 2.0 fF/um^2 (w + 0.15 um)^2 (nominal), at least 1 um.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), one finger each.
"""


# Figures of the cell as generated, from the trim bench's runs (the header's figures block)
FIGURES = """* Figures (schematic; the trim bench's parts, `signoff sim signoff/celsi.toml trim --corner CORNER`,
*   benches/trim.spice: the real stb_buf behind the real rx_preamp and line, loaded by the real clk_buf
*   with the byte's clock loads). trim: in to out at 50 % of vdd, rising edge; S: the strobe-only stages,
*   the preamp's rising zero crossing to clk_e's rising 50 % point (stb_buf, stb_trim, clk_buf); steps
*   between neighbouring codes; "lost": out stops toggling (the trim bench prints the code as lost).
*   corner        setting  trim(0)  range  step_max  reversals  S(0)   S(2)   S(29)   S(31)  (ps)
*   ss_125C_1v71  0        343.2    577.9  22.9      0          587.7  630.6  1176.2  1201.2
*                 1        700.1    451.4  18.0      0          946.7  981.1  1402.0  1431.5
*                 2        526.2    lost from code 21 (673.5 ps over codes 0..20)   772.3  852.0
*                 3        700.1    lost from code 15 (433.2 ps over codes 0..14)   946.7  1029.9
*   tt_025C_1v80  0        266.0    442.7  18.4      0          463.6  494.7   900.8   928.0
*                 1 .. 3   not run at tt (the bench's time; see below)
*   ff_n40C_1v89  0        195.2    288.5  18.5      0          343.8  362.2   625.8   643.4
*                 1        372.4    214.8  13.5      0          522.3  535.6   733.9   747.8
*                 2        293.8    548.3  24.0      0          442.3  476.9   969.3  1004.6
*                 3        372.4    522.1 over codes 0..30, 23.9, 0     522.3  554.8  1045.3  (code 31 not run)
*   The rows trim_step, trim_range and trim_monotonic are judged at ss_125C_1v71 on setting 1, the
*   slow corner's (celsi.trim.TRAINED_AT_SLOW). ss and ff from runs of the bench with its parts two at a
*   time (CELSI_TRIM_WORKERS=2 at ff, 1 at ss), which signoff stopped at its 30-minute limit after the
*   lines above (their part logs), and a run with CELSI_TRIM_WORKERS=2 at ss that gave the same lines
*   and whose command failed on the ngspice errors of the lost codes' measures (benches/trim.spice now
*   measures a hop only where its node crosses, so that a lost code prints as lost without an error);
*   tt setting 0 from its part's deck of the bench, run alone. The five-bit trim's runs before it:
*   ss 309 ps at code 0, range 505 ps, steps 12.1 .. 17.3 ps; tt 240, 356; ff 186, 241.
*   Against the eye centres of the strobe's targets (S* about 709 / 719 / 734 ps after the preamp's
*   crossing at ss / tt / ff, the passing window about 300 / 350 / 380 ps wide at the training's extreme
*   Vref levels, to lie inside codes 2..29), at each corner's own setting:
*     ss setting 1 (one UI later, S* about 1209 ps): S(2) 981.1 <= 1059 (78 ps to spare), S(29) 1402.0
*       >= 1359 (43 ps); setting 0 before it touches code 0 (S(0) 587.7 against the window's 559 ps
*       start) and code 31 (S(31) 1201.2 against the next window's 1359 ps end).
*     tt setting 0: S(2) 494.7 <= 544 (49 ps), S(29) 900.8 >= 894 (7 ps: short of the +-25 ps that the
*       targets are good to; a base scale of about 1.45 in place of 1.33 would share it about evenly,
*       not run); no setting before it.
*     ff setting 2: S(2) 476.9 <= 544 (67 ps), S(29) 969.3 >= 924 (45 ps); settings 0 and 1 before it
*       touch code 31 (S(31) 643.4 and 747.8 against the window's 924 ps end). The windows one UI
*       before and after (ending 424 ps, starting 1044 ps) lie outside S(0) .. S(31), 18 and 39 ps clear.
*   Not met: the long chain's larger range (settings 2 and 3) loses the clock at the slow corner's top
*   codes (ss: setting 2 from code 21, setting 3 from code 15; tt not run): its loads sit on four long nodes, and the range that the fast corner needs
*   is 2.1 times as large at ss (failure note on the long range at the slow corner).
"""


def main():
    sys.stdout.write(HEADER.replace("@@FIGURES@@\n", FIGURES))
    sys.stdout.write(".subckt stb_trim in t0 t1 t2 t3 t4 out s0 s1 vdd vss\n")
    sys.stdout.write("\n".join(devices()) + "\n")
    sys.stdout.write(".ends stb_trim\n")


if __name__ == "__main__":
    main()
