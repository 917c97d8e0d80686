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
*   pa_p and pa_n are the ports pre_p and pre_n (the preamp's outputs brought out).
*
* Ports (order of the block list): pad vref clk_e clk_o nbias q_e q_o pre_p pre_n vdd vss
*   pad     from the microbump pad and rx_term; 15.6 .. 16.0 fF at 1 GHz (rx_preamp, schematic), and
*           3.3 fF of wiring in the drawn cell (extracted, Layout below).
*   vref    from vref_dac6; 18.3 .. 19.1 fF at 1 GHz (rx_preamp, schematic), and 3.2 fF of wiring.
*   clk_e, clk_o  from clk_buf; one rx_sa clock input each, 18.4 .. 18.6 fF of devices (rx_sa's
*           header, schematic), and 13.1 fF of wiring each in the drawn cell (extracted): about 31.6 fF
*           a clock (clk_buf's header counts this load).
*   nbias   from rx_bias (one a lane); one tail gate, 80 um x 0.5 um, and 11.6 fF of wiring.
*   q_e, q_o  to des8 (its input inverter, 0.42 / 0.64 um, on each; the block benches load them with
*             des8's input stage, benches/loads/des8_input.spice); the route to des8 is outside the
*             drawn cell and its estimate (10 fF a side) is in lane/rx_bit.spice; inside the cell
*             each carries 6.7 fF of wiring (extracted).
*   pre_p, pre_n  the preamp's outputs (pre_p = the preamp's outp, which rises when pad rises above
*           vref; pre_n its outn), the slicers' inputs, brought out as ports at the drawn cell's top
*           edge for the strobe's receiver, whose stb_buf takes them (lane/rx_strobe.spice: stb_buf's
*           inp on pre_p, inn on pre_n). A data bit leaves them unconnected; their wiring inside the
*           cell, extracted, is that of pa_p and pa_n (Layout below).
*   vdd     1.71 .. 1.89 V; vss ground.
*
* Currents: 547 uA (tt), 501 uA (ss), 607 uA (ff) average from vdd with the 2 Gb/s pattern and
*   1 GHz clocks, rx_bias not included (it drew 65 / 52 / 82 uA from its own supply, with nine
*   preamp tails on it) (benches/blocks/rx_fe_tb.spice, schematic, the cells as they stand, the
*   devices alone); the two slicers with their buffers about 300 uA of it (rx_sa: 148 .. 151 uA each
*   in its own bench). The preamp's tail, 189 .. 278 uA, was measured with an earlier wide-tail
*   variant (below). The cells before the slicer's resize, with their wire estimates: 521 / 473 /
*   581 uA; with the wide-tail preamp and the slicers before their present buffer: 476 / 437 /
*   531 uA; the first cell drew 386 uA at tt (earlier bench).
*
* Sizes: see each sub-block's header. The cell has no estimated wire load: it is drawn
*   (layout/rx_fe.py) and its extraction carries the wiring inside it.
*
* Layout: drawn by layout/rx_fe.py (klayout.db; `make layout` writes build/gds/rx_fe.gds),
*   55.8 x 38.0 um (2118.5 um2), 249.8 fF of wiring in all (`signoff run -j 2 signoff/rx_fe.toml --only
*   drc,lvs,pex`: Magic and KLayout DRC clean, netgen LVS "Circuits match uniquely", 78 devices in
*   netgen's count and the 11 ports' pin lists equivalent, Magic's extraction, capacitance only). The floor plan puts slicer E upside down under slicer O, so that
*   both slicers' inputs lie next to the preamp's outputs and each clock enters next to its slicer's
*   clock track (layout/rx_fe.py). Extracted capacitance of the main nets (`signoff extract
*   signoff/rx_fe.toml rx_fe` after `make layout`; build/extracted/rx_fe.spice, each net's C lines
*   summed, to the rails and to every other net; fF):
*     preamp: pa_p (the port pre_p) 14.0, pa_n (pre_n) 16.8 (of it 4.0 between the two), its tail 19.1,
*       nbias 11.6, pad 3.3, vref 3.2 (the outputs' met2 verticals run on to the top edge, where they are the
*       ports: 12.6 and 12.0 um more, which added 1.3 fF to each; before, 12.6 and 15.6 fF);
*     each slicer (E and O alike): xn 11.7, xp 11.4, sn 7.4, sp 6.9, ts 6.9, bn 5.4, bp 4.6,
*       outn (sa_e_n, sa_o_n) 9.9, outp (sa_e_p, sa_o_p) 6.6, its clock (clk_e, clk_o) 13.1;
*     each latch: q (q_e, q_o) 6.7, qb 3.1, ri 3.5.
*   Each clock couples 0.072 fF onto pa_p and 0.072 fF onto pa_n (0.5 aF apart, against 0.28 .. 0.45 fF
*   in an earlier drawing whose unequal coupling kicked the preamp's outputs, failure note
*   rx_fe-extracted-decision-time). The preamp's bandwidth in the drawn cell, the pole that the link
*   model fits (pa_f3db_hz of `signoff sim -j 2 signoff/celsi.toml blocks --corner tt_025C_1v80`,
*   benches/model/pa_fit.spice on the extracted cell, slicers clocked): 1.61 GHz at tt, 1.69 GHz on
*   the cell before its outputs' verticals ran on to the ports (the same bench on commit 8b56927); the
*   outputs' wiring, 14 .. 17 fF a side, of it 4.0 fF between them, weighs as much as the slicers'
*   inputs. Taking the two outputs' tracks apart in the preamp and moving its loads next to the
*   outputs' ends had raised pa_ac's AC -3 dB point at ss from 1.41 to 1.45 GHz (an earlier drawing).
*   The decide bench (benches/decide.spice: 10 mV around vref at the pad, the real vref_dac6, stb_trim
*   and clk_buf with the byte's clock load, q_e and q_o loaded by des8's input stage and their route;
*   16 decisions a corner, each flipping its latch; worst of both slicers and both signs): extracted
*   from `signoff sim signoff/rx_fe.toml decide --corner CORNER` (the cell with its ports pre_p and
*   pre_n, and the clock wiring of eight other drawn rx_fe on the bench's clocks: the seven other data
*   bits' and the strobe's), schematic from the same with --schematic (before the ports):
*   corner  extracted layout   schematic (--schematic)   schematic of the cells before the slicer's
*                                                        resize, with their wire estimates
*   tt      244.7 ps           153.8 ps                  169.2 ps
*   ss      332.1 ps           207.1 ps                  224.4 ps
*   ff      185.1 ps           105.9 ps                  126.9 ps
*   (before the ports, with seven other front ends' clock wiring: extracted 244.3 / 331.2 / 184.9 ps,
*   the `.ci/run` of commit 1359da1; before clk_buf's 22/44 um stages and the other front ends' clock
*   wiring, 245.8 / 333.2 / 186.4 and 155.0 / 209.1 / 106.4 ps.)
*   Met: the decision_time row (at most 350 ps) at every corner on the extracted layout, 332.1 ps at
*   ss. The cell before the resize, extracted, missed it (rx_sa's header, failure note
*   rx_fe-extracted-decision-time).
*
* Measured (the block benches on the schematic, the devices alone: no wire estimate is left in the
* cells; `python3 -m celsi.ngspice BENCH --header build/hdr/CORNER.spice --out build/runs/NAME_CORNER`,
* signoff's corner header at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89; NAME fe for rx_fe_tb, fe_off
* for rx_fe_offset. The sign-off offset bench, last, on the extracted layout.)
*   benches/blocks/rx_fe_tb.spice: PRBS7, 40 bits, 450 mVpp around VTT through 75 ohm, vref from a
*   divider through 1 kohm, clocks mid-bit through 50 ohm with 40 ps edges, q_e and q_o loaded by
*   des8's input stage clocked as des8 samples them (no route on q: its estimate is in
*   lane/rx_bit.spice):
*   corner  bits right (latch, des8's flip-flop)  clk -> q 50%    preamp swing in the front end
*   tt      40, 40 of 40                         100 .. 111 ps   -0.77 .. +0.81 V, common mode 1.32 V
*   ss      40, 40 of 40                         133 .. 149 ps   -0.68 .. +0.75 V, 1.27 V
*   ff      40, 40 of 40                          71 .. 78 ps    -0.84 .. +0.85 V, 1.37 V
*   (the cells before the slicer's resize, with their wire estimates, 10 fF on q among them: 121 ..
*   126, 158 .. 169, 92 .. 93 ps, swing -0.77 .. +0.80, -0.68 .. +0.73, -0.82 .. +0.84 V; with the
*   wide-tail preamp and the slicers and latches before: 144 .. 160, 187 .. 214, 110 .. 121 ps; the
*   first cell: 142 .. 162, 182 .. 220, 113 .. 122 ps)
*   benches/blocks/rx_fe_offset.spice (bisection to 0.02 mV, no mismatch): slicer E / slicer O
*   -4.52 / -4.46 mV (tt), -3.25 / -3.25 mV (ss), -5.32 / -5.01 mV (ff) (the cells before the
*   slicer's resize, with their wire estimates: -2.69 / -3.12, -1.90 / -2.49, -3.10 / -3.10 mV; with
*   the wide-tail preamp and the slicers before: -2.16 / -2.49, -1.57 / -1.87, -2.41 / -2.49 mV).
*   That bench drives vref from a 10k/10k divider with no capacitor, so the preamp's kickback reads
*   as offset there (failure note vref-kickback-offset-ripple). In diagnostic copies of the deck
*   (build/ runs, not kept): the slicer before its resize, without the wire estimates, reads -4.58 /
*   -4.58 (tt), -3.45 / -3.47 (ss), -5.05 / -4.13 mV (ff), so the move from the earlier figures came
*   with the estimates' removal, not with the resize; with vref_dac6's 1.82 pF hold capacitor (a kit
*   MIM of 30 x 30 um) on vref, the present cells read +1.01 / +0.95, +0.75 / +0.75, +0.97 / +0.97 mV
*   and the slicer before its resize +0.83 / +0.63, +0.67 / +0.67, +0.79 / +0.79 mV.
*   The sign-off's offset bench (benches/offset.spice: vref from the real vref_dac6 at code 32, the
*   pad from the real sstl_drv held high with the search step in rx_term's vtt return; rx_fe from its
*   extracted layout, the other blocks schematic), 30 mismatch samples at tt (`signoff sim -j 2
*   signoff/celsi.toml offset --corner tt_025C_1v80 --out build/runs/offset_tt`, the cell with its
*   ports pre_p and pre_n): worst 12.07 mV (slicer O of sample 28; the row rx_offset allows 25 mV),
*   standard deviation 4.73 mV (E) and 5.35 mV (O), mean +1.92 / +2.24 mV (the signed figures of the
*   30 samples' run logs). An earlier cell, before the ports: worst 15.44 mV (slicer E of sample 29),
*   5.89 / 5.66 mV, mean -1.90 / -1.06 mV; without mismatch (that run's deck of sample 29 with
*   MC_MM_SWITCH=0, plain ngspice) +0.20 / +0.37 mV (E / O); not rerun. The cells before the slicer's resize,
*   schematic with their wire estimates: worst 18.11 mV (slicer O of sample 10), 6.11 / 6.12 mV,
*   without mismatch +0.091 / +0.094 mV; with the slicers and latches before their present buffer
*   and drivers: worst 15.94 mV (slicer E of sample 10), 6.10 / 6.18 mV, without mismatch +0.091 /
*   +0.094 mV (the worst of those two moved with the mismatch draws, not with the design: a
*   diagnostic run with two inert pfets added to rx_sa, whose draws fell as the later cells' did,
*   gave 17.99 mV). The first cell: 17.8 mV, 6.5 / 7.2 mV.
*   Not run with this cell: mismatch at ss and ff, and the five mismatch samples of rx_fe_offset with
*   the tt_mm section (the first cell: worst 14.5 mV of ten).

.subckt rx_fe pad vref clk_e clk_o nbias q_e q_o pre_p pre_n vdd vss
* preamp: inp = pad, inn = vref; its outputs pa_p, pa_n are the ports pre_p, pre_n
xpa pad vref nbias pre_p pre_n vdd vss rx_preamp
* slicer E on the strobe rise, slicer O on the strobe fall
xsa_e pre_p pre_n clk_e sa_e_p sa_e_n vdd vss rx_sa
xsa_o pre_p pre_n clk_o sa_o_p sa_o_n vdd vss rx_sa
* latches: s = slicer outn, r = slicer outp
xsr_e sa_e_n sa_e_p q_e q_e_b vdd vss rx_sr
xsr_o sa_o_n sa_o_p q_o q_o_b vdd vss rx_sr
.ends rx_fe
