* des8_wclk: what one des8 presents to the byte's word clock wclk (an include for benches, not a cell of
* the IP). A bench that leaves a data bit's des8 out puts one of these on wclk in its place, so that the
* word clock keeps its real load. Ports: wclk vdd vss.
*
* Kept, as cells/des8.spice builds them: des8's three word-phase inverters, wclk -> xcw1 (nfet 0.42,
* pfet 1.0 um) -> wckb -> xcw2 (1.2 / 2.8 um) -> wck -> xcw3 (1.0 / 2.4 um) -> wckn, and des8's wire
* estimates cw_wck and cw_wckn (5 fF each).
* Lumped (gate capacitance only: one nfet and one pfet a net of the same total gate width, l = 0.15 um
* as in the cells, source, drain and body on their rail): the clock gates of des8's eight word-register
* dff_ms (cells/dff_ms.spice)
*   wck, their ckp (xlwn / xlwp): xt2n 0.64 and xfm2n 0.42 um nfet, xt1p 0.64 and xfs2p 0.42 um pfet
*     each: nfet 8 x 1.06 = 8.48, pfet 8 x 1.06 = 8.48 um;
*   wckn, their ckn (xlnn / xlnp): xt1n 0.42 and xfs2n 0.42 um nfet, xt2p 1.26 and xfm2p 0.42 um pfet
*     each: nfet 8 x 0.84 = 6.72, pfet 8 x 1.68 = 13.44 um.
*   These are transmission gates (xt1*, xt2*) and the clock devices of the clocked feedback inverters
*   (xfm2*, xfs2*, in series with a data device): the replica leaves out their data-dependent part, the
*   Miller charge of each gate-drain overlap as the latch nodes move, and the difference between a
*   channel held at the rail here and one whose source and drain stand at data levels in the cell.
* The pin wclk sees those gates only through xcw1 and xcw2; the word register's data side not at all.
*
* Check (schematic, tt_025C_1v80; deck build/loads/des8_check.spice, a run-folder deck not kept in the
* project, run as python3 -m celsi.ngspice DECK --header HEADER with the header of the lane's signoff
* run at that corner): the real des8 (cells/des8.spice with cells/dff_ms.spice) with clk_e and clk_o
* running at 1 GHz (complementary, 40 ps edges behind 50 ohm, as benches/blocks/des_words.spice), q_e
* and q_o carrying that bench's PRBS7 bits behind 1 kohm, dout0..dout7 into kit dfxtp_1 D inputs, and
* wclk at 250 MHz from a pulse source with 30 ps edges behind 50 ohm; this replica on its own copy of
* the same wclk source. Charge drawn through each wclk pin's 50 ohm, integrated from 0.1 ns before a
* source edge to 0.9 ns after it, over vdd (fF-equivalent); real: mean (min .. max) over the edges
* from 10 to 42 ns (8 rising, 8 falling), replica the same.
*   corner          edge   real des8, fF (fC)                replica, fF   largest difference, one edge
*   tt_025C_1v80    rise   1.792 (1.774 .. 1.800); 3.23 fC   1.792         0.013 %
*   tt_025C_1v80    fall   1.777 (1.770 .. 1.785); 3.20 fC   1.777
*   ss_125C_1v71    rise   1.806 (1.779 .. 1.818); 3.09 fC   1.806         0.023 %
*   ss_125C_1v71    fall   1.802 (1.797 .. 1.806); 3.08 fC   1.802
*   ff_n40C_1v89    rise   1.791 (1.788 .. 1.794); 3.39 fC   1.791         0.007 %
*   ff_n40C_1v89    fall   1.795 (1.792 .. 1.798); 3.39 fC   1.795
*   (ss and ff: the same deck with those corners' headers). The pin figure is within 0.1 % because wclk
*   reaches only xcw1's gate, and xcw1's load (xcw2) is kept. Inside, the lumped gates load wck and wckn
*   more than the real word register: at tt (one rising and one falling wclk edge, 18.5 and 20.5 ns) wck's
*   10-90 % edges are 138 / 103 ps in the replica against 122 / 91 ps in des8 (rise / fall), wckn's
*   155 / 133 ps against 130 / 106 ps, and wclk -> wck (50 %) 124 / 120 ps against 114 / 114 ps, so
*   what xcw2 and xcw3 draw from the supply is somewhat above des8's (not measured).
*   Not run: mismatch, an extracted layout.
*
.subckt des8_wclk wclk vdd vss
* ---- des8's word phases: wclk -> wckb -> wck (ckp) -> wckn (ckn)
xcw1n wckb wclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw1p wckb wclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcw2n wck wckb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcw2p wck wckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xcw3n wckn wck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcw3p wckn wck vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* estimated wire load (des8's cw_wck, cw_wckn)
cw_wck wck vss 5f
cw_wckn wckn vss 5f
* the eight word-register flip-flops' clock gates: ckp on wck, ckn on wckn
xlwn vss wck vss vss sky130_fd_pr__nfet_01v8 w=8.48 l=0.15 ad=2.4592 as=2.4592 pd=17.54 ps=17.54
xlwp vdd wck vdd vdd sky130_fd_pr__pfet_01v8 w=8.48 l=0.15 ad=2.4592 as=2.4592 pd=17.54 ps=17.54
xlnn vss wckn vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xlnp vdd wckn vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
.ends des8_wclk
