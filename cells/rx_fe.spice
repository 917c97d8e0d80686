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
*   pad     from the microbump pad and rx_term; 15.3 .. 15.9 fF at 1 GHz (rx_preamp).
*   vref    from vref_dac6; 17.9 .. 19.0 fF at 1 GHz (rx_preamp).
*   clk_e, clk_o  from clk_buf; one rx_sa clock input each, 11.0 .. 11.3 fF (rx_sa's header).
*   nbias   from rx_bias (one a lane); one tail gate, 80 um x 0.5 um.
*   q_e, q_o  to des8 (its input inverter, 0.42 / 0.64 um, on each; the block benches load them with
*             des8's input stage, benches/loads/des8_input.spice); the route to des8 is outside the
*             drawn cell and its estimate (10 fF a side) is in lane/rx_bit.spice.
*   vdd     1.71 .. 1.89 V; vss ground.
*
* Currents: 521 uA (tt), 473 uA (ss), 581 uA (ff) average from vdd with the 2 Gb/s pattern and
*   1 GHz clocks, rx_bias not included (benches/blocks/rx_fe_tb.spice, with the cells as they stand);
*   the two slicers with their buffers about 250 uA of it (rx_sa: 126 .. 128 uA each in its own
*   bench). The preamp's tail, 189 .. 278 uA, was measured with an earlier wide-tail variant (below).
*   With the wide-tail preamp and the slicers before their present buffer: 476 / 437 / 531 uA; the
*   first cell drew 386 uA at tt (earlier bench).
*
* Sizes: see each sub-block's header. The cell has no estimated wire load: it is drawn
*   (layout/rx_fe.py) and its extraction carries the wiring inside it.
*
* Measured (schematic; `python3 -m celsi.ngspice BENCH --header build/hdr/CORNER.spice`, signoff's
* corner header at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89). rx_fe_tb (--out build/runs/fe_CORNER)
* and the sign-off offset run are of the cells as they stand, and so is rx_fe_offset (--out
* build/run/rx/off2_CORNER).
*   benches/blocks/rx_fe_tb.spice: PRBS7, 40 bits, 450 mVpp around VTT through 75 ohm, vref from a
*   divider through 1 kohm, clocks mid-bit through 50 ohm with 40 ps edges, q_e and q_o loaded by
*   des8's input stage clocked as des8 samples them:
*   corner  bits right (latch, des8's flip-flop)  clk -> q 50%    preamp swing in the front end
*   tt      40, 40 of 40                         121 .. 126 ps   -0.77 .. +0.80 V, common mode 1.32 V
*   ss      40, 40 of 40                         158 .. 169 ps   -0.68 .. +0.73 V, 1.27 V
*   ff      40, 40 of 40                          92 .. 93 ps    -0.82 .. +0.84 V, 1.37 V
*   (with the wide-tail preamp and the slicers and latches before: 144 .. 160, 187 .. 214,
*   110 .. 121 ps; the first cell: 142 .. 162, 182 .. 220, 113 .. 122 ps)
*   benches/blocks/rx_fe_offset.spice (bisection to 0.02 mV, no mismatch): slicer E / slicer O
*   -2.69 / -3.12 mV (tt), -1.90 / -2.49 mV (ss), -3.10 / -3.10 mV (ff) (with the wide-tail preamp and
*   the slicers before: -2.16 / -2.49, -1.57 / -1.87, -2.41 / -2.49 mV). That bench drives vref from a
*   10k/10k divider with no capacitor, so the preamp's kickback reads as offset there (failure note
*   vref-kickback-offset-ripple); the sign-off's offset bench (benches/offset.spice: vref from the real
*   vref_dac6 at code 32, the pad from the real sstl_drv held high with the search step in rx_term's
*   vtt return), 30 mismatch samples at tt (`signoff sim -j 3 signoff/celsi.toml offset --corner
*   tt_025C_1v80 --out build/runs/offset_tt`): worst 18.11 mV (slicer O of sample 10), standard
*   deviation 6.11 mV (E) and 6.12 mV (O); without mismatch (the same run's deck of sample 10 with
*   MC_MM_SWITCH=0, plain ngspice) +0.091 / +0.094 mV (E / O). With the slicers and latches before
*   their present buffer and drivers: worst 15.94 mV (slicer E of sample 10), 6.10 / 6.18 mV, without
*   mismatch +0.091 / +0.094 mV. The worst moved with the mismatch draws, not with the design: the
*   cells before with two inert pfets added to rx_sa (gate, drain, source and body on vdd; a
*   diagnostic run, not kept), whose draws fall as the present cells' do, gave a worst of 17.99 mV
*   (slicer O of sample 10), and the present cells differ from that run by at most 0.18 mV on each
*   of the 60 figures (mean +0.003 mV; search step 0.06 mV). The first cell: 17.8 mV, 6.5 / 7.2 mV.
*   Not run with this cell: mismatch at ss and ff, and the five mismatch samples of rx_fe_offset with
*   the tt_mm section (the first cell: worst 14.5 mV of ten).

.subckt rx_fe pad vref clk_e clk_o nbias q_e q_o vdd vss
* preamp: inp = pad, inn = vref
xpa pad vref nbias pa_p pa_n vdd vss rx_preamp
* slicer E on the strobe rise, slicer O on the strobe fall
xsa_e pa_p pa_n clk_e sa_e_p sa_e_n vdd vss rx_sa
xsa_o pa_p pa_n clk_o sa_o_p sa_o_n vdd vss rx_sa
* latches: s = slicer outn, r = slicer outp
xsr_e sa_e_n sa_e_p q_e q_e_b vdd vss rx_sr
xsr_o sa_o_n sa_o_p q_o q_o_b vdd vss rx_sr
.ends rx_fe
