* clk_buf: true (clk_e) and complement (clk_o) strobe clock drivers for the byte.
*
* Function: clk_e = in (true), clk_o = not in, each driving the byte's clock load with the clk_o edge
*   matched to the clk_e edge of the same input edge. Its real load a side: eight rx_sa clock inputs of
*   the byte's rx_fe and the strobe preamp's dummy rx_sa (11.0 .. 11.3 fF each, rx_sa's figure: about
*   100 fF; the slicers before their output reset pfets were 8.9 .. 9.1 fF, 81 fF, the figures below),
*   eight des8 clock inputs (the first inverter of des8's phase buffer each, nfet 0.42 / pfet 1.0 um
*   at l = 0.15 um, the input gate area of the kit clkbuf_2, whose Liberty figure is 1.7 fF: 13 fF) and,
*   on clk_e, des_div's clkbuf_2 (2.2 fF), the byte-wide clock wire (cw_clk_e, cw_clk_o: 100 fF each,
*   estimated wire load) and the output stage's own drains (about 20 fF): about 215 fF on clk_e,
*   210 fF on clk_o.
* Topology: a phase splitter, each path one delay element and one output stage from in:
*   true path:       in -> e1 (5/10) -> clk_e (14/28)
*   complement path: in -> transmission gate (nfet 5, pfet 10, always on) -> o0 -> clk_o (14/28)
*   (nfet/pfet widths in um, l = 0.15). The transmission gate passes in without inverting and takes
*   about the delay of e1; a weak cross-coupled pair (1/2) between the complementary nodes e1 and o0
*   pulls their crossings together. A third inverter in the complement path made clk_o 31 ps late
*   (failure note on the three-stage complement).
* Ports: in (from stb_trim; e1's gate, about 22 fF, and through the transmission gate clk_o's 14/28 um
*   output stage, about 63 fF), clk_e, clk_o, vdd, vss.
* Supply: vdd 1.71 to 1.89 V. No static current; mean supply current with the 1 GHz strobe and the
*   byte's load 0.95 .. 0.98 mA at ss_125C_1v71, 0.99 .. 1.00 mA at tt_025C_1v80, 1.03 .. 1.04 mA at ff_n40C_1v89
*   (benches/blocks/stb_path.spice, schematic, codes 0..31, current_code lines: C V f = 2 * 215 fF *
*   1.8 V * 1 GHz ~ 0.77 mA).
* Node voltages: all nodes full swing 0..vdd.
*
* Sizes and why (slow corner, ss, 1.71 V, 125 C):
* - Output stages 14/28 um: C_L ~ 215 fF; R_eq of a 2/4 um inverter ~ 2.2 kOhm at ss, so 14/28 gives
*   ~ 310 Ohm and 0.69 R C ~ 47 ps; the earlier 20/40 um stages were sized for 340 fF (eight 15 fF
*   slicer clocks and eight 10 fF des8 clocks that the blocks do not have).
* - e1 5/10 um drives the 14/28 gate (~ 63 fF): fan-out ~ 4; the transmission gate's nfet 5 um and
*   pfet 10 um have about e1's resistance into the same gate.
* - Measured delays (benches/blocks/stb_path.spice, schematic, with the byte's real clock loads, code 0;
*   in rising to clk_e rising / in falling to clk_o rising): 151.4 / 138.3 ps at ss_125C_1v71,
*   120.2 / 110.2 ps at tt_025C_1v80, 89.4 / 82.9 ps at ff_n40C_1v89 (code 31: 179.1 / 169.3 ps at ss,
*   the trim's slower output edge). The complement path is about 10 ps the faster, which takes out
*   part of the preamp's duty error (see stb_buf).
* Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt clk_buf in clk_e clk_o vdd vss
* true path: two inverters
xn_e1 e1 in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_e1 e1 in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_e2 clk_e e1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xp_e2 clk_e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* complement path: an always-on transmission gate (the delay of e1) and one inverter
xn_tg in vdd o0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp_tg in vss o0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_o1 clk_o o0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xp_o1 clk_o o0 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* weak cross-coupled pair between the complementary nodes e1 and o0
xn_xe o0 e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_xe o0 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_xo e1 o0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_xo e1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load: the byte-wide clock wire to eight rx_fe, eight des8 and des_div
cw_clk_e clk_e vss 100f
* estimated wire load: the byte-wide clock wire to eight rx_fe and eight des8
cw_clk_o clk_o vss 100f
.ends clk_buf
