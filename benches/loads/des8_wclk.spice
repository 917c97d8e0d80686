* des8_wclk: what one des8 presents to the byte's word clock wclk (an include for benches, not a cell of
* the IP). A bench that leaves a data bit's des8 out puts one of these on wclk in its place, so that the
* word clock keeps its real load. Ports: wclk vdd vss.
*
* Kept, as cells/des8.spice builds them: des8's three word-phase inverters, wclk -> xcw1 (nfet 1.0,
* pfet 2.4 um) -> wckb -> xcw2 (3 / 7 um) -> wck -> xcw3 (2 / 4.8 um) -> wckn, and des8's wire estimates
* cw_wck and cw_wckn (5 fF each).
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
* Check (schematic, tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, ngspice on signoff's corner headers; a
* run-folder deck not kept in the project): the real des8 (cells/des8.spice with cells/dff_ms.spice) with
* clk_e and clk_o running at 1 GHz (complementary, 40 ps edges behind 50 ohm), q_e and q_o toggling behind
* 1 kohm, and wclk at 250 MHz from a pulse source with 30 ps edges behind 50 ohm; this replica on its own
* copy of the same wclk source. Charge drawn through each wclk pin's 50 ohm over 1 ns from 0.1 ns before a
* source edge, over vdd (fF-equivalent), 16 edges from 10.5 ns (8 rising, 8 falling): the real des8's pin
* 4.15 .. 4.35 fF (tt), 4.18 .. 4.36 fF (ss), 4.14 .. 4.42 fF (ff); the replica within 0.08 % (tt),
* 0.06 % (ss) and 0.10 % (ff) of it on every edge. The pin figure is that close because wclk reaches only
* xcw1's gate, and xcw1's load (xcw2) is kept; inside, the lumped gates load wck and wckn somewhat
* differently from the real word register (their channels at the rails), not measured here.
*   Not run: mismatch, an extracted layout.
*
.subckt des8_wclk wclk vdd vss
* ---- des8's word phases: wclk -> wckb -> wck (ckp) -> wckn (ckn)
xcw1n wckb wclk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcw1p wckb wclk vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcw2n wck wckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcw2p wck wckb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcw3n wckn wck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcw3p wckn wck vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* estimated wire load (des8's cw_wck, cw_wckn)
cw_wck wck vss 5f
cw_wckn wckn vss 5f
* the eight word-register flip-flops' clock gates: ckp on wck, ckn on wckn
xlwn vss wck vss vss sky130_fd_pr__nfet_01v8 w=8.48 l=0.15 ad=2.4592 as=2.4592 pd=17.54 ps=17.54
xlwp vdd wck vdd vdd sky130_fd_pr__pfet_01v8 w=8.48 l=0.15 ad=2.4592 as=2.4592 pd=17.54 ps=17.54
xlnn vss wckn vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xlnp vdd wckn vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
.ends des8_wclk
