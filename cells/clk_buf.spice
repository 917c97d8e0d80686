* clk_buf: true (clk_e) and complement (clk_o) strobe clock drivers for the byte.
*
* Function: clk_e = in (true), clk_o = not in, each driving the byte's clock load with the clk_o edge
*   matched to the clk_e edge of the same input edge. Its real load a side: nine rx_fe clock pins (the
*   eight data bits' and the strobe's receiver, the same drawn cell, whose slicers are the strobe's
*   dummies), each one rx_sa clock input (18.4 .. 18.6 fF, rx_sa's header) and that pin's wiring inside
*   the drawn rx_fe (13.1 fF, its extraction: `signoff extract signoff/rx_fe.toml rx_fe`; the hand sum
*   below counted the strobe's dummy as a schematic rx_sa, 18.5 fF, before the strobe's receiver was
*   drawn, 13 fF less than now), eight des8 clock inputs (the first inverter of des8's phase buffer each,
*   nfet 0.42 / pfet 1.0 um at l = 0.15 um, the input gate area of the kit clkbuf_2, whose Liberty figure
*   is 1.7 fF: 13 fF) and, on clk_e, des_div's clkbuf_2 (2.2 fF), the byte-wide clock wire (cw_clk_e,
*   cw_clk_o: 100 fF each, estimated wire load) and the output stage's own drains (about 30 fF): about
*   420 fF on clk_e, 415 fF on clk_o. (Before the front end was drawn and its slicer resized, the load
*   was about 215 fF a side: eight 11 fF slicer clocks and no wiring inside rx_fe.)
* Topology: a phase splitter, each path one delay element and one output stage from in:
*   true path:       in -> e1 (8/16) -> clk_e (22/44)
*   complement path: in -> transmission gate (nfet 8, pfet 16, always on) -> o0 -> clk_o (22/44)
*   (nfet/pfet widths in um, l = 0.15). The transmission gate passes in without inverting and takes
*   about the delay of e1; a weak cross-coupled pair (1.5/3) between the complementary nodes e1 and o0
*   pulls their crossings together. A third inverter in the complement path made clk_o 31 ps late
*   (failure note on the three-stage complement).
* Ports: in (from stb_trim; e1's gate, about 35 fF, and through the transmission gate clk_o's 22/44 um
*   output stage, about 100 fF), clk_e, clk_o, vdd, vss.
* Supply: vdd 1.71 to 1.89 V. No static current; mean supply current with the 1 GHz strobe and the
*   byte's load about C V f = 2 * 420 fF * 1.8 V * 1 GHz ~ 1.5 mA (hand figure; the lane's energy row
*   counts it); measured 1.41 .. 1.54 mA over the corners (see Delays below).
* Node voltages: all nodes full swing 0..vdd.
*
* Sizes and why (slow corner, ss, 1.71 V, 125 C):
* - Output stages 22/44 um: C_L ~ 420 fF (the drawn front end's clock wiring and the slicer resized for
*   it); R_eq of a 2/4 um inverter ~ 2.2 kOhm at ss, so 22/44 gives ~ 200 Ohm and 0.69 R C ~ 58 ps. The
*   14/28 um stages, sized for the 215 fF of the schematic, gave clk_e a 10 .. 90 % rise of 178 ps (tt)
*   and 206 ps (ss) at rx_fe's pin at trim code 31 under the present load; 22/44 gives 121 / 143 ps, and
*   the drawn front end's decision time 249.1 -> 243.5 ps (tt) and 338.2 -> 330.4 ps (ss) (the decide
*   bench on the extracted rx_fe, `signoff sim signoff/rx_fe.toml decide --corner CORNER`). Those edge
*   figures are from the five-bit trim, whose 6/12 um out stage drove in; they were not rerun with the
*   ranged trim's 12/24 um out stage (a faster edge into e1 and the transmission gate).
* - e1 8/16 um drives the 22/44 gate (~ 100 fF): fan-out ~ 3.5; the transmission gate's nfet 8 um and
*   pfet 16 um have about e1's resistance into the same gate; the cross-coupled pair scaled with them.
* - Delays with the present stages and load, driven by stb_trim's 12/24 um out stage
*   (benches/blocks/stb_path.spice, schematic, setting 0, codes 0 and 31 in a design run of the deck with
*   its run list cut to them; in rising to clk_e rising / in falling to clk_o rising, from the deck's
*   path_e, path_o, buf_* and trim_* figures): 139.1 / 127.0 ps at ss_125C_1v71 (code 31: 173.8 /
*   173.5 ps), 111.3 / 101.8 ps at tt_025C_1v80 (134.5 / 130.4 ps), 82.8 / 75.5 ps at ff_n40C_1v89
*   (94.5 / 93.0 ps). The complement path is 7 to 12 ps the faster at code 0, which takes out part of the
*   preamp's duty error (see stb_buf). Mean supply current with the byte's load, the same runs: 1.41 /
*   1.43 mA at ss (codes 0 / 31), 1.45 / 1.48 mA at tt, 1.51 / 1.54 mA at ff.
* Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt clk_buf in clk_e clk_o vdd vss
* true path: two inverters
xn_e1 e1 in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_e1 e1 in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_e2 clk_e e1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
xp_e2 clk_e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
* complement path: an always-on transmission gate (the delay of e1) and one inverter
xn_tg in vdd o0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_tg in vss o0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_o1 clk_o o0 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
xp_o1 clk_o o0 vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
* weak cross-coupled pair between the complementary nodes e1 and o0
xn_xe o0 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_xe o0 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_xo e1 o0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_xo e1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire load: the byte-wide clock wire to eight rx_fe, eight des8 and des_div
cw_clk_e clk_e vss 100f
* estimated wire load: the byte-wide clock wire to eight rx_fe and eight des8
cw_clk_o clk_o vss 100f
.ends clk_buf
