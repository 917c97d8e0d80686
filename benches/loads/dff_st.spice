* dff_st: positive-edge D flip-flop, static master-slave (CELSI, SKY130, ngspice): a reference flip-flop
* of the benches, not a cell of the IP
*
* What it is now
*   No block of the IP and no bench load uses this flip-flop. It was des8's flip-flop (20 a bit);
*   des8 is built of cells/dff_ms.spice, this flip-flop's core without its two clock inverters, its
*   input inverter and its output inverter, on clock phases that one buffer makes for a whole register.
*   The receiver benches that loaded rx_fe's latch outputs with this flip-flop's d input now load them
*   with des8's own input stage (benches/loads/des8_input.spice). It stays here, with its own bench
*   (benches/loads/dff_st_tb.spice), as the reference against which dff_ms's and dff_tspc's headers
*   quote their figures; its figures below are from that bench as it stood in cells/ and
*   benches/blocks/ (not rerun after the move: the circuit is unchanged).
*
* Function
*   q takes the value of d at each rising edge of clk and holds it until the next rising edge, however
*   long the clock stays high or low: every internal node is driven or held by feedback in both clock
*   levels. Non-inverting. No reset. The dynamic cells/dff_tspc.spice, 11 MOSFETs, left a stored
*   bit on a floating node while the clock stood still (failure note dff_tspc-stopped-clock), and
*   keepers on those nodes slowed it several-fold (failure note dff_tspc-keepers); it stays in
*   ser_retime only, whose clocks (clk250 and ph0, from the clock source) run whenever the serialiser
*   is powered.
*
* Topology (transmission-gate master-slave with clocked feedback, a local two-inverter clock, 24 MOSFETs)
*   input inverter:  dn = not d (keeps d's load to one small gate pair)
*   local clock:     ckn = not clk, ckp = not ckn
*   master latch, transparent while clk is low: TG1 (nfet on ckn, pfet on ckp) passes dn to m;
*                    mn = not m (xm1); while clk is high a clocked inverter (xfm*) drives m = not mn
*   slave latch, transparent while clk is high: TG2 (nfet on ckp, pfet on ckn) passes mn to s;
*                    sn = not s (xs1); while clk is low a clocked inverter (xfs*) drives s = not sn
*   output inverter: q = not sn, static; q = s = not mn = m = not dn = d
*   Each clocked feedback inverter is off while its latch is transparent, so no device fights a
*   transmission gate's write (no ratio to hold at any corner); each latch node is driven by its TG or
*   by its feedback in every clock level, so none floats when a clock stops.
*
* Ports (in order): d clk q vdd vss
*   d     in   CMOS data; one inverter input (0.42 / 0.64 um): 1.38 fF (charge over one edge, tt and ss)
*   clk   in   CMOS clock, rising edge active; one inverter input (0.42 / 0.84 um): 1.64 fF (same)
*   q     out  CMOS, static; sized for up to 20 fF (a ser_mux4 NAND3 input of 14 fF and 5 fF of wire)
*   vdd vss    1.8 V +-5% (1.71 .. 1.89 V); nfet bodies on vss, pfet bodies on vdd
*
* Node voltages: every node is full-swing CMOS (0 or vdd) in both clock levels; no bias node.
* Branch currents: no static path (each inverter's devices share an input; each clocked inverter has
*   its clock devices in series with its data devices). Dynamic current: the local clock inverters
*   switch every cycle (about 4.5 fF on ckn and 3 fF on ckp: 7.5 fF * vdd * 1 GHz, 13 uA at
*   1.8 V), the latches and q when the data changes. Measured: 29.1 uA (tt), 28.5 uA (ss), 30.1 uA (ff)
*   at 1 GHz with PRBS data and 20 fF on q (the TSPC cell: 16 uA).
*
* Sizes (L = 0.15 um everywhere; one finger each; ad = as = 0.29*W, pd = ps = 2*(W + 0.29))
*   Current per um at |Vgs| = |Vds| = vdd (dc check of the kit models): nfet 477 / 318 / 661 uA,
*   pfet 183 / 154 / 204 uA (tt / ss / ff); nfet : pfet about 2.6 : 1 at tt.
*   - Clock inverters 0.42 / 0.84 um: ckn carries TG1's nfet, TG2's pfet, a feedback device of each
*     latch and the second inverter, 3.4 um of gate (about 4.5 fF); 0.84 um of pfet charges it in
*     t50 ~ 0.69 * (0.75 * 1.71 V / (0.84 * 154 uA)) * 4.5 fF ~ 31 ps at ss. The pair sets the
*     flip-flop's clock load to one inverter (1.6 fF, against the TSPC cell's 3.0 fF).
*   - TG1 0.42 / 0.64 um, TG2 0.64 / 1.26 um: TG2 drives s, the slave inverter's 1.9 um of gate and the
*     feedback drains (about 4 fF) from xm1, and sets most of the clock-to-q; TG1 drives m (xm1's
*     1.26 um and drains, about 2.5 fF) from the input inverter, and sets the setup time.
*   - Input inverter 0.42 / 0.64 um and xm1 0.42 / 0.84 um: small, for d's load (1.4 fF, as the
*     TSPC cell's: rx_fe's latch outputs drive d in des8).
*   - Slave inverter xs1 0.64 / 1.26 um: drives the output inverter (2.25 um of gate, about 3 fF).
*   - Feedback inverters 0.42 um, all four devices: they only hold a node while its TG is off.
*   - Output inverter xpo 1.5 um, xno 0.75 um: 20 fF load; R_p ~ 0.75 * 1.71 V / (1.5 um * 154 uA/um)
*     ~ 5.6 kohm, t50 ~ 0.69 * R * C ~ 77 ps at ss; the nfet at half width gives about the same fall.
*
* Figures of one flip-flop (deck benches/loads/dff_st_tb.spice, run when it was benches/blocks/dff_st_tb.spice, schematic, run at each corner as
*   python3 -m celsi.ngspice benches/loads/dff_st_tb.spice --header HEADER: 1 GHz clock with 40 ps
*   edges behind 50 ohm, 40 bits on d (0, then 39 of PRBS7) behind 500 ohm, 20 fF on q unless named;
*   50 % points; setup and hold by bisection on d's offset from the clock, to 6 ps; each edge from the
*   second on is checked; run 34: four more flip-flops with the clock stopped low and high after
*   storing a 0 and a 1, d switched to the opposite value 0.3 ns after the last edge)
*                                      tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
*   bits taken wrongly, 1 GHz              0 of 38        0 of 38        0 of 38
*   clock-to-q rise / fall, 20 fF        239 / 230      308 / 317      193 / 176   ps
*   clock-to-q rise / fall, 3 fF         176 / 179      235 / 244      134 / 137   ps
*   setup / hold, 40 ps clock edges       61 / -27       84 / -21      43 / -16    ps
*   setup / hold, 200 ps clock edges      31 / 8         43 / 14       20 / 2      ps
*   largest move of q, 20 fF / 3 fF      0.3 / 0.5      0.3 / 0.5      0.3 / 0.6   mV
*   largest move of the slave node s       110            98           122        mV
*   errors: 300 ps edges at 1 GHz;           0              0              0
*           1 ns edges at 250 MHz;           0              0              0
*           100 ns period (50 ns phases)     0              0              0
*   stopped clock, 10 us (low: 0, 1;     held 4 of 4    held 4 of 4    held 4 of 4
*     high: 0, 1), largest move of q     < 0.001        0.013          < 0.001   mV
*   clk / d input (charge over one edge)  1.64 / 1.38    1.64 / 1.39    1.67 / 1.39   fF
*   The TSPC cell (cells/dff_tspc.spice) in the same deck (tt / ss / ff): clock-to-q rise / fall 148 / 142, 195 / 191,
*   121 / 111 ps (20 fF); setup / hold 61 / 14, 66 / 14, 49 / 14 ps (40 ps edges); clk 3.0 fF, d 1.4 fF;
*   16 uA; with its clock stopped it lost a stored 1 (clock low) and both values (clock high) within
*   10 us at ss (failure note dff_st-stopped-clock). The kit's dfxtp_1 (tt / ss / ff): clock-to-q
*   322 / 230, 418 / 324, 263 / 174 ps; setup / hold 78 / -21, 107 / -39, 61 / -16 ps; 21 / 20 / 23 uA.
*   This cell is 65 .. 126 ps slower from clock to q than the TSPC cell; against the kit's flip-flop it
*   is 70 .. 110 ps faster on the rising output and as fast on the falling one, with negative hold.
*   What ser8 and des8 needed from it (when it was des8's): setup under 0.2 ns and clock-to-q under 0.45 ns at ss inside
*   des8 (the E retime takes the E register 0.5 ns after it changes), positive clock-to-q for the hold
*   side of ser_retime's windows (ser_retime's header); in the blocks: benches/blocks/ser8_tb.spice
*   (ser_retime) and benches/blocks/des_words.spice, des_start.spice, des_margin.spice (des8).
*
.subckt dff_st d clk q vdd vss
* input inverter: dn = not d
xdin dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdip dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* local clock: ckn = not clk, ckp = not ckn
xi1n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master, transparent while clk is low: m = dn through TG1, mn = not m; clocked feedback mn -> m while clk is high
xt1n m ckn dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p m ckp dn vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm1n mn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p mn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfm1p fmp mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm2p m ckn fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm2n m ckp fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm1n fmn mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while clk is high: s = mn through TG2, sn = not s; clocked feedback sn -> s while clk is low
xt2n s ckp mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xt2p s ckn mn vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1n sn s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs1p sn s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfs1p fsp sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2p s ckp fsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2n s ckn fsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs1n fsn sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: q = not sn, static
xpo q sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xno q sn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends dff_st
