* des8: 1:8 deserialiser of one CELSI data bit, loaded on the byte's word clock
*
* Function
*   Two 1:4 shift registers take the receiver's two half-rate latch outputs: q_e is sampled on clk_o
*   rising, q_o on clk_e rising (mid-way through each latch's 1 ns valid time, as the lane plan's
*   section Deserialiser asks). The E register is taken again on clk_e rising (the E retime), so that
*   all eight bits change together after each clk_e edge, and an 8-bit word register loads them into
*   dout0..dout7 on wclk, the byte's one word clock (cells/des_div.spice: clk_e / 4 on clk_e's falling
*   edges, its phase set by the logic's reset, shared by the nine des8 and the logic).
*
* Bit map (dout0 the oldest, dout7 the newest of the eight most recent sliced bits):
*   dout0, dout2, dout4, dout6 are q_e samples (bits sliced on clk_e rising);
*   dout1, dout3, dout5, dout7 are q_o samples (bits sliced on clk_o rising).
*   For the word loaded after clk_e rising edge k (time k ns: des_div's wclk rises after the clk_e fall
*   that follows it),
*   with bit E(t) / O(t) sliced at t ns:
*   dout0 = E(k-4)  dout1 = O(k-3.5)  dout2 = E(k-3)  dout3 = O(k-2.5)
*   dout4 = E(k-2)  dout5 = O(k-1.5)  dout6 = E(k-1)  dout7 = O(k-0.5)
*   Which clk_e edges end words is set by des_div, the same for all nine bits; word alignment
*   (which sliced bit is the first of a word) belongs to the logic.
*
* Topology (the flip-flops are dff_ms of cells/dff_ms.spice, a static master-slave of 16 kit MOSFETs
*   with no clock, input or output stage of its own; the decks that use this cell include it; everything
*   else here is kit MOSFETs, no standard cell)
*   strobe phases: clk_e -> ce1 -> ce2 -> ce3 -> cke and clk_o -> co1 -> co2 -> co3 -> cko, four
*     inverters a pin. clk_e and clk_o are complementary, so cke and cko are the two clock phases of
*     all twelve strobe-clocked flip-flops, in place of each flip-flop's own two clock inverters:
*     E register (samples on clk_o rising): ckp = cko, ckn = cke
*     O register and E retime (on clk_e rising): ckp = cke, ckn = cko
*   word phases: wclk -> wckb -> wck (ckp of the word register) -> wckn (its ckn), three inverters
*   input inverters: q_e -> qeb, q_o -> qob (0.42 / 0.64 um each, the pins' only load)
*   E register: qeb -> se0 -> se1 -> se2 -> se3 (se0 newest);  O register: qob -> so0 .. so3
*   E retime:   re_j <- se_j on cke (j = 0 .. 3)
*   word register: 8 dff_ms on wck / wckn: wq(2i) <- re(3-i), wq(2i+1) <- so(3-i), i = 0..3
*   output inverters: dout_j = not wq_j (1.5 / 0.75 um)
*   Polarity: the input inverters make se*, so*, re* and wq* hold the complement of each bit; the
*   output inverters restore it, so that dout is the bit as sliced (the bit map above).
*   MOSFETs: 362 (20 dff_ms of 16 = 320, the two strobe phase buffers 16, the word phases 6, input
*   inverters 4, output inverters 16). Before: 498 (20 dff_st of 24, three kit clkbuf_2 of 6): 27 %
*   fewer.
*
* Ports
*   q_e, q_o   in   CMOS data from rx_fe's two latches; each drives one inverter input (0.42 / 0.64 um,
*                   as dff_st's d input; the rx_fe and rx_sa benches load them with benches/loads/des8_input.spice): 1.35 / 1.37 /
*                   1.38 fF (tt / ss / ff; des_words' charge over an edge at q_e: 1.35 / 1.42 / 1.38)
*   clk_e      in   strobe, 1 GHz; one inverter input (0.42 / 1.0 um): 1.83 / 1.81 / 1.84 fF (charge
*                   over a rising edge behind 50 ohm, a run-folder deck not kept); des_words' charge over
*                   an edge on the clk_e pin, which also holds des_div's clock input: 14.1 / 18.0 / 14.0 fF
*   clk_o      in   complement of clk_e; the same input: 1.76 / 1.77 / 1.76 fF (des_words); alone 1.76 /
*                   1.79 / 1.79 fF
*   dout0..7   out  the word, CMOS, changing 236 .. 287 / 321 .. 377 / 180 .. 225 ps (tt / ss / ff,
*                   des_words) after wclk rises at this pin (at des_div's output), within the 0.1 .. 0.6 ns
*                   that the logic's timing budgets (flow/celsi_logic.sdc), so that the logic's capture
*                   flip-flops on the same wclk take the previous word; each for one dfxtp D input of the
*                   logic plus cw_dout* (5 fF)
*   wclk       in   the byte's word clock from des_div, 250 MHz; one inverter input (1.0 / 2.4 um, 3.4 um
*                   of gate): 4.1 .. 4.4 fF (charge over an edge at tt, ss and ff, the check in
*                   benches/loads/des8_wclk.spice)
*   vdd, vss        1.71 .. 1.89 V; nfet bodies on vss, pfet bodies on vdd
*
* Branch currents and node voltages
*   Every internal net is full-swing CMOS (0 or vdd), driven or held in both levels of every clock
*   (dff_ms is static: with the strobe stopped, clk_e and clk_o stand at opposite levels, so cke and
*   cko do too; one register then sits on a low clock and the other on a high one, and each
*   flip-flop has one latch driven through its transmission gate from a static output and the other
*   held by its feedback). No static branch.
*   Average supply current with 2 Gb/s PRBS7 data (des_words' i_vdd_ua): 410 uA (tt), 402 uA (ss),
*   423 uA (ff). 0.74 mW at tt, about 0.37 pJ a bit. Most of it is the
*   strobe phase buffers with the twelve flip-flops' clock gates (about 45 fF a phase at 1 GHz).
*   At the operating point (clocks at the bench's t = 0 levels; des_words' i_op_ua): 0.011 uA (tt),
*   0.21 uA (ss), 0.002 uA (ff); the old cell's 37 uA at ss (a slave latch left at its balance point
*   by the dc solution) is gone.
*
* Sizes and the reasons for them (t_su, t_h: a dff_ms's setup and hold against its ckp phase's
*   50 % rising point, and t_cq its clock-to-q from there (q rising, into two d inputs): 106 / 133 /
*   76 ps, -67 / -82 / -55 ps and 93 / 124 / 75 ps at tt / ss / ff, from cells/dff_ms.spice's figures; the
*   phase itself comes 233 / 301 / 180 ps after the buffer's input pin)
*   - Shared phases in place of local clock inverters: 4 MOSFETs a flip-flop (80) for 16 in the
*     strobe buffers and 6 on wclk. Taking the two strobe phases from the two complementary pins
*     keeps them aligned to the strobe's own complement (clk_buf's skew is a few ps); the flip-flop
*     bench (cells/dff_ms.spice) finds no error in a flip-flop, in the next one on the same phases (a
*     race through both) or in one on the opposite phases until clk_o lags clk_e by 241 / 291 / 156 ps
*     or leads it by 341 / 297 / 378 ps (tt / ss / ff).
*   - Strobe phase buffers, four inverters a pin: 0.42 / 1.0 um at the pin (the clkbuf_2's input size
*     that it replaces, so that the pin load stays about 1.8 fF); 0.6 / 1.4 um at l = 0.3 um, 1.2 / 2.8,
*     3.0 / 7.2 um (fan-out about 3 a stage). Each phase carries 27.0 (cke: nfet 11.84, pfet 15.2 um)
*     or 28.6 um (cko: nfet 10.96, pfet 17.68 um) of clock gate, about 37 fF, and cw_cke / cw_cko 6 fF
*     (each phase runs over all twelve flip-flops); edges 70 / 70 ps (tt), 94 / 85 ps (ss), 67 / 63 ps
*     (ff; cke / cko 10-90 % rising, des_words). Four stages
*     and the long second stage set the sampling point: with two stages (0.42 / 1.0, 1.5 / 3.6 um)
*     both registers sampled about 50 ps earlier and the input setup margins fell to 243 / 231 ps at
*     tt (failure note des8-shared-clock-sampling-point). clk_e -> cke: 229 / 298 / 180 ps (des_words).
*   - Word phases: wclk -> xcw1 1.0 / 2.4 um (the pin load) -> xcw2 3 / 7 um -> wck, which carries the
*     eight ckp gate sets (17 um) and xcw3's 6.8 um (about 31 fF) and cw_wck 5 fF; xcw3 2 / 4.8 um ->
*     wckn, the eight ckn gate sets (20 um, about 26 fF) and cw_wckn 5 fF: fan-outs of 2.9, 2.8 and 3.5,
*     so that wck follows wclk closely. des_div takes wclk from clk_e's falling edge, and des8's two
*     inverters are part of the path from that edge to the load that sets where the load falls in its
*     window (below): with 0.42 / 1.0 and 1.2 / 2.8 um here wclk -> wck was 134 ps at tt, 103 ps with
*     these (a run-folder deck of des_div with the byte's word-clock load, not kept). wckn lags wck by
*     xcw3, so both phases stand high for that lag after wck rises and both low after it falls; the word
*     register's inputs are steady then. wck rising edge 79 / 88 / 61 ps (des_words).
*   - Input inverters 0.42 / 0.64 um: dff_st's input stage, so that q_e and q_o keep the load (1.4 fF)
*     and the isolation from a transmission gate's charge that rx_fe and rx_sr were designed with.
*   - Registers and retime: dff_ms with no output stage; a q drives at most two d inputs.
*   - Output inverters 1.5 / 0.75 um (dff_st's output stage): dout's dfxtp D input (1.7 fF) and 5 fF.
*   - Sampling point: a q_e bit is valid from t_slice + 0.25 ns to t_slice + 1.15 ns (the lane plan's
*     150 .. 250 ps latch delay, held 1 ns); clk_o rises at t_slice + 0.5 ns, and the E register
*     samples about a phase-buffer delay after it; des_margin's margins below.
*   - E retime: the E register changes at T_k - 0.5 ns + t_buf + t_cq (clk_o's edge before clk_e edge
*     k) and again 1 ns later; cke takes it at T_k + t_buf, so the retime has 0.5 ns - t_cq - t_su on
*     the setup side and 0.5 ns + t_cq - t_h on the hold side (des_words' retime_setup_skew and
*     retime_hold_skew, cke against the E register's last and next changes: 412 / 570 ps at tt,
*     386 / 597 ps at ss, 430 / 560 ps at ff; before 319 / 668, 248 / 729, 365 / 621 ps).
*   - Word-load window: the O register and the retimed E register change together at T_k + t1
*     (t1 = t_buf + t_cq after clk_e edge k) and next at T_k + 1 ns + t1, so wck must rise at
*     T_k + t1 + b with t_su < b < 1 ns - t_h. des_div's path from clk_e's fall (half a period after
*     edge k) through its flip-flop and its output taper to wclk, then this cell's xcw1, xcw2 to wck,
*     gives b = 555 / 575 / 544 ps (tt / ss / ff, des_words' word_setup_skew: wck rising minus the last
*     change of so* and re*, on clocks of 50 % duty), and the next change comes 408 / 389 / 435 ps
*     after wck (word_hold_skew). Against dff_ms's t_su and t_h the window is at least 442 ps clear on
*     the setup side (ss) and 471 ps on the hold side (ss). In the byte, with the strobe's duty error
*     of 112 ps either way moving clk_e's fall, the bench des gives at least 409 ps (setup) and 269 ps
*     (hold) at each corner at -40 and 125 C (cells/des_div.spice, Figures). The retime is at least
*     256 ps clear of t_su (ss).
*
* Power-up and reset: des8 has no reset and needs none: its registers hold data only, and the word
*   boundary is des_div's (reset by the logic). The word is undefined until the first wclk edge.
*
* Figures (schematic; python3 -m celsi.ngspice DECK --header HEADER in a run folder at each corner)
*   benches/blocks/des_words.spice: one des8 on des_div with the rest of the byte's word-clock load
*     (benches/blocks/des_wclk_load.spice), 18 PRBS7 words, each checked at 1, 2 and 3.8 ns after wclk
*     rises; benches/blocks/des_start.spice: des_div's reset and release with this load;
*     benches/blocks/des_margin.spice: setup and hold of q_e and q_o by bisection on their delay, to
*     12 ps, against the lane plan's 150 .. 250 ps latch delay (setup = limit - 250 ps, hold =
*     150 ps - limit).
*                                          tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
*   des_words: word / bit errors            0 / 0 of 18    0 / 0 of 18    0 / 0 of 18 words
*   des_words: supply current                  410            402            423       uA
*   des_words: retime setup / hold skew     413 / 570      389 / 597      433 / 556    ps
*   des_words: word setup / hold skew       555 / 408      575 / 389      544 / 435    ps
*   des_words: wclk -> dout                 236 .. 287     321 .. 377     180 .. 225   ps
*   des_start: failures (runs 1 .. 7)           0              0              0
*   des_margin: q_e setup / hold margin     337 / 524      360 / 475      325 / 541    ps
*   des_margin: q_o setup / hold margin     337 / 508      360 / 475      325 / 524    ps
*   des_start: wclk held low under rst (below 13 uV; below 94 mV under the 10 ns supply ramp), first
*   rise after the 4th clk_e edge after each of five releases 80 .. 880 ps after an edge, every 4.00 ns,
*   held low again after rst rises, at each corner (cells/des_div.spice).
*   In the byte (the bench des: this cell's word load on the strobe's real clocks with the byte's loads
*   and a duty error of 112 ps either way, each corner at -40 and 125 C, cells/des_div.spice): no bit
*   wrong in 88 a run, the word-load window at least 409 ps (setup) and 269 ps (hold), wclk -> dout
*   179 .. 380 ps.
*   ngspice time of one des8 alone (1 GHz strobe, 250 MHz word clock, 40 ns, KLU, tt, one thread; a
*   run-folder deck not kept): transient 28.0 s, of which device evaluation (load) 21.0 s, against
*   43.4 s and 33.2 s for the old cell, on the same 2637 time points: 36 % less for 27 % fewer MOSFETs.
*   Not run: mismatch, supply noise, layout; the transistor lane with this cell is the lane bench's.
*
.subckt des8 q_e q_o clk_e clk_o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd vss
* ---- strobe phases: clk_e -> ce1 -> ce2 -> ce3 -> cke, clk_o -> co1 -> co2 -> co3 -> cko (four inverters a pin)
xce1n ce1 clk_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xce1p ce1 clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xce2n ce2 ce1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xce2p ce2 ce1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xce3n ce3 ce2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xce3p ce3 ce2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xce4n cke ce3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xce4p cke ce3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xco1n co1 clk_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xco1p co1 clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xco2n co2 co1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xco2p co2 co1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xco3n co3 co2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xco3p co3 co2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xco4n cko co3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xco4p cko co3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
* estimated wire load
cw_cke cke vss 6f
* estimated wire load
cw_cko cko vss 6f
* ---- word phases: wclk -> wckb -> wck (ckp) -> wckn (ckn)
xcw1n wckb wclk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcw1p wckb wclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcw2n wck wckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcw2p wck wckb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcw3n wckn wck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcw3p wckn wck vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* estimated wire load
cw_wck wck vss 5f
* estimated wire load
cw_wckn wckn vss 5f
* ---- input inverters: qeb = not q_e, qob = not q_o (the registers hold the complement of each bit)
xie_n qeb q_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xie_p qeb q_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xio_n qob q_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xio_p qob q_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* ---- E register: q_e sampled on clk_o rising (ckp = cko, ckn = cke), se0 newest
xse0 qeb cko cke se0 vdd vss dff_ms
xse1 se0 cko cke se1 vdd vss dff_ms
xse2 se1 cko cke se2 vdd vss dff_ms
xse3 se2 cko cke se3 vdd vss dff_ms
* ---- E retime: the E register taken again on clk_e rising (ckp = cke, ckn = cko), so that all eight bits change together
xre0 se0 cke cko re0 vdd vss dff_ms
xre1 se1 cke cko re1 vdd vss dff_ms
xre2 se2 cke cko re2 vdd vss dff_ms
xre3 se3 cke cko re3 vdd vss dff_ms
* ---- O register: q_o sampled on clk_e rising (ckp = cke, ckn = cko), so0 newest
xso0 qob cke cko so0 vdd vss dff_ms
xso1 so0 cke cko so1 vdd vss dff_ms
xso2 so1 cke cko so2 vdd vss dff_ms
xso3 so2 cke cko so3 vdd vss dff_ms
* ---- word register on wck: even bits from the retimed E register, odd bits from the O register
xw0 re3 wck wckn wq0 vdd vss dff_ms
xw1 so3 wck wckn wq1 vdd vss dff_ms
xw2 re2 wck wckn wq2 vdd vss dff_ms
xw3 so2 wck wckn wq3 vdd vss dff_ms
xw4 re1 wck wckn wq4 vdd vss dff_ms
xw5 so1 wck wckn wq5 vdd vss dff_ms
xw6 re0 wck wckn wq6 vdd vss dff_ms
xw7 so0 wck wckn wq7 vdd vss dff_ms
* ---- output inverters: dout_j = not wq_j, the bit as sliced
xo0n dout0 wq0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo0p dout0 wq0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo1n dout1 wq1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo1p dout1 wq1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo2n dout2 wq2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo2p dout2 wq2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo3n dout3 wq3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo3p dout3 wq3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo4n dout4 wq4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo4p dout4 wq4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo5n dout5 wq5 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo5p dout5 wq5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo6n dout6 wq6 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo6p dout6 wq6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo7n dout7 wq7 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xo7p dout7 wq7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* estimated wire load (cw_dout0 .. cw_dout7)
cw_dout0 dout0 vss 5f
cw_dout1 dout1 vss 5f
cw_dout2 dout2 vss 5f
cw_dout3 dout3 vss 5f
cw_dout4 dout4 vss 5f
cw_dout5 dout5 vss 5f
cw_dout6 dout6 vss 5f
cw_dout7 dout7 vss 5f
.ends des8
