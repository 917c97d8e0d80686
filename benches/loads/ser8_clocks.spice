* ser8_clocks: what one ser8 presents to the bench's clock nets clk250 and ph0 .. ph270 (an include for
* benches, not a cell of the IP). A bench that leaves a data bit's ser8 out puts one of these on the
* byte's shared clock nets in its place, so that those nets keep their real load.
* Ports: clk250 ph0 ph90 ph180 ph270 vdd vss.
*
* Kept, as cells/ser_retime.spice builds them (the only inverters on a clock inside ser8):
*   clk250 -> sel_b, the half-select inverter (xnsel / xpsel, nfet 0.42, pfet 0.84 um);
*   ph0 -> ph0_b, the half register's clock inverter (xnph / xpph, nfet 0.65, pfet 1.3 um).
* Lumped (gate capacitance only: one nfet and one pfet a net of the same total gate width, l = 0.15 um
* as in the cells, source, drain and body on their rail):
*   clk250 (xlcn / xlcp): the clock gates of the eight word-register dff_tspc (xp2 0.7 and xp4 0.42 um
*     pfet, xn6 1.0 and xn8 0.42 um nfet each: 8 x 1.42 um nfet, 8 x 1.12 um pfet) and the half-select
*     transmission gates on clk250 (xta0n .. xta3n 4 x 0.42 um nfet, xtb0p .. xtb3p 4 x 0.42 um pfet):
*     nfet 13.04, pfet 10.64 um.
*   sel_b (xlsn / xlsp), behind the kept inverter: the transmission gates on sel_b (xtb0n .. xtb3n
*     4 x 0.42 um nfet, xta0p .. xta3p 4 x 0.42 um pfet): nfet 1.68, pfet 1.68 um.
*   ph0_b (xlbn / xlbp), behind the kept inverter: the clock gates of the four half-register dff_tspc
*     (xh0 .. xh3): nfet 5.68, pfet 4.48 um.
*   ph0 (xl0n / xl0p): the clock gates of the two late-register dff_tspc (xl2, xl3: nfet 2.84, pfet
*     2.24 um) and ser_mux4's NAND3 inputs on ph0 (window 0's xn0a / xp0a and window 1's xn1b / xp1b:
*     nfet 2 x 5, pfet 2 x 4 um): nfet 12.84, pfet 10.24 um.
*   ph90, ph180, ph270 (xl1n / xl1p, xl2n / xl2p, xl3n / xl3p): ser_mux4's two NAND3 inputs on each
*     (ph90: xn1a xp1a, xn2b xp2b; ph180: xn2a xp2a, xn3b xp3b; ph270: xn0b xp0b, xn3a xp3a): nfet 10,
*     pfet 8 um each.
*   Every lumped gate belongs to a stacked or a data-dependent device in the cells (the dff_tspc
*   clock devices sit in series stacks or drive the dynamic nodes pre and qn; the transmission gates
*   pass data between w0..w7 and hs0..hs3; the NAND3 devices drive n0_b .. n3_b, and their nfets are
*   stacked three high). The replica leaves out what depends on the data: the Miller charge of each
*   device's gate-drain overlap as its drain moves (a NAND3 output falling as its window opens with
*   q_k = 1, a dff_tspc's pre or qn, a transmission gate's data), and the difference between a gate
*   over a channel held at the rail here and one over a channel whose source and drain stand at data
*   levels or float in the stack in the cells.
* Wire estimates: ser_retime and ser_mux4 carry none on clk250, sel_b, ph0, ph0_b or ph90 .. ph270
*   (their cw_* are on q0 .. q3 and out, which the clocks do not reach), so the replica has none.
* Not included: anything the clocks reach only through a flip-flop's or a gate's output (the data
*   paths); the cells' supply current.
*
* Check (schematic, tt_025C_1v80; deck build/loads/ser8_check.spice, a run-folder deck not kept in the
* project, run as python3 -m celsi.ngspice DECK --header HEADER with the header of the lane's signoff
* run at that corner): the real ser8 (cells/ser8.spice, cells/ser_retime.spice, cells/ser_mux4.spice,
* cells/dff_tspc.spice) clocked as benches/blocks/ser8_tb.spice does (clk250 and ph0 .. ph270 from
* pulse sources with 30 ps edges behind 50 ohm, the words of that bench's PRBS7 on d0..d7 behind 200 ohm,
* out into the real sstl_drv with its ubump_pad and rx_term), and this replica on its own copies of
* the same clock sources (a 44 ns run). Charge drawn through each pin's 50 ohm, integrated from 0.1 ns
* before a source edge to 0.4 ns after it, over vdd (fF-equivalent); real: mean (min .. max) over the
* edges from 21 to 43.5 ns (clk250: 6 rising, 6 falling; each phase 11 rising, 11 falling); replica
* the same.
*   pin     edge   real ser8, fF (fC = fF x 1.8 V)   replica, fF   replica against real mean
*   clk250  rise   26.80 (25.66 .. 28.03)            29.40         +9.7 %
*   clk250  fall   26.62 (25.48 .. 28.81)            29.42         +10.5 %
*   ph0     rise   27.81 (23.78 .. 31.53)            29.60         +6.5 %
*   ph0     fall   25.88 (23.08 .. 28.11)            29.61         +14.4 %
*   ph90    rise   20.32 (15.76 .. 23.23)            21.13         +4.0 %
*   ph90    fall   18.30 (15.73 .. 19.69)            21.16         +15.7 %
*   ph180   rise   19.13 (15.70 .. 23.33)            21.15         +10.6 %
*   ph180   fall   16.37 (15.10 .. 19.63)            21.16         +29.3 %
*   ph270   rise   18.48 (15.76 .. 23.23)            21.15         +14.5 %
*   ph270   fall   17.91 (15.71 .. 19.64)            21.14         +18.0 %
*   (the replica's figures vary by under 0.1 fF from edge to edge). Over rising and falling edges
*   together: clk250 +10.1 %, ph0 +10.3 %, ph90 +9.5 %, ph180 +19.2 %, ph270 +16.2 %.
*   Within 10 % of the real mean: clk250, ph0 and ph90 rising edges only. Further off: clk250 falling
*   (+10.5 %), ph0 falling (+14 %), ph90 falling (+16 %), ph180 (+11 / +29 %) and ph270 (+15 / +18 %).
*   The replica is high on every pin: it never draws less than the real cell's mean, and on the
*   phases' falling edges and on clk250 it draws more than the real cell's largest edge. The
*   real charge of a phase pin takes a few discrete levels (15.7, 16.0, 19.0, 19.6, 20.6, 23.2 fF
*   on ph90 .. ph270) set by q0 .. q3; its lowest level is 5.4 .. 6.0 fF under the replica's. The
*   cause, read from the cells (no run isolates it): a NAND3 nfet whose drain stands at vdd and whose
*   source floats in the stack forms little channel, while the replica's nfet forms a full channel on
*   vss. So the data-dependent part that the replica leaves out is the stacked nfets' channel charge
*   as well as the Miller charge, and the real means differ from phase to phase with the data (ph90
*   19.3, ph180 17.8, ph270 18.2 fF here). On clk250, by the same reading, the transmission gates
*   whose data stands at the level that keeps them off do the same on a smaller scale. A variant
*   that moves 5 of the 10 um of NAND3 nfet on each phase to source and drain on vdd (body on vss)
*   gave 18.7 fF on ph90 and 27.2 fF on ph0 (replica only, same sources, tt, run-folder deck
*   build/loads/ser8_variant.spice); it is not what this file holds.
*   The same deck at ss_125C_1v71 and ff_n40C_1v89 gives the same picture: replica against real mean
*   +3.7 % (ph90 rising) .. +27.7 % (ph180 falling) at ss, +4.3 .. +30.9 % at ff; clk250 +11.4 / +12.2 %
*   (ss), +8.4 / +9.3 % (ff); rising and falling together, ph90 +9.0 / +10.0 %, ph180 +18.2 /
*   +20.3 % (ss / ff).
*   Not run: other data patterns, mismatch, an extracted layout.
*
.subckt ser8_clocks clk250 ph0 ph90 ph180 ph270 vdd vss
* ---- clk250: the half-select inverter, sel_b = not clk250 (ser_retime's xnsel / xpsel)
xnsel sel_b clk250 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsel sel_b clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clk250's lumped gates: eight dff_tspc clocks, four nfet and four pfet transmission gates on clk250
xlcn vss clk250 vss vss sky130_fd_pr__nfet_01v8 w=13.04 l=0.15 ad=3.7816 as=3.7816 pd=26.66 ps=26.66
xlcp vdd clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=10.64 l=0.15 ad=3.0856 as=3.0856 pd=21.86 ps=21.86
* sel_b's lumped gates: the four nfet and four pfet transmission gates on sel_b
xlsn vss sel_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlsp vdd sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- ph0: the half register's clock inverter, ph0_b = not ph0 (ser_retime's xnph / xpph)
xnph ph0_b ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpph ph0_b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* ph0_b's lumped gates: the four half-register dff_tspc clocks
xlbn vss ph0_b vss vss sky130_fd_pr__nfet_01v8 w=5.68 l=0.15 ad=1.6472 as=1.6472 pd=11.94 ps=11.94
xlbp vdd ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
* ph0's lumped gates: the two late-register dff_tspc clocks and two ser_mux4 NAND3 inputs
xl0n vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=12.84 l=0.15 ad=3.7236 as=3.7236 pd=26.26 ps=26.26
xl0p vdd ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=10.24 l=0.15 ad=2.9696 as=2.9696 pd=21.06 ps=21.06
* ---- ph90, ph180, ph270: two ser_mux4 NAND3 inputs each, lumped
xl1n vss ph90 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl1p vdd ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2n vss ph180 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2p vdd ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl3n vss ph270 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl3p vdd ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ser8_clocks
