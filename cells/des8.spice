* des8: 1:8 deserialiser of one CELSI data bit, loaded on the byte's word clock
*
* Function
*   Two 1:4 shift registers take the receiver's two half-rate latch outputs: q_e is sampled on clk_o
*   rising, q_o on clk_e rising (mid-way through each latch's 1 ns valid time, as the lane plan's
*   section Deserialiser asks). The E register is taken again on clk_e rising (the E retime), so that
*   all eight bits change together after each clk_e edge, and an 8-bit word register loads them into
*   dout0..dout7 on wclk, the byte's one word clock (cells/des_div.spice: clk_e / 4, its phase set by
*   the logic's reset, shared by the eight des8 and the logic).
*
* Bit map (dout0 the oldest, dout7 the newest of the eight most recent sliced bits):
*   dout0, dout2, dout4, dout6 are q_e samples (bits sliced on clk_e rising);
*   dout1, dout3, dout5, dout7 are q_o samples (bits sliced on clk_o rising).
*   For the word loaded after clk_e rising edge k (time k ns: the edge after which des_div's wclk rises),
*   with bit E(t) / O(t) sliced at t ns:
*   dout0 = E(k-4)  dout1 = O(k-3.5)  dout2 = E(k-3)  dout3 = O(k-2.5)
*   dout4 = E(k-2)  dout5 = O(k-1.5)  dout6 = E(k-1)  dout7 = O(k-0.5)
*   Which clk_e edges end words is set by des_div, the same for all eight bits; word alignment
*   (which sliced bit is the first of a word) belongs to the logic.
*
* Topology (the flip-flops are dff_st of cells/dff_st.spice, a static master-slave of 24 kit
*   MOSFETs; the clock buffers are the kit's sky130_fd_sc_hd cells; the decks that use this cell
*   include both)
*   clk_e -> clkbuf_2 -> cke : O register and E retime (8 dff_st)
*   clk_o -> clkbuf_2 -> cko : E register (4 dff_st)
*   wclk  -> clkbuf_2 -> wck : word register (8 dff_st)
*   E register: q_e -> se0 -> se1 -> se2 -> se3 (se0 newest);  O register: q_o -> so0 .. so3
*   E retime:   re_j <- se_j on cke (j = 0 .. 3)
*   word register: 8 dff_st on wck: dout(2i) <- re(3-i), dout(2i+1) <- so(3-i), i = 0..3
*   MOSFETs: 498 (20 dff_st of 24, three clkbuf_2 of 6).
*
* Ports
*   q_e, q_o   in   CMOS data from rx_fe's two latches; each drives one dff_st d input (1.38 .. 1.39 fF,
*                   cells/dff_st.spice)
*   clk_e      in   strobe, 1 GHz; one clkbuf_2 input, as clk_o's (10 fF allowed); des_words' charge
*                   over an edge on the clk_e pin, 4.44 / 3.37 / 3.35 fF (tt / ss / ff), also holds
*                   des_div's clkbuf_2 on the same net
*   clk_o      in   complement of clk_e; one clkbuf_2 input (1.66 / 1.67 / 1.67 fF, same method)
*   dout0..7   out  the word, CMOS, changing 290 .. 300 / 379 .. 384 / 499 .. 515 ps (ff / tt / ss)
*                   after wclk rises at this pin (at des_div's output), so that the logic's capture
*                   flip-flops on the same wclk take the previous word;
*                   each sized for one dfxtp D input of the logic plus cw_dout* (5 fF)
*   wclk       in   the byte's word clock from des_div, 250 MHz; one clkbuf_2 input (2.2 fF, the kit's
*                   Liberty figure)
*   vdd, vss        1.71 .. 1.89 V; nfet bodies (and the kit cells' VNB) on vss, pfet bodies (VPB) on vdd
*
* Branch currents and node voltages
*   Every internal net is full-swing CMOS (0 or vdd), driven or held in both levels of every clock
*   (dff_st is static: with the strobe stopped, clk_e parks one register on a low clock and clk_o
*   the other on a high one, and both keep their bits). No static branch.
*   Average supply current with 2 Gb/s PRBS7 data (des_words' i_vdd_ua): 460 uA (tt), 448 uA (ss),
*   474 uA (ff); 0.83 mW at tt, about 0.41 pJ a bit (the TSPC flip-flops and des8's own divider drew
*   242 / 235 / 250 uA). At the operating point (clocks at the bench's t = 0 levels; des_words'
*   i_op_ua): 0.018 uA (tt), 37 uA (ss), 0.003 uA (ff); at ss the dc solution leaves one slave latch
*   (xso0) at its balance point (s, sn at 0.89 / 0.84 V), which conducts; the first clock edge sets
*   it, as the bench's word checks show.
*
* Sizes and the reasons for them (t_cq, t_su, t_h: a dff_st's clock-to-q, setup and hold;
*   cells/dff_st.spice gives t_cq 176 .. 317 ps (20 fF; 134 .. 244 ps with 3 fF), t_su 43 .. 84 ps
*   and t_h -27 .. -16 ps with 40 ps clock edges, 20 .. 43 ps and 2 .. 14 ps with 200 ps edges)
*   - Input clock buffers clkbuf_2: the byte-wide clock allows 10 fF a pin; eight flip-flop clocks on
*     cke are 8 x 1.64 fF = 13 fF, plus cw_cke 4 fF, so a buffer is needed (2.2 fF at its input);
*     clk_o gets the same buffer so that both samplers are delayed alike.
*   - Sampling point: a q_e bit is valid from t_slice + 0.25 ns to t_slice + 1.15 ns (the lane plan's
*     150 .. 250 ps latch delay, held 1 ns); clk_o rises at t_slice + 0.5 ns, so the sampler's window
*     is 0.25 ns + t_buf on the setup side and 0.65 ns - t_buf on the hold side, before t_su and t_h.
*   - E retime: the E register changes at T_k - 0.5 ns + t_buf + t_cq (clk_o's edge before clk_e edge
*     k) and again 1 ns later; cke takes it at T_k + t_buf, so the retime has 0.5 ns - t_cq - t_su on
*     the setup side and 0.5 ns + t_cq - t_h on the hold side (des_words' retime_setup_skew and
*     retime_hold_skew, the clk_e buffer's edge cke against the E register's last and next changes:
*     319 / 668 ps at tt, 248 / 729 ps at ss, 365 / 621 ps at ff; t_su 20 .. 43 ps).
*   - Word-load window: with the E retime, the O register and the retimed E register change together at
*     T_k + t1 (t1 = t_buf + t_cq after clk_e edge k) and next at T_k + 1 ns + t1, so wck must rise at
*     T_k + t1 + b with
*         t_su  <  b  <  1 ns - t_h
*     a window of about 0.9 ns. Without the retime the E register's change at T_k + 0.5 ns + t1 would
*     close it at 0.5 ns - t_h: with b as measured below, wck would come before that change by only
*     0.5 ns - b = 154 / 17 / 229 ps (tt / ss / ff), 17 ps at ss against t_h = 14 ps (a hand figure
*     from the measured b: the shared divider's kit flip-flop and buffers are slower than the
*     registers' own clock path).
*     des_div's path clk_e -> ckd -> dv1 -> wclk, then this cell's clkbuf_2 to wck, gives
*     b = 346 / 483 / 271 ps (tt / ss / ff, des_words' word_setup_skew: wck rising minus the last
*     change of so* and re*), and the next change comes 637 / 495 / 711 ps after wck (word_hold_skew):
*     at least 251 ps clear of t_su and 481 ps clear of t_h (200 ps edge figures) at every corner.
*     wck's rising edge is 159 / 183 / 146 ps (10-90 %, wck_rise), cke's 149 / 174 / 138 ps.
*   - Word register and registers: dff_st; its output stage (1.5 / 0.75 um) drives 1.7 fF + 5 fF.
*
* Power-up and reset: des8 has no reset and needs none: its registers hold data only, and the word
*   boundary is des_div's (reset by the logic). The word is undefined until the first wclk edge.
*
* Benches (what was run, at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89; schematic): benches/blocks/
*   des_words.spice (one des8 on des_div with the rest of the byte's word-clock load, 18 PRBS7 words,
*   each checked at 1, 2 and 3.8 ns after wclk rises: no error at any corner),
*   benches/blocks/des_start.spice (des_div's reset and release with this load) and
*   benches/blocks/des_margin.spice (setup and hold of q_e and q_o by bisection on their delay, to
*   12 ps). Input margins against the lane plan's 150 .. 250 ps latch delay (setup = limit - 250 ps,
*   hold = 150 ps - limit), q_e / q_o:
*     tt: setup 290 / 325 ps, hold 573 / 524 ps;  ss: setup 313 / 348 ps, hold 524 / 491 ps;
*     ff: setup 290 / 313 ps, hold 573 / 557 ps.
*   With the TSPC flip-flops and the divider inside des8 they were tt: setup 266 / 278, hold 508 / 491;
*   ss: 290 / 313, 475 / 442; ff: 266 / 278, 524 / 508 ps: every margin is as large or larger (the
*   static flip-flop's negative hold and its smaller clock load on cke and cko).
*   Not run: mismatch, supply noise, clock duty-cycle error, layout.
*
.subckt des8 q_e q_o clk_e clk_o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd vss
* ---- clock input buffers
xbce clk_e vss vss vdd vdd cke sky130_fd_sc_hd__clkbuf_2
xbco clk_o vss vss vdd vdd cko sky130_fd_sc_hd__clkbuf_2
xbw wclk vss vss vdd vdd wck sky130_fd_sc_hd__clkbuf_2
* estimated wire load
cw_cke cke vss 4f
* estimated wire load
cw_cko cko vss 4f
* estimated wire load
cw_wck wck vss 5f
* ---- E register: q_e sampled on clk_o rising, se0 newest
xse0 q_e cko se0 vdd vss dff_st
xse1 se0 cko se1 vdd vss dff_st
xse2 se1 cko se2 vdd vss dff_st
xse3 se2 cko se3 vdd vss dff_st
* ---- E retime: the E register taken again on clk_e rising, so that all eight bits change together
xre0 se0 cke re0 vdd vss dff_st
xre1 se1 cke re1 vdd vss dff_st
xre2 se2 cke re2 vdd vss dff_st
xre3 se3 cke re3 vdd vss dff_st
* ---- O register: q_o sampled on clk_e rising, so0 newest
xso0 q_o cke so0 vdd vss dff_st
xso1 so0 cke so1 vdd vss dff_st
xso2 so1 cke so2 vdd vss dff_st
xso3 so2 cke so3 vdd vss dff_st
* ---- word register on wck: even douts from the retimed E register, odd douts from the O register
xw0 re3 wck dout0 vdd vss dff_st
xw1 so3 wck dout1 vdd vss dff_st
xw2 re2 wck dout2 vdd vss dff_st
xw3 so2 wck dout3 vdd vss dff_st
xw4 re1 wck dout4 vdd vss dff_st
xw5 so1 wck dout5 vdd vss dff_st
xw6 re0 wck dout6 vdd vss dff_st
xw7 so0 wck dout7 vdd vss dff_st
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
