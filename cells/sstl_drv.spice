* sstl_drv: SSTL_2-style single-ended line driver carried to 1.8 V, 300 ohm source, non-inverting
*
* Function
*   Drives one interposer line terminated at the far end by 100 ohm to VTT = VDD/2 (rx_term). A
*   full-swing CMOS input (ser8's out, or ser_mux4's out in the strobe replica) sets the pad high
*   (in = 1) or low (in = 0). Source impedance about 300 ohm at both levels, so that into 100 ohm the
*   pad swings VTT +- (VDD/2) * 100/(300 + 100) = VTT +- 225 mV (450 mVpp at 1.8 V).
*   Output stage after "Design and Analysis of SSTL_2 I/O Buffer for DDR Applications", chapter 3,
*   section 3.2.1 (a taper buffer into a push-pull CMOS output buffer behind a series stub
*   resistance); no level converter (one 1.8 V supply) and no output enable.
*
* Topology
*   in -> inverter i1 -> i2 -> i3 (tapered pre-driver) -> node g (gates of both legs) ->
*   pull-up leg mp (pfet, drain dp) behind rp, pull-down leg mn (nfet, drain dn) behind rn;
*   rp and rn are kit res_high_po resistors joined at pad. Four inversions: non-inverting.
*   Each leg has its own series resistor, so the current that flows while both legs conduct during
*   an edge is bounded by VDD / (rp + rn) = 1.8 V / 557 ohm = 3.2 mA; one resistor shared behind
*   the legs would let VDD / (Ron_p + Ron_n) = 1.8 V / 44 ohm = 41 mA shoot through on each edge.
*
* Ports (order of the block list): in pad vdd vss
*   in   CMOS input, 0..VDD. Load: the gates of i1 (Wn 2 um, Wp 5 um, L 0.15 um), 8.5 fF at in = 0,
*        6.4 fF at in = VDD (AC, 1 GHz), 8.7 fF effective over a full-swing edge (Q / VDD).
*   pad  line output to ubump_pad and the line; carries the estimated wire load cw_pad.
*   vdd  1.71 .. 1.89 V; vss ground. nfet bodies on vss, pfet bodies on vdd, resistor bodies on vss.
*
* Operating point (typical corner, 100 ohm to VTT = 0.9 V at the pad, DC)
*   in = 1: mp on, pad = 0.9 + 0.9 * 100/400 = 1.125 V; 2.25 mA from vdd through mp and rp;
*           dp = 1.80 - 2.25 mA * 25 ohm = 1.74 V. mn off; dn follows pad through rn.
*   in = 0: mn on, pad = 0.675 V; 2.25 mA into vss through rn and mn; dn = 2.25 mA * 19 ohm = 42 mV.
*   VDD current: 2.25 mA while high, leakage while low, plus the pre-driver's switching current
*   (about C * VDD * f = 0.3 pF * 1.8 V * 1 GHz = 0.5 mA at 1010). Into the bench line at 2 Gb/s
*   PRBS7 the average is 1.5 mA (drv_link bench).
*
* Sizes and the reason for each
*   Source = Ron (leg, triode) + R (res_high_po with its head). Ron is kept at 6..8 % of the 300
*   ohm so that its spread over corners moves the source by only a few percent. Triode Ron per
*   width, measured at Vgs = VDD, Vds = 50 mV on single kit devices at L = 0.15 um:
*        nfet: 780 ohm*um (tt, 1.80 V, 25 C), 1140 (ss, 1.71 V, 125 C), 515 (ff, 1.89 V, -40 C)
*        pfet: 3400 ohm*um (tt), 4030 (ss), 2870 (ff)
*   mp: W = 3400 / 25 = 136 -> 135 um (24 fingers of 5.625 um): Ron_p = 25 (tt), 30 (ss), 21 (ff) ohm.
*   mn: W = 42 um (8 fingers of 5.25 um): Ron_n = 19 (tt), 27 (ss), 12 (ff) ohm. The nfet is made
*        wider than its tt share alone asks (780 / 25 = 31 um), because its Ron rises 46 % from tt
*        to ss against the pfet's 18 %; rn takes the difference at tt (see the failure note
*        "sstl_drv: pull-down impedance high at the slow corner").
*   Slow-corner headroom: the legs stay in triode, Vds = 2.1 mA * 30 ohm = 63 mV (mp) and
*        2.1 mA * 27 ohm = 57 mV (mn), against Vgs - Vt = 1.71 - 0.55 = 1.16 V, so Ron is nearly
*        linear over the swing and the two levels keep their symmetry around VTT.
*   rp, rn: res_high_po, w = 5.73 um (the widest kit width: the head's share is smallest and the
*        current density, 2.25 mA / 5.73 um = 0.39 mA/um, lowest).
*        R = Rhead + Rsh * (l + 0.247) / weff, Rhead = 345.8 / (weff + 0.156) = 58.7 ohm,
*        Rsh = 325 ohm/sq, weff = 5.74 um:
*        rp: 300 - 25 = 275 ohm -> l = (275 - 58.7) * 5.74 / 325 - 0.247 = 3.57 um.
*        rn: 300 - 19 = 281 -> 282 ohm -> l = (282 - 58.7) * 5.74 / 325 - 0.247 = 3.70 um.
*        The body's temperature coefficient (+0.51e-3 /K) moves rp, rn by +4.7 % at 125 C and
*        -2 % at -40 C; rx_term is of the same resistor and width, so the divider 100 / (300 + 100),
*        and with it the swing, tracks temperature.
*   Pre-driver taper: the leg gates load g with about (42 + 135) um * 1.7 fF/um = 300 fF. From an
*        input of 7 um (i1) the stages step 7 -> 21 -> 63 -> 177 um of gate, a fan-out of 3.0, 3.0
*        and 2.8; pfet/nfet = 2.5 in i1..i3. A wider pre-driver tried (i1 10.5 um, 13 fF in; i2 28,
*        i3 70 um) cut the driver's own delay by 10 ps but added as much to the stage that drives
*        in (bench inverters), so the small input was kept.
*   Junction areas (lane plan, section "Supplies and devices"): one finger of width W:
*        ad = as = 0.29*W, pd = ps = 2*(W + 0.29); nf fingers of width Wf: ad = as =
*        0.29*Wf*(nf/2 + 1), pd = ps = 2*(Wf + 0.29)*(nf/2 + 1), rounded to 0.01.
*   cw_pad: estimated wire load of the route from the driver to its bump, 10 fF.
*
* Measured by the blocks bench (python3 -m celsi.blocks, run by
* `signoff sim signoff/celsi.toml blocks --corner CORNER` at each corner), schematic, on signoff's
* corner header: typical passives at tt, resistors and capacitors high at ss, low at ff
* (deck benches/model/drv_static.spice: DC load lines at 100 and 50 ohm to vtt, input charge Q / VDD)
*                           tt 25 C 1.80 V   ss 125 C 1.71 V   ff -40 C 1.89 V
*   source, in high (ohm)        300.8            357.5             252.8
*   source, in low (ohm)         301.3            364.0             248.9
*   input, Q / VDD (fF)          8.66             8.74              8.71
*   The source follows the resistor's corner and temperature (+19 % at ss, -16 % at ff); rx_term
*   is the same resistor and moves with it, so the pad's settled swing moves less: 423, 396
*   and 449 mV (benches/model/link_steps.spice, same runs).
* Measured by benches/blocks/drv_link.spice (typical passives at every corner; not rerun):
*   in -> g, rise/fall of pad (ps)  141/147        184/183           107/118
*   Each edge of g couples through the legs' gate-drain capacitance to the pad: a pre-shoot of
*   about 10 mV at the far end, opposite to the coming edge and just before it.
*
* Not in this cell: ESD and pad capacitance (ubump_pad), termination (rx_term).

.subckt sstl_drv in pad vdd vss
* pre-driver stage 1: Wn 2 um, Wp 5 um (one finger each)
xi1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pre-driver stage 2: Wn 6 um (2 x 3 um), Wp 15 um (4 x 3.75 um)
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=3.26 as=3.26 pd=24.24 ps=24.24
* pre-driver stage 3: Wn 18 um (4 x 4.5 um), Wp 45 um (10 x 4.5 um)
xi3n g n2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=3.92 as=3.92 pd=28.74 ps=28.74
xi3p g n2 vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=7.83 as=7.83 pd=57.48 ps=57.48
* output legs: mn 42 um (8 x 5.25 um), mp 135 um (24 x 5.625 um)
xmn dn g vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=8 ad=7.61 as=7.61 pd=55.4 ps=55.4
xmp dp g vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=0.15 nf=24 ad=21.21 as=21.21 pd=153.79 ps=153.79
* series resistors, 275 ohm each with the head
xrp dp pad vss sky130_fd_pr__res_high_po w=5.73 l=3.57
xrn dn pad vss sky130_fd_pr__res_high_po w=5.73 l=3.70
* estimated wire load
cw_pad pad vss 10f
.ends sstl_drv
