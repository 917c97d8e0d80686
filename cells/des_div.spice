* des_div: the byte's word clock, clk_e / 4, one for the eight des8 of a CELSI lane
*
* Function
*   wclk = clk_e / 4 (250 MHz at the 1 GHz strobe), 50 % duty: high for two clk_e periods, low for two.
*   One divider serves the whole byte: the eight des8 word registers and the logic's capture flops all
*   take this wclk, so that every bit's word boundary falls on the same clk_e edge and the logic has one
*   250 MHz clock. Its phase is set by rst, from the logic (active high):
*   - rst high: asynchronous reset of all four flip-flops; wclk is held low.
*   - rst low: the release is synchronised to clk_e by two flip-flops (synchronous release); the
*     divider leaves its reset state on the 2nd clk_e rising edge after rst falls (that edge and
*     the next take the two synchronising flops' outputs high), counts from the 3rd, and wclk rises
*     after the 4th, then after every 4th clk_e rising edge. A release within a flip-flop's recovery
*     window of a clk_e edge is taken on that edge or the next: the word boundary then moves by one
*     strobe period for all eight bits alike, and the logic's word alignment takes it up.
*
* Topology (the kit's static sky130_fd_sc_hd flip-flops, not the dynamic dff_tspc: their nodes are held by
*   feedback while clk_e stops, in either level)
*   clk_e -> clkbuf_2 -> ckd (the four flip-flop clocks)
*   rst -> inv_1 -> rst_b (RESET_B of all four)
*   synchroniser: xs1 dfrtp_1 (D = vdd) -> s1 -> xs2 dfrtp_1 -> run_b
*   divider: 2-bit Johnson counter, xd0 dfrtp_1 (D = dv1_b) -> dv0, xd1 dfrbp_1 (D = dv0) -> dv1, dv1_b,
*            RESET_B = run_b; states 00 10 11 01 after the release (every state of the two is on the
*            4-cycle); the reset state is 00
*   output: dv1 -> clkbuf_16 -> wclk
*   MOSFETs: 164 (the kit cells: clkbuf_2 6, inv_1 2, three dfrtp_1 of 28, one dfrbp_1 of 32, clkbuf_16 40).
*
* Ports (in order): clk_e rst wclk vdd vss
*   clk_e  in   strobe, 1 GHz, from clk_buf; one clkbuf_2 input (2.2 fF, the kit's Liberty figure)
*   rst    in   the logic's reset, active high, CMOS; one inv_1 input (2.3 fF, Liberty)
*   wclk   out  word clock to the eight des8 (each its wck buffer's first inverter, 1.78 .. 1.81 fF by
*               charge over an edge, tt .. ff, cells/des8.spice; the former clkbuf_2's Liberty figure was 2.2 fF and
*               this sum 17 fF, kept) and the
*               logic's capture flops (64 sky130_fd_sc_hd__dfxtp_1 CLK pins, 1.8 fF each, Liberty:
*               115 fF), plus cw_wclk (the byte-wide route, estimated): about 190 fF in all
*   vdd, vss    1.71 .. 1.89 V; the kit cells' VNB on vss, VPB on vdd
*
* Branch currents and node voltages: every net is full-swing CMOS; no static branch (kit cells' leakage
*   only). Dynamic: wclk's 190 fF * vdd^2 * 250 MHz = 0.15 mW at tt is most of it.
*
* Sizes and the reasons for them
*   - clkbuf_2 on clk_e: the byte-wide clock allows 10 fF a pin (lane plan); four flip-flop clocks
*     (4 x 1.8 fF) and cw_ckd 3 fF are 10 fF behind it.
*   - clkbuf_16 on wclk: 190 fF; measured edge 166 .. 217 ps (10-90 %, figures below), under the
*     300 ps clock edges with which des8's former flip-flop dff_st was run (des8's own word-phase
*     inverters now take wclk and make the register's clock edges); a clkbuf_8 (half the drive)
*     would about double it (hand estimate). Its 7.4 fF input (Liberty) is an easy load for dfrbp_1's Q.
*   - Timing against des8's word-load window: the word register must be clocked between t1 + t_su and
*     1 ns + t1 - t_h after the clk_e edge that ends a word (t1: des8's clk_e buffer plus one dff_ms
*     clock-to-q, cells/des8.spice). The path clk_e -> ckd -> dv1 -> wclk -> des8's wck sets where
*     the load falls in that window; figures below.
*
* Figures (schematic; python3 -m celsi.ngspice DECK --header HEADER, decks benches/blocks/des_words.spice:
*   des_div with one des8, that des8's eight capture flip-flops of the logic and the rest of the byte's
*   word-clock load, benches/blocks/des_start.spice: the same load, rst released at five instants across
*   a strobe period, a supply ramp, and rst raised again). des_words rerun at the three corners with the
*   present des8 (dff_ms) and the word-clock load of benches/loads/des8_wclk.spice on the other seven
*   des8 (benches/blocks/des_wclk_load.spice): the first two rows, the supply current and the skews
*   below are that run's (the high time and period, and des_start's rows, from the runs before it)
*                                          tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
*   clk_e 50 % -> wclk 50 % (rising)           523            721            415        ps
*   wclk rising edge, 10-90 %                  183            217            166        ps
*   wclk high time / period                 2.001 / 4.000  2.007 / 4.000  1.990 / 4.000 ns
*   supply current (2 Gb/s traffic)            174            165            184        uA
*   des8's word-load setup / hold skew      363 / 608      519 / 441      287 / 688     ps
*   first wclk rise after the release        4th clk_e edge after rst falls (releases 0.28 .. 0.88 ns
*                                            after an edge); 3rd for a release 80 ps after an edge,
*                                            which ckd (110 .. 150 ps behind clk_e) takes on that edge
*   wclk while rst is high (also under a 10 ns supply ramp from 0 V): below 40 mV at each corner;
*   wclk after rst rises again: held low (below 1 uV) at tt, ss and ff.
*   In the lane (one-bit transistor runs of benches/lane.spice at each corner, rst released at 2 ns,
*   no logic on wclk): wclk first rises after the 4th clk_e edge after the release, then every 4.00 ns
*   (3.99 .. 4.01), high 2.00 .. 2.02 ns, 483 / 681 / 374 ps after clk_e (tt / ss / ff); 144 bits
*   compared on data bit 0, no error at any corner.
*   The word-load skews are des8's (cells/des8.spice): wck rising against the last and next changes of
*   the registers it loads, against dff_ms's setup (76 .. 133 ps) and hold (-55 .. -82 ps) there.
*
.subckt des_div clk_e rst wclk vdd vss
* ---- clock input buffer and the reset's complement
xbin clk_e vss vss vdd vdd ckd sky130_fd_sc_hd__clkbuf_2
* estimated wire load
cw_ckd ckd vss 3f
xirst rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
* ---- synchroniser of the reset's release: run_b rises on the 2nd ckd edge after rst falls
xs1 ckd vdd rst_b vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtp_1
xs2 ckd s1 rst_b vss vss vdd vdd run_b sky130_fd_sc_hd__dfrtp_1
* ---- divide-by-4: 2-bit Johnson counter (dv0 <- not dv1, dv1 <- dv0), reset state 00
xd0 ckd dv1_b run_b vss vss vdd vdd dv0 sky130_fd_sc_hd__dfrtp_1
xd1 ckd dv0 run_b vss vss vdd vdd dv1 dv1_b sky130_fd_sc_hd__dfrbp_1
* ---- output buffer: the eight des8 and the logic
xbout dv1 vss vss vdd vdd wclk sky130_fd_sc_hd__clkbuf_16
* estimated wire load (the byte-wide route of wclk to the eight des8 and the logic)
cw_wclk wclk vss 60f
.ends des_div
