* des_div: the byte's word clock, clk_e / 4, one for the nine des8 of a CELSI byte lane
*
* Function
*   wclk = clk_e / 4 (250 MHz at the 1 GHz strobe), high for two strobe periods, low for two, its edges
*   taken from clk_e's falling edges. One divider serves the whole byte: the nine des8 word registers (the
*   eight data lanes and the spare) and the logic's capture flip-flops all take this wclk, so that every
*   bit's word boundary falls on the same clk_e edge and the logic has one 250 MHz clock. Its phase is set
*   by rst, from the logic (active high):
*   - rst high: asynchronous reset of all five flip-flops; wclk is held low.
*   - rst low: the release is synchronised by two flip-flops on clk_e's rising edges and a third on the
*     falling edge after them; the counter leaves its reset state on the falling edge after that, and wclk
*     rises after the falling edge that follows the 4th clk_e rising edge after rst falls (as the former
*     divider of kit cells, which counted on the rising edges: the same word boundary), then every 4th. A
*     release within a flip-flop's recovery window of a clk_e rise is taken on that edge or the next: the
*     word boundary then moves by one strobe period for all nine bits alike, and the logic's word
*     alignment takes it up.
*   Why the falling edge: des8 loads its word register on wck (wclk through two of des8's inverters)
*   between the last change of the registers that it loads, t1 after the clk_e rise that ends a word (des8's
*   strobe phase buffer and one dff_ms clock-to-q), and their next change 1 ns later. A path from clk_e's
*   rise through a divider and a buffer for the byte's 250 fF is some 0.5 to 1.2 ns of gate delay over
*   the corners, about a strobe period itself: the former divider of kit standard cells (clkbuf_2,
*   dfrtp_1, dfrbp_1, clkbuf_16), simulated with their layouts' capacitance, put wck on des8's next register
*   change at the slow corner (docs/failures/des_div-word-clock-on-the-next-edge.md). Taken from clk_e's
*   fall, half a strobe period later, the path need only match t1: its gate delay (an inverter, a
*   flip-flop's slave and three inverters, then des8's two) scales with des8's own over process, supply
*   and temperature, and wck lands about 0.55 ns into the 1 ns window at every corner.
*
* Topology (the project's static flip-flop with reset, dff_msr of cells/dff_msr.spice, and kit MOSFETs; no
*   standard cell)
*   clock phases: clk_e -> xi1 -> ckb (rises at clk_e's fall) -> xi2 -> ckt
*     flip-flops on clk_e's rise: ckp = ckt, ckn = ckb; on its fall: ckp = ckb, ckn = ckt
*   reset: rst -> xr1 -> rstb -> xr2 -> rsti (r, rb of the synchroniser)
*   synchroniser: xs1 (rise, d = vdd) -> s1 -> xs2 (rise) -> s2 -> xs3 (fall) -> run; xr3: runr = not run
*     (r, rb = runr, run of the counter: held in reset until run rises)
*   divider: 2-bit Johnson counter on the fall, xd0 (d = dv1b) -> dv0, xd1 (d = dv0) -> dv1; xo1: dv1b =
*     not dv1; states 00 10 11 01 after the release (every state of the two is on the 4-cycle); reset 00
*   output: xd1's slave node dv1s (not dv1, its port qb) -> xo2 -> w2 -> xo3 -> w3 -> xo4 -> wclk (= dv1):
*     the flip-flop's NOR output stage stays off the word clock's path
*   MOSFETs: 118 (five dff_msr of 20, nine inverters; the former divider of kit cells had 164); estimated
*     wire loads cw_ckb, cw_ckt 3 fF each, cw_wclk 60 fF.
*
* Ports (in order): clk_e rst wclk vdd vss
*   clk_e  in   strobe, 1 GHz, from clk_buf; xi1's gates (3 / 7 um): 12.3 / 16.2 / 12.2 fF (tt / ss / ff,
*               des_words' charge over an edge into this pin and des8's, less des8's 1.8 fF)
*   rst    in   the logic's reset, active high, CMOS; xr1's gates (0.42 / 1.0 um, about 1.8 fF)
*   wclk   out  the word clock: the nine des8 word-clock inputs (each its first word-phase inverter, 1.0 /
*               2.4 um, cells/des8.spice) and the logic's 72 capture flip-flops (the kit's dfxtp_1, about
*               2.0 fF a CLK pin as its extracted layout draws it, 1.8 fF in its Liberty), plus cw_wclk
*               (the byte-wide route, estimated, 60 fF): about 240 fF in all
*   vdd, vss    1.71 .. 1.89 V; nfet bodies on vss, pfet bodies on vdd
*
* Branch currents and node voltages: every net is full-swing CMOS; no static branch. Dynamic: wclk's
*   240 fF * vdd^2 * 250 MHz = 0.19 mW at tt is most of it; the clock phases at 1 GHz the rest.
*
* Sizes and the reasons for them (L = 0.15 um everywhere; one finger; ad = as = 0.29*W, pd = ps = 2*(W +
*   0.29); gate capacitance about 1.3 fF/um; a path's delay is taken from clk_e's fall)
*   - xi1 3 / 7 um: ckb carries the five flip-flops' clock gates (ckp of three, ckn of two: 14 um), xi2 and
*     cw_ckb, about 28 fF: fan-out 2.2, 54 ps at tt from a clk_e of 130 ps edges; its 10 um of gate
*     are 12 fF more on clk_e's 420 fF. xi2 1.5 / 3.6 um: ckt, the other phase, about 22 fF.
*   - dff_msr's slave drives dv1s into xo2 (1.5 / 3.6 um) alone; xo3 4 / 9.5 um and xo4 16 / 38 um make a
*     taper of fan-out 2.7, 4 and 3.4 into wclk's 240 fF (10-90 % rise 93 .. 112 ps, the des bench).
*     The three stages with the slave's TG2 and NAND (dff_msr's sizes) give clk_e's fall -> des8's wck
*     394 ps at tt; driven from the NOR's output dv1 through two stages it was 507 ps, and wck came about
*     0.7 ns into the window (a run-folder deck of this divider with the byte's word-clock load and a clk_e
*     of 130 ps edges, not kept).
*   - xr1 0.42 / 1.0 um (the pin's load), xr2 1.0 / 2.4 um into three NOR inputs (about 12 fF); xr3 and
*     xo1 0.42 / 1.0 um: the reset's and the counter's next state have a whole period.
*   - Timing against des8's word-load window: the word register must be clocked between t1 + t_su and
*     1 ns + t1 - t_h after the clk_e rise that ends a word (cells/des8.spice); with wck at clk_e's fall +
*     d, the clock comes 0.5 ns + d - t1 into the window, and d and t1 scale alike. A duty error of the
*     strobe moves clk_e's fall and the load with it: the des bench runs 112 ps of it either way.
*
* Figures (schematic, the kit's dfxtp_1 extracted where it is a load)
*   The bench des (benches/des.spice, celsi.wordload: one data bit's receiver and des8 on this divider in
*   the byte, the strobe's clocks through stb_trim and clk_buf with the byte's clock loads, wclk with its
*   whole load, the bench clock's duty 500 +- 112 ps, 88 bits of PRBS7 a run), each corner at -40 and
*   125 C (`signoff sim signoff/celsi.toml des --corner CORNER --at temp=T`; the rows take the corners'
*   own temperatures and ss at -40 C):
*                                 tt -40 C  tt 125 C  ss -40 C  ss 125 C  ff -40 C  ff 125 C
*   bits wrong of 88 (des8's words)   0         0         0         0         0         0
*   word-load setup skew             436       458       422       454       434       458     ps
*   word-load hold skew              295       282       283       265       311       289     ps
*   wclk -> dout (least .. most)  229..283  252..301  304..379  323..380  180..225  205..246  ps
*   clk_e rise -> wclk (duty +-112)  664..893  690..926  736..975  ..1000.2   608..836  643..871  ps
*   wclk rising edge, 10-90 %         92        99       110       111        79        92     ps
*   supply current                   282       305       264       281       299       334     uA
*   (the rows des_word_setup and des_word_hold: 200 ps at least; at ss 125 C one word's wclk came 0.2 ps
*   after a clk_e rise, 1000.2 ps after the one before, and the bench reads it as 0.2.) At
*   tt_025C_1v80's own 25 C, in the run of .ci/run on a clean clone of e1b6cd9: 0 of 88 bits wrong, setup
*   447 ps, hold 291 ps, wclk -> dout 240..290 ps, clk_e rise -> wclk 679..909 ps, wclk's rise 95 ps,
*   290 uA. The strobe's clocks come through the present stb_trim (code 15, setting 0).
*   benches/blocks/des_words.spice (python3 -m celsi.ngspice DECK --header HEADER, signoff's corner header;
*   des8 and this divider with the rest of the byte's word-clock load, benches/blocks/des_wclk_load.spice,
*   ideal complementary clocks of 40 ps edges, 18 PRBS7 words):
*                                          tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
*   clk_e 50 % rising -> wclk 50 % rising      771            852            710        ps
*   wclk rising edge, 10-90 %                   94            111             76        ps
*   supply current (2 Gb/s traffic)            289            281            300        uA
*   des8's word-load setup / hold skew      555 / 408      575 / 389      544 / 435     ps
*   benches/blocks/des_start.spice (the same load; rst released at five instants 80 .. 880 ps after a clk_e
*   rise, under a 10 ns supply ramp, and raised again): no failure at tt, ss or ff; wclk first rises after
*   the 4th clk_e rise after each release (774 / 853 / 711 ps after it), then every 4.00 ns, high 2.096 /
*   2.113 / 2.079 ns; wclk under rst below 13 uV, and below 94 mV while the supply ramps; held low (below
*   12 uV) after rst rises again.
*   Not run: mismatch, supply noise, layout; the transistor lane with this cell is the lane bench's.
*
.subckt des_div clk_e rst wclk vdd vss
* ---- clock phases: ckb = not clk_e (rises at clk_e's fall), ckt = not ckb
xi1n ckb clk_e vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi1p ckb clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xi2n ckt ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi2p ckt ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* estimated wire load
cw_ckb ckb vss 3f
* estimated wire load
cw_ckt ckt vss 3f
* ---- the logic's reset: rstb = not rst, rsti = not rstb
xr1n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* ---- synchroniser of the release: two flip-flops on clk_e's rise, a third on its fall; runr = not run
xs1 vdd ckt ckb rsti rstb s1 s1b vdd vss dff_msr
xs2 s1 ckt ckb rsti rstb s2 s2b vdd vss dff_msr
xs3 s2 ckb ckt rsti rstb run runb vdd vss dff_msr
xr3n runr run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3p runr run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- divide-by-4 on clk_e's fall: 2-bit Johnson counter, dv0 <- not dv1, dv1 <- dv0, reset state 00
xd0 dv1b ckb ckt runr run dv0 dv0b vdd vss dff_msr
xd1 dv0 ckb ckt runr run dv1 dv1s vdd vss dff_msr
xo1n dv1b dv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p dv1b dv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- output: dv1's slave node dv1s (not dv1) -> w2 -> w3 -> wclk (= dv1)
xo2n w2 dv1s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo2p w2 dv1s vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xo3n w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3p w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58
xo4n wclk w3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4p wclk w3 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
* estimated wire load (the byte-wide route of wclk to the nine des8 and the logic)
cw_wclk wclk vss 60f
.ends des_div
