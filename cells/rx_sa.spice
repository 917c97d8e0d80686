* rx_sa: StrongARM slicer (clocked comparator) with a buffered output pair, resets while clk is low
*
* Function
*   While clk is low, both outputs are reset to vdd. On clk rising the slicer compares inp with inn
*   and one output falls: outn falls when inp > inn (outp stays high), outp falls when inp < inn.
*   The decision holds until clk falls. The outputs drive rx_sr (s = outn, r = outp) at full swing:
*   the losing output stays within 43 mV of vdd, so rx_sr never sees both inputs low.
*
* Topology (StrongARM latch, then a two-inverter buffer on each regenerating node)
*   xm0: clocked tail nfet (gate clk) from node ts to vss.
*   xm1 (gate inp) from ts to sn, xm2 (gate inn) from ts to sp: input pair.
*   xm3 (gate xp) from sn to xn, xm4 (gate xn) from sp to xp: cross-coupled nfets.
*   xm5 (gate xp) and xm6 (gate xn): cross-coupled pfets from vdd to xn and xp.
*   xm7, xm8 (gate clk): reset pfets on xn and xp; xm9, xm10 (gate clk): on sn and sp.
*   xm11 (gate clk): equaliser pfet from xn to xp; xm12 (gate clk): from sn to sp. While clk is low they
*   tie each node to its partner, so that what the last decision left on the pair (the winner's side at
*   0 V, the loser's at 1.0 V or more) is gone by the next edge however far the reset pfets got.
*   Buffers: bn = not xn (xb1), outn = not bn (xb2); bp = not xp (xc1), outp = not bp (xc2). The
*   regenerating nodes see only the first inverter's gate, the same on both sides in either state of
*   the latch behind.
*   When inp > inn, xm1 discharges sn first, xm3 then pulls xn down first, and the cross-coupled
*   pair regenerates: xn to 0, xp back to vdd; bn rises and outn falls.
*
* Ports (order of the block list): inp inn clk outp outn vdd vss
*   inp, inn  from rx_preamp's outp and outn, common mode about VDD - 0.4 V (1.28 .. 1.47 V).
*   clk       1 GHz, 50% duty, from the byte-wide clock buffer; input 9.1 .. 9.5 fF (budget 15 fF).
*   outp, outn  to rx_sr; each carries the estimated wire load cw_<net>.
*   vdd       1.71 .. 1.89 V; vss ground. nfet bodies on vss, pfet bodies on vdd.
*
* Currents and node voltages: no static current. Reset: xn = xp = sn = sp = vdd, bn = bp = 0,
*   outp = outn = vdd, ts at about VDD - 0.4 - Vt. Average supply current at 1 GHz with a 10 mV input
*   alternating in sign: 109 uA (tt), 109 uA (ss), 112 uA (ff) (benches/blocks/rx_sa_tb.spice; the
*   first cell, without buffers: 70 / 70 / 72 uA).
*
* Sizes and the reason for each (hand figures; the benches measure the real ones)
*   xm1, xm2: nfet_01v8, w = 4 um, l = 0.15 um. The input common mode (1.30 V or more) leaves
*        Vgs - Vt of about 0.8 V at the start of evaluation, so a standard-Vt pair is fast enough.
*        Offset: sigma(dVth) = sqrt(2) * 3.356 mV*um * (0.064/l + 0.992) * (0.245/w + 0.965)
*        / sqrt(w*l) = sqrt(2)*3.356*1.419*1.026/0.775 = 8.9 mV at the slicer's input, 1.9 mV at the
*        pad after the preamp's gain of 4.7 (the kit's length and width factors, tt_mm section).
*        Load on the preamp: about 6 fF an input, 12 fF a side for the two slicers of an rx_fe (budget
*        20 fF a side). A 6 um pair took clk -> q 5 ps shorter at ss but brought the preamp's fitted pole
*        from 2.89 to 2.27 GHz at tt (benches/model/pa_fit.spice by hand on the tt blocks run's netlist,
*        fitted by celsi.blockruns.fit_preamp; exploratory, not kept).
*   xm0: nfet_01v8, w = 4 um, l = 0.15 um. It sets most of the clock load; 5, 6 and 8 um took clk -> q
*        at ss from 283 ps to 277, 273 and 268 ps (fall) but the clock input to 10.5, 11.9 and 14.5 fF
*        (rx_sa_tb's measure), on a clock that clk_buf drives into sixteen slicers; kept at 4 um.
*   xm3, xm4: nfet_01v8, w = 3 um; xm5, xm6: pfet_01v8, w = 1.5 um (l = 0.15 um): the regeneration.
*        Measured time constant (benches/blocks/rx_sa_hyst.spice: the growth of xp - xn from 50 mV to
*        400 mV in a +2 mV decision, over ln 8): 30.0 ps (tt), 37.9 ps (ss), 22.1 ps (ff); the
*        decision times of +20 mV and +2 mV, (t2 - t20) / ln 10, give 4.7 / 9.8 / 2.2 ps (the pair
*        does not start regenerating from the input's own difference: the common-mode discharge sets
*        the start, so this figure is not tau). In exploratory runs at ss (not kept; 6 um pair), nfets
*        of 4 um took clk -> q 1 ps longer and left 0.9 mV of hysteresis against 0.4 mV with 3 um.
*        The first cell (2 um nfets and pfets straight into rx_sr) could not be measured this way: it
*        decided the +2 mV input after -200 mV wrong at ss.
*   xm7, xm8: pfet_01v8, w = 0.5 um; xm9, xm10: w = 0.42 um; equalisers xm11 1 um, xm12 0.5 um
*        (l = 0.15 um). The reset pfets alone left the last decision on the nodes: the first cell
*        (1 um on xn and xp, 0.5 um on sn and sp, no equaliser) put the threshold after a -200 mV
*        decision 5.0 mV above zero and the one after a +200 mV decision 5.2 mV below (10.2 mV apart
*        at ss, 7.5 mV at tt, 12.0 mV at ff; failure note rx_sa-decision-memory). In exploratory runs
*        of rx_sa_hyst at ss_125C_1v71 (variants of this cell, not kept): with the xn - xp equaliser
*        but none on sn - sp, 1.7 mV (pair and tail of 5 um); with neither, 4.9 mV; with both, under
*        0.6 mV (with the 6 um pair); 0.24 mV as built (Measured).
*   Buffers: xb1 / xc1 nfet 0.42 um, pfet 2.0 um: switches at about 0.9 V (ss), above the losing node's
*        lowest point (0.95 .. 0.98 V) and early on the winning node's fall; xb2 / xc2 nfet
*        1.6 um, pfet 2.4 um: drives rx_sr's input (an inverter of 0.42 / 2.0 um and a 6 um pfet gate,
*        about 12 fF) and the wire. A first inverter of 0.42 / 2.5 um was 3 ps faster but left 1.2 mV
*        of hysteresis at ss (its Miller charge carries the state of the latch behind back onto xn;
*        exploratory run, with a second inverter of 2.0 / 3.0 um and the 6 um pair, not kept).
*   Clock load: xm0 (4 um) + reset and equaliser pfets (3.34 um in all) at L = 0.15 um; measured as the
*        charge into clk over one rising edge and its evaluation, divided by vdd: 9.3 fF (tt),
*        9.2 fF (ss), 9.5 fF (ff) (the first cell: 8.9 / 8.9 / 9.1 fF).
*   Junction areas (lane plan): one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
*   cw_xn, cw_xp: estimated wire load of the latch nodes to the buffer, 1 fF each; cw_outp, cw_outn:
*        of the route to rx_sr, 2 fF each.
*
* Measured (schematic, each at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 by
* `python3 -m celsi.ngspice BENCH --header build/hdr/CORNER.spice`, signoff's corner header)
*   benches/blocks/rx_sa_tb.spice: +-10 mV differential at VDD - 0.4 V common mode through 3.3 kohm,
*   alternating in sign over four cycles; rx_sr (q starting at 0) loaded by des8's input stage
*   (benches/loads/des8_input.spice) and 10 fF:
*   corner  clk 50% -> xn / xp 50%  -> outn / outp 50%  losing side's lowest: node, port  clk -> q rise / fall
*   tt       78 .. 82 ps            171 .. 176 ps       0.96 V, 1.763 V (of 1.80)        207 .. 213 / 222 ps
*   ss      113 .. 119 ps           223 .. 229 ps       0.98 V, 1.679 V (of 1.71)        267 .. 273 / 289 ps
*   ff       53 .. 55 ps            128 .. 131 ps       0.95 V, 1.847 V (of 1.89)        157 .. 160 / 168 ps
*   benches/blocks/rx_sa_hyst.spice: the threshold (inp - inn at which the decision flips, by 14
*   bisection steps from +-10 mV: 1.2 uV) in the cycle after a -200 mV and after a +200 mV decision,
*   the same load:
*   corner  after -200 mV   after +200 mV   hysteresis (difference)   clk -> q, +20 mV / +2 mV
*   tt      +0.010 mV       +0.010 mV       0.000 mV                  193 / 241 ps
*   ss      +0.130 mV       -0.110 mV       0.240 mV                  250 / 309 ps
*   ff      +0.010 mV       +0.010 mV       0.000 mV                  147 / 181 ps
*   The first cell (same bench, run with its outputs as the regenerating nodes): +3.77 / -3.77 mV (tt),
*   +5.05 / -5.17 mV (ss), +5.97 / -5.99 mV (ff).
*   Not met: clk -> q at most 250 ps at ss with 10 mV at the slicer (rx_sr's header): 273 ps (rise) and
*   289 ps (fall). See rx_sr's header for why the fall takes four gate stages after the latch.

.subckt rx_sa inp inn clk outp outn vdd vss
* clocked tail
xm0 ts clk vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair
xm1 sn inp ts vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 sp inn ts vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled nfets (regeneration)
xm3 xn xp sn vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 xp xn sp vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled pfets (regeneration, restore of the losing node)
xm5 xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset pfets: regenerating nodes and the pair's drains
xm7 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm9 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equalisers, on while clk is low: xn to xp and sn to sp (no memory of the last decision)
xm11 xn clk xp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 sn clk sp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffer, side n: bn = not xn (skewed: switches at about 0.9 V), outn = not bn
xb1n bn xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p bn xn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n outn bn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xb2p outn bn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* output buffer, side p: bp = not xp, outp = not bp
xc1n bp xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p bp xp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2n outp bp vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc2p outp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* estimated wire load
cw_xn xn vss 1f
* estimated wire load
cw_xp xp vss 1f
* estimated wire load
cw_outp outp vss 2f
* estimated wire load
cw_outn outn vss 2f
.ends rx_sa
