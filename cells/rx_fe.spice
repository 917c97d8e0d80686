* rx_fe: receiver front end of one data bit (the block that is drawn)
*
* Function
*   Slices the pad against vref twice a strobe period: slicer E on clk_e rising (strobe rise) and
*   slicer O on clk_o rising (strobe fall), each followed by its latch. q_e = 1 when the pad was
*   above vref at clk_e's rising edge; q_e is valid from about 0.2 ns after clk_e rises until
*   about 0.2 ns after its next rise (one strobe period, 1 ns); q_o likewise on clk_o.
*
* Topology (lane plan, section Receiver)
*   pad, vref -> xpa (rx_preamp: inp = pad, inn = vref) -> pa_p, pa_n
*   pa_p, pa_n -> xsa_e (rx_sa, clk_e) -> sa_e_p, sa_e_n -> xsr_e (rx_sr: s = sa_e_n, r = sa_e_p) -> q_e
*   pa_p, pa_n -> xsa_o (rx_sa, clk_o) -> sa_o_p, sa_o_n -> xsr_o (rx_sr: s = sa_o_n, r = sa_o_p) -> q_o
*   Polarity: pad > vref -> pa_p > pa_n -> the slicer's outn falls -> s low -> q = 1.
*
* Ports (order of the block list): pad vref clk_e clk_o nbias q_e q_o vdd vss
*   pad     from the microbump pad and rx_term; about 16 fF at 1 GHz (rx_preamp).
*   vref    from vref_dac6; about 19 fF at 1 GHz (rx_preamp).
*   clk_e, clk_o  from clk_buf; one rx_sa clock input each, about 9 fF.
*   nbias   from rx_bias (one a lane); one tail gate, 80 um x 0.5 um.
*   q_e, q_o  to des8 (one dff_st d input each, 1.4 fF; the block benches load them with a dff_st);
*             each carries the estimated wire load cw_<net>.
*   vdd     1.71 .. 1.89 V; vss ground.
*
* Currents: 386 uA (tt, the earlier bench), 337 uA (ss), 449 uA (ff) average from vdd with the 2 Gb/s pattern and
*   1 GHz clocks, rx_bias not included (benches/blocks/rx_fe_tb.spice, loaded by dff_st d inputs); the
*   preamp's tail is about 240 uA of it (tt).
*
* Sizes: see each sub-block's header. cw_q_e, cw_q_o: estimated wire load of the route from the
*   latches to the deserialiser, 10 fF each.
*
* Measured (benches/blocks/rx_fe_tb.spice: PRBS7, 40 bits, 450 mVpp around VTT through 75 ohm,
* vref from a divider through 1 kohm, clocks mid-bit through 50 ohm with 40 ps edges)
*   corner  bits right (latch, flop)  clk -> q 50%    preamp swing in the front end
*   tt      40, 40 of 40             142 .. 162 ps   -0.77 .. +0.80 V, average of pa_p 1.32 V
*   ss      40, 40 of 40             182 .. 220 ps   -0.66 .. +0.72 V, 1.28 V
*   ff      40, 40 of 40             113 .. 122 ps   -0.83 .. +0.85 V, 1.37 V
*   Offset (benches/blocks/rx_fe_offset.spice, bisection to 0.02 mV, tt): -3.0 mV (slicer E) and
*   -1.2 mV (slicer O) with the kit's tt models, no mismatch. Five mismatch samples (tt_mm section,
*   .option seed = 1 .. 5), slicer E / slicer O: -2.9 / +10.0, -5.2 / -7.5, -3.2 / +3.4,
*   -5.7 / -0.0, -14.5 / -11.9 mV; worst 14.5 mV, standard deviation of the ten 7.1 mV. Seed 4's
*   slicer O flipped within 0.02 mV of the search's first midpoint (0 mV); not cross-checked.
*   The two slicers of one sample differ by up to 13 mV: the slicers' own mismatch, divided by the
*   preamp's gain, is larger than the 1.9 mV of the input pair's hand figure (the latch devices
*   are not in that figure). That bench drove vref from a 10k/10k divider with no capacitor, so the
*   preamp's kickback read as offset (failure note vref-kickback-offset-ripple).
*   The sign-off's offset bench (benches/offset.spice: vref from the real vref_dac6 at code 32, the pad
*   from the real sstl_drv held high with the search step in rx_term's vtt return) reads +0.83 mV on
*   both slicers with no mismatch, and over its 30 mismatch samples at tt (`signoff sim
*   signoff/celsi.toml offset`) a worst of 17.9 mV (slicer E of sample 10), standard deviation 6.5 mV
*   (E) and 7.2 mV (O). Not run: mismatch at ss and ff.

.subckt rx_fe pad vref clk_e clk_o nbias q_e q_o vdd vss
* preamp: inp = pad, inn = vref
xpa pad vref nbias pa_p pa_n vdd vss rx_preamp
* slicer E on the strobe rise, slicer O on the strobe fall
xsa_e pa_p pa_n clk_e sa_e_p sa_e_n vdd vss rx_sa
xsa_o pa_p pa_n clk_o sa_o_p sa_o_n vdd vss rx_sa
* latches: s = slicer outn, r = slicer outp
xsr_e sa_e_n sa_e_p q_e q_e_b vdd vss rx_sr
xsr_o sa_o_n sa_o_p q_o q_o_b vdd vss rx_sr
* estimated wire load
cw_q_e q_e vss 10f
* estimated wire load
cw_q_o q_o vss 10f
.ends rx_fe
