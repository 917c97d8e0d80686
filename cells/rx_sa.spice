* rx_sa: StrongARM slicer (clocked comparator) with a buffered output pair, resets while clk is low
*
* Function
*   While clk is low, both outputs are reset to vdd. On clk rising the slicer compares inp with inn
*   and one output falls: outn falls when inp > inn (outp stays high), outp falls when inp < inn.
*   The decision holds until clk falls. The outputs drive rx_sr (s = outn, r = outp) at full swing:
*   the losing output dips by at most 0.10 V below vdd (rx_sa_tb below: 81 mV at tt, 69 mV at ss,
*   101 mV at ff), so rx_sr never sees both inputs low.
*
* Topology (StrongARM latch, then a two-inverter buffer on each regenerating node)
*   xm0: clocked tail nfet (gate clk) from node ts to vss.
*   xm1 (gate inp) from ts to sn, xm2 (gate inn) from ts to sp: input pair.
*   xm3 (gate xp) from sn to xn, xm4 (gate xn) from sp to xp: cross-coupled nfets.
*   xm5 (gate xp) and xm6 (gate xn): cross-coupled pfets from vdd to xn and xp.
*   xm7, xm8 (gate clk): reset pfets on xn and xp; xm9, xm10 (gate clk): on sn and sp.
*   xm11 (gate clk): equaliser pfet from xn to xp; xm12 (gate clk): from sn to sp. While clk is low they
*   tie each node to its partner, so that what the last decision left on the pair (the winner's side at
*   0 V, the loser's at 0.9 V or more) is gone by the next edge however far the reset pfets got.
*   Buffers: bn = not xn (xb1), outn = not bn (xb2); bp = not xp (xc1), outp = not bp (xc2). The
*   regenerating nodes see only the first inverter's gate, the same on both sides in either state of
*   the latch behind.
*   xr_on, xr_op (gate clk): output reset pfets, outn and outp to vdd while clk is low, so that the
*   second inverter's pfet can be of minimum width.
*   When inp > inn, xm1 discharges sn first, xm3 then pulls xn down first, and the cross-coupled
*   pair regenerates: xn to 0, xp back to vdd; bn rises and outn falls.
*
* Ports (order of the block list): inp inn clk outp outn vdd vss
*   inp, inn  from rx_preamp's outp and outn, common mode about VDD - 0.4 V (1.28 .. 1.47 V).
*   clk       1 GHz, 50% duty, from the byte-wide clock buffer; input 18.4 .. 18.6 fF of the devices
*             (rx_sa_tb below), and in the drawn rx_fe about 13.1 fF of the clock's wiring on top
*             (extracted, rx_fe's header). That is more than the 15 fF first budgeted for a slicer's
*             clock; clk_buf was resized for the byte's load that this makes (its header: about
*             420 fF a side, 22/44 um output stages).
*   outp, outn  to rx_sr.
*   vdd       1.71 .. 1.89 V; vss ground. nfet bodies on vss, pfet bodies on vdd.
*
* Currents and node voltages: no static current. Reset: xn = xp = sn = sp = vdd, bn = bp = 0,
*   outp = outn = vdd, ts at about VDD - 0.4 - Vt. Average supply current at 1 GHz with a 10 mV input
*   alternating in sign: 148 uA (tt), 150 uA (ss), 151 uA (ff) (benches/blocks/rx_sa_tb.spice,
*   schematic, the devices alone; the cell before its resize, with the estimated wire loads: 126 /
*   128 / 127 uA; before its output reset, with the buffer of 0.42 / 2.0 and 1.6 / 2.4 um: 109 / 109 /
*   112 uA; the first cell, without buffers: 70 / 70 / 72 uA).
*
* Sizes and the reason for each (hand figures and bench runs; the benches measure the real ones)
*   The present sizes were set for the wiring that the drawn rx_fe puts on the slicer's nets (its
*   extraction: about 11.5 fF on each of xn and xp against the 1 fF estimated, 7 fF on each of sn and
*   sp against none, 10 fF on outn against 2 fF, 13 fF on each slicer's clock), by runs of the decide
*   bench on the extracted layout at ss_125C_1v71 (`signoff sim signoff/rx_fe.toml decide --corner
*   ss_125C_1v71`, the layout and sizes of each step; intermediate steps not kept). Before the resize
*   the extracted cell missed the decision_time row (at most 350 ps; failure note
*   rx_fe-extracted-decision-time); the steps below, in this order, took it at ss from 399 ps to
*   381, 356, 339 and 333 ps. As built, with the floor plan's short clock and input wires and clk_buf
*   resized, the same bench on the extracted layout gives 244.3 ps (tt), 331.2 ps (ss) and 184.9 ps
*   (ff) (the `.ci/run` of commit 1359da1, `signoff run signoff/rx_fe.toml`, 16 decisions a corner,
*   each flipping its latch); on the schematic (--schematic) 153.8 / 207.1 / 105.9 ps.
*   xm1, xm2: nfet_01v8, w = 4 um, l = 0.15 um (unchanged by the resize). The input common mode
*        (1.30 V or more) leaves Vgs - Vt of about 0.8 V at the start of evaluation, so a standard-Vt
*        pair is fast enough.
*        Offset: sigma(dVth) = sqrt(2) * 3.356 mV*um * (0.064/l + 0.992) * (0.245/w + 0.965)
*        / sqrt(w*l) = sqrt(2)*3.356*1.419*1.026/0.775 = 8.9 mV at the slicer's input, 1.9 mV at the
*        pad after the preamp's gain of 4.7 (the kit's length and width factors, tt_mm section).
*        Load on the preamp: about 6 fF an input, 12 fF a side for the two slicers of an rx_fe (budget
*        20 fF a side), gates alone (the drawn rx_fe adds 14.6 / 17.7 fF of wiring on pa_p / pa_n).
*        A 6 um pair took clk -> q 5 ps shorter at ss but brought the preamp's fitted pole from 2.89
*        to 2.27 GHz at tt (an earlier cell; benches/model/pa_fit.spice by hand on the tt blocks run's
*        netlist, fitted by celsi.blockruns.fit_preamp; exploratory, not kept).
*   xm0: nfet_01v8, w = 6 um, l = 0.15 um (was 4 um), with xm3 / xm4 and xm5 / xm6 below: the
*        regeneration works against the wiring capacitance, which now outweighs the devices' own;
*        together 381 -> 356 ps at ss (extracted, decide). It sets the largest part of the clock load.
*        On earlier schematic cells (estimated wires, not the present buffer), 5, 6 and 8 um had taken
*        clk -> q at ss from 283 ps to 277, 273 and 268 ps and the clock input to 10.5, 11.9 and
*        14.5 fF, and 4 um was kept then for the clock load (exploratory, rx_sa_tb).
*   xm3, xm4: nfet_01v8, w = 4.5 um (was 3 um); xm5, xm6: pfet_01v8, w = 2 um (was 1.5 um)
*        (l = 0.15 um): the regeneration (with xm0, above). Measured time constant
*        (benches/blocks/rx_sa_hyst.spice: the growth of xp - xn from 50 mV to 400 mV in a +2 mV
*        decision, over ln 8; schematic, the devices alone): 31.7 ps (tt), 39.9 ps (ss), 20.7 ps (ff)
*        (the cell before its resize, with the estimated wires: 31.1 / 39.2 / 22.9 ps; the cell before
*        that, with its lighter first buffer inverter: 30.0 / 37.9 / 22.1 ps). The schematic's tau
*        barely moves: the wider devices bring their own capacitance, and on the schematic no wiring
*        stands against them; the gain is on the extracted cell (381 -> 356 ps, above). The decision
*        times of +20 mV and +2 mV, (t2 - t20) / ln 10, give 3.9 / 9.0 / 1.2 ps (the cell before: 4.9 /
*        10.2 / 2.2 ps; the pair does not start regenerating from the input's own difference: the
*        common-mode discharge sets the start, so this figure is not tau). Of earlier cells
*        (exploratory, not kept): at ss with the 6 um pair, nfets of 4 um took clk -> q 1 ps longer
*        and left 0.9 mV of hysteresis against 0.4 mV with 3 um; the first cell (2 um nfets and pfets
*        straight into rx_sr) decided the +2 mV input after -200 mV wrong at ss; with the buffer
*        before the resize, cross-coupled pfets of 0.84 um took clk -> q at ss 5 ps shorter but the
*        thresholds' mean to +1.3 mV and tau to 47 ps.
*   xm7, xm8: pfet_01v8, w = 1.5 um (was 0.5 um); xm9, xm10: w = 1.0 um (was 0.42 um) (l = 0.15 um):
*        with the extracted wiring, xn took 300 ps at ss to reset after clk fell (xm7 of 0.5 um
*        charging about 21 fF), bn fell late, and outn / outp were still at 0.7 / 0.95 V at the next
*        clock edge, so rx_sr saw its old set. With these and the output resets of 1.2 um (below):
*        399 -> 381 ps at ss, and the two outputs back within 266 / 288 ps of clk falling (from
*        491 / 557 ps) (extracted, decide).
*   Equalisers xm11 1 um, xm12 0.5 um (l = 0.15 um; unchanged). The reset pfets alone left the last
*        decision on the nodes: the first cell (1 um on xn and xp, 0.5 um on sn and sp, no equaliser)
*        put the threshold after a -200 mV decision 5.0 mV above zero and the one after a +200 mV
*        decision 5.2 mV below (10.2 mV apart at ss, 7.5 mV at tt, 12.0 mV at ff; failure note
*        rx_sa-decision-memory). In exploratory runs of rx_sa_hyst at ss_125C_1v71 (earlier variants,
*        not kept): with the xn - xp equaliser but none on sn - sp, 1.7 mV (pair and tail of 5 um);
*        with neither, 4.9 mV; with both, under 0.6 mV (with the 6 um pair); the cell before the
*        resize 0.12 mV; as it stands 0 at every corner (the two searches end in the same 1.2 uV step;
*        Measured below).
*   Buffers: xb1 / xc1 nfet 0.84 um (was 0.42), pfet 3.5 um (was 2.5): switches high (threshold not
*        measured), early on the winning node's fall, and drives bn's wiring (5.4 fF extracted) and
*        the second inverter's 3.42 um of gate. On the losing side, whose node dips to 0.90 .. 0.96 V,
*        its output rises to 0.21 V (tt), 0.17 V (ss) and 0.48 V (ff) (a copy of rx_sa_tb that also
*        probes bn and bp, not kept); at ff that is at the second inverter's nfet threshold, and the
*        losing port dips to 1.789 V (of 1.89). xb2 / xc2 nfet 3.0 um (was 2.0), pfet 0.42 um:
*        skewed low, so outn falls as soon as bn rises past the nfet's threshold; the wider nfet
*        drives outn's wiring (10 fF extracted) and rx_sr's input (about 9 fF). The pfet only holds the
*        output high: the reset is xr_on / xr_op's. Both buffer changes, with the layout's straight
*        latch wires: 356 -> 339 ps at ss, and with sn and sp joined under the nfet row 333 ps
*        (extracted, decide). Of earlier cells (exploratory): a 2.5 um first-inverter pfet left
*        1.2 mV of hysteresis at ss through its Miller charge in a variant with the 6 um pair and the
*        older second stage; the buffer of 0.42 / 2.0 um, then 1.6 / 2.4 um, without output reset, took
*        clk -> q to 273 / 289 ps at ss.
*   xr_on, xr_op: pfet 1.2 um (was 0.8 um) (gate clk): the output reset against outn's and outp's
*        wiring (above, with xm7 .. xm10). Before them, with the minimum pfet alone, outp came back
*        only to 1.37 V by 30 ps before the next clock edge at ss and rx_sr's ri was still high
*        (1.58 V), so q's pull-down was on when the next set came (failure note
*        rx_sa-skewed-buffer-reset). On the schematic, outn is back at vdd/2 161 ps (tt), 195 ps (ss)
*        and 137 ps (ff) after clk falls at vdd/2 (the same probing copy of rx_sa_tb).
*   Clock load: xm0 (6 um) + reset and equaliser pfets (6.5 um in all) + output reset pfets (2.4 um):
*        14.9 um of gate at L = 0.15 um (was 8.94 um); measured as the charge into clk over one rising
*        edge and its evaluation, divided by vdd: 18.4 fF (tt), 18.5 fF (ss), 18.6 fF (ff)
*        (rx_sa_tb, schematic; the cell before its resize: 11.1 / 11.0 / 11.3 fF; before its output
*        reset: 9.3 / 9.2 / 9.5 fF; the first cell: 8.9 / 8.9 / 9.1 fF).
*   Junction areas (lane plan): one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
*   No estimated wire load: the slicer is drawn inside rx_fe (layout/rx_fe.py), whose extraction
*   carries its wiring (1 fF on xn and xp and 2 fF on outp and outn were estimated before the layout;
*   the strobe's dummy slicers, schematic, go without them).
*
* Measured (schematic, the devices alone (no wire estimate is left in the cells), each at
* tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 by `python3 -m celsi.ngspice BENCH --header
* build/hdr/CORNER.spice --out build/runs/sa_CORNER` (and sa_hyst_CORNER), signoff's corner header)
*   benches/blocks/rx_sa_tb.spice: +-10 mV differential at VDD - 0.4 V common mode through 3.3 kohm,
*   alternating in sign over four cycles; rx_sr (q starting at 0) loaded by des8's input stage
*   (benches/loads/des8_input.spice) and 10 fF:
*   corner  clk 50% -> xn / xp 50%  -> outn / outp 50%  losing side's lowest  clk -> q rise / fall
*                                                       (node, port)
*   tt       79 .. 83 ps            146 .. 151 ps       0.93 V, 1.719 V of 1.80  175.7 .. 180.1 / 180.6 ps
*   ss      115 .. 120 ps           190 .. 195 ps       0.96 V, 1.641 V of 1.71  224.4 .. 229.5 / 233.8 ps
*   ff       49 .. 51 ps             99 .. 101 ps       0.90 V, 1.789 V of 1.89  123.1 .. 125.6 / 124.2 ps
*   (the cell before its resize, with the estimated wires, same bench: clk -> q 183 .. 188 / 186 ps
*   (tt), 235 .. 241 / 242 ps (ss), 137 .. 140 / 137 ps (ff); before its output reset: 207 .. 213 /
*   222 ps (tt), 267 .. 273 / 289 ps (ss), 157 .. 160 / 168 ps (ff).)
*   benches/blocks/rx_sa_hyst.spice: the threshold (inp - inn at which the decision flips, by 14
*   bisection steps from +-10 mV: 1.2 uV) in the cycle after a -200 mV and after a +200 mV decision,
*   the same load:
*   corner  after -200 mV   after +200 mV   hysteresis (difference)   clk -> q, +20 mV / +2 mV
*   tt      +0.370 mV       +0.370 mV       0 (same 1.2 uV step)      163.0 / 202.7 ps
*   ss      +0.490 mV       +0.490 mV       0 (same 1.2 uV step)      209.0 / 257.7 ps
*   ff      +0.030 mV       +0.030 mV       0 (same 1.2 uV step)      115.9 / 137.0 ps
*   (the cell before its resize: hysteresis 0.020 / 0.120 / 0.000 mV, thresholds' mean +0.30 / +0.61
*   / +0.09 mV.) The thresholds' mean is +0.37, +0.49, +0.03 mV; the slicer is symmetric, so it is the
*   bench's unequal loads behind it (rx_sr's s and r; q loaded, qb not) reaching the regenerating
*   nodes through the buffer (not separated further). The first cell (same bench, run with its
*   outputs as the regenerating nodes): +3.77 / -3.77 mV (tt), +5.05 / -5.17 mV (ss), +5.97 /
*   -5.99 mV (ff).
*   Met: clk -> q at most 250 ps at ss with 10 mV at the slicer (rx_sr's header): 229.5 ps (rise),
*   233.8 ps (fall); hysteresis under 1 mV at every corner.
*   Over its first budget: the clock input (18.4 .. 18.6 fF) against the 15 fF first budgeted; clk_buf
*   was resized for it (Ports, above; failure note rx_sa-clock-load-resize).

.subckt rx_sa inp inn clk outp outn vdd vss
* clocked tail
xm0 ts clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input pair
xm1 sn inp ts vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 sp inn ts vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled nfets (regeneration)
xm3 xn xp sn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4 xp xn sp vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* cross-coupled pfets (regeneration, restore of the losing node)
xm5 xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset pfets: regenerating nodes and the pair's drains
xm7 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm8 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm9 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalisers, on while clk is low: xn to xp and sn to sp (no memory of the last decision)
xm11 xn clk xp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 sn clk sp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffer, side n: bn = not xn (skewed: switches high), outn = not bn (skewed: switches low)
xb1n bn xn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1p bn xn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xb2n outn bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2p outn bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer, side p: bp = not xp, outp = not bp
xc1n bp xp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p bp xp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc2n outp bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p outp bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output reset pfets (gate clk): outn and outp to vdd while clk is low
xr_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xr_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends rx_sa
