* rx_sr: NAND SR latch that holds a slicer's decision for a strobe period
*
* Function
*   Active-low set and reset (lane plan, section Receiver): s low sets q = 1, r low resets q = 0,
*   both high (the slicer in reset) hold. In rx_fe, s = the slicer's outn and r = its outp, so
*   q = 1 when the pad was above vref at the clock edge. The slicer's outputs are never both low.
*
* Topology
*   Two cross-coupled two-input NAND gates: q = nand(s, qb), qb = nand(r, q).
*   In each NAND the latch input (s or r) drives the lower nfet of the series pair (source on vss)
*   and the feedback drives the upper one. The lower nfet's channel is formed whenever its gate is
*   high, whatever the latch holds, so the slicer's two outputs see the same load in either latch
*   state (see the failure note on a state-dependent load, rx_sr).
*
* Ports (order of the block list): s r q qb vdd vss
*   s, r   from rx_sa's outn and outp; input load about 5 fF each (2 um pfet + 2 um nfet gate).
*   q      to the deserialiser's first flop (a dff_st d input, 1.4 fF; the benches below load it with a
*          dff_st d input, as des8 has it) and its route;
*          qb is the complement, loaded only by the latch.
*   vdd    1.71 .. 1.89 V; vss ground. No static current.
*
* Sizes and the reason for each
*   Input-driven devices (xq1p, xq2n, xb1p, xb2n): w = 2 um, l = 0.15 um. q falls in two stages
*        (r low -> qb rises -> q falls through two series nfets), so the pull-down stacks are 2 um
*        (about 1.5 kohm in series at tt) into about 20 fF on q (own drains, dff_st d, 3 fF here and
*        rx_fe's 10 fF route): 2.2 * 1.5k * 20 fF = 66 ps a stage. With 1 um devices the fall of q
*        took 314 ps after clk at ss (benches/blocks/rx_sa_tb.spice), too close to the
*        deserialiser's sampling 500 ps after clk.
*   Feedback pfets (xq2p, xb2p): w = 1 um: they only hold the high level.
*   Junction areas (lane plan): one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
*   cw_q, cw_qb: estimated wire load inside the latch, 3 fF on q, 1 fF on qb.
*
* Measured (benches/blocks/rx_sa_tb.spice, slicer input +-10 mV, q loaded by a dff_st d and 10 fF)
*   clk -> q 50%, rise / fall: 243 / 259 ps (tt), 298 / 345 ps (ss), 199 / 204 ps (ff), q starting
*   at 0 (.ic); the earlier bench (q free at the operating point, a kit dfxtp_1 D input as the load)
*   read 142 / 258, 166 / 343, 172 / 204 ps.
*   In the front end, with the preamp's full swing at the slicer, clk -> q is 142 .. 162 ps (tt),
*   182 .. 220 ps (ss) and 113 .. 122 ps (ff) (benches/blocks/rx_fe_tb.spice).

.subckt rx_sr s r q qb vdd vss
* input inverters: si = not s, ri = not r (the active-high copies for the pull-downs)
xis_n si s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis_p si s vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir_n ri r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xir_p ri r vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* q's driver: pull-up from s, pull-down from ri
xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqn q ri vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* qb's driver: pull-up from r, pull-down from si
xbp qb r vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbn qb si vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* keeper: two minimum inverters, q -> qb and qb -> q (holds q while s and r are both high)
xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load
cw_q q vss 3f
* estimated wire load
cw_qb qb vss 1f
.ends rx_sr
