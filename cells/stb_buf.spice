* stb_buf: strobe receiver's differential-to-single-ended buffer, non-inverting.
*
* Function: turns rx_preamp's differential strobe output (common mode about vdd - 0.4 V, each side
*   swinging about 0.8 V at the full line swing, 1 GHz) into a full-swing CMOS clock for stb_trim.
*   out rises when inp rises above inn. Its rise is made slower than its fall, to take out most of
*   the preamp's own duty error (the preamp's output falls 13 .. 37 ps more slowly than it rises, ff to
*   ss at codes 0 and 31 of benches/blocks/stb_path.spice, schematic, setting 0).
* Topology (two stages, so that the strobe path's fixed delay is short):
*   1. nfet pair xm1/xm2 (4/0.15 um) with res_high_po loads xrl1/xrl2 to vdd, tail xmt1: gain and a
*      level shift down to o1p/o1n, whose common mode leaves stage 2's tail its headroom.
*   2. nfet pair xm3/xm4 (9/0.15 um) into a pfet mirror xm5 (diode, 18 um) / xm6 (output, 9.9 um),
*      tail xmt2: the single-ended output out, rail to rail. It rises through the mirror at 0.55 of
*      the mirrored current and falls through xm4.
*   Bias: res_high_po xrb from vdd into the diode nfet xmb (nbias_50u); xmt1 (x8) and xmt2 (x15)
*   mirror it. No bias port is needed and no ideal source is used.
* Ports: inp, inn (from rx_preamp; the gates of one 4/0.15 um nfet each, about 5 fF a side, the
*   input pair of the earlier four-stage cut, measured 5.4 fF there; not measured again), out
*   (full-swing clock to stb_trim: its a1's 3/6 um inverter gate and its long chain's 1/2 um NAND2
*   input), vdd, vss.
* Supply: vdd 1.71 to 1.89 V.
* Branch currents (balance, I_b : I_1 : I_2 = 1 : 8 : 15, hand figures: I_b ~ 40 uA at ss, 48 uA at
*   tt): static current from vdd in all at balance 1.06 mA at tt_025C_1v80, 0.82 mA at ss_125C_1v71
*   (res high), 1.35 mA at ff_n40C_1v89 (res low) (op_balance, below).
*   Mean supply current with the 1 GHz strobe (benches/blocks/stb_path.spice, schematic, current_code
*   lines, setting 0, codes 0 and 31): 0.79 mA at ss_125C_1v71, 0.99 mA at tt_025C_1v80, 1.25 mA at
*   ff_n40C_1v89.
*   The figures of this cell (its stage 2 at 1.5 times the earlier width) are from a design run of
*   benches/blocks/stb_path.spice with its run list cut to setting 0's codes 0 and 31 and the supply runs
*   at code 0 (runs 0 and 31 .. 33 of the deck), at each corner; the deck's other runs were not made.
* Node voltages (balance: rx_preamp with both inputs on vtt; benches/blocks/stb_path.spice, schematic,
*   op_balance):
*   corner         nbias_50u  tail1   o1p = o1n  tail2   mir     out     (inp = inn)
*   tt_025C_1v80   0.923      0.438   1.263      0.305   0.775   0.441   1.402 V
*   ss_125C_1v71   0.900      0.385   1.232      0.302   0.801   0.435   1.333 V
*   ff_n40C_1v89   0.939      0.521   1.296      0.350   0.816   0.521   1.468 V
*   out sits below vdd/2 at balance: with the 0.55 mirror it needs inp somewhat above inn to cross
*   vdd/2 (that input offset was not measured), which is what delays its rise.
*
* Sizes and why (hand calculation for the slow corner, ss, 1.71 V, 125 C, res-high):
* - Bias: I_b = (vdd - V_GS,b) / R_b, R_b = res_high_po w = 0.35 l = 20: body 325 Ohm/sq *
*   (20 + 0.25) / 0.33 + heads 346 / 0.48 ~ 20.6 kOhm nominal; at ss V_GS,b ~ 0.9 V:
*   I_b = 0.81 V / 20.6 kOhm ~ 40 uA. xmb w/l = 2/0.5 (long for mirror accuracy).
* - Stage 1: tail xmt1 w = 16 (x8): I_1 ~ 320 uA. Loads R_L = res_high_po 0.35 x 2: 325 * 2.25 /
*   0.33 + 720 ~ 2.9 kOhm nominal; common mode o1 = vdd - (I_1 / 2) R_L ~ 1.71 - 0.16 mA * 2.9 kOhm
*   ~ 1.25 V (a ratio of two res_high_po, so it tracks the resistor corner); fully steered the
*   outputs swing by I_1 R_L ~ 0.9 V. Pole R_L * (C_gs(xm3) + C_db + C_res) ~ 2.9 kOhm * 15 fF =
*   45 ps (the earlier cut: 6.7 kOhm and 80 ps). Headroom: V_tail1 = V_cm,in - V_GS(160 uA, w = 4)
*   ~ 1.28 - 0.8 ~ 0.45 V > V_DSAT of xmt1.
* - Stage 2: tail xmt2 w = 30 (x15): I_2 ~ 600 uA; xm3/xm4 w = 9 keep V_ov ~ 0.2 V at 300 uA each.
*   out's load C ~ 37 fF (stb_trim's a1 3/6 um and l1 1/2 um NAND2 inputs, the 5 fF wire, the drains):
*   falling slew ~ I_2 / C ~ 16 V/ns; rising through xm6 at 0.55 of the mirrored current ~ 9 V/ns.
*   Stage 2 is 1.5 times the width and current of the cut before the ranged trim (w = 20 / 6 / 12 /
*   6.6 um): with the trim's second input on out it took 11 ps off the strobe-only stages at tt code 0
*   (a scratch form of benches/trim.spice, 474.4 against 463.6 ps; failure note on the range bank's
*   off-state load).
* - Mirror ratio 0.55 (xm6 9.9 um against xm5 18 um): the preamp's output falls more slowly than it
*   rises (zero crossings 52 / 88 ps after the pad's at ss, 40 / 66 at tt, 32 / 45 at ff; stb_path,
*   schematic, setting 0 code 0), so the strobe's fall reaches the slicers late unless the path after the
*   preamp delays its rise. With a
*   1:1 mirror the rise was the faster edge and clk_o rose 82 ps more than one UI after clk_e at ss
*   (failure note on the two-stage buffer's duty). Measured with 0.55 (benches/blocks/stb_path.spice,
*   schematic, the real preamp behind a line-like pad, clk_e and clk_o loaded by the byte's real clock
*   inputs, setting 0, codes 0 and 31), clk_o's rise less clk_e's rise less one UI: +16.4 / +92.3 ps at
*   ss_125C_1v71, +1.3 / +9.2 ps at tt_025C_1v80, -5.8 / +2.4 ps at ff_n40C_1v89 (code 0 / code 31;
*   at ss code 31 stb_trim's own fall lags its rise by 65 ps, see stb_trim): the preamp's error moves by
*   about 22 ps from ff to ss (code 0), so no one ratio zeroes all three corners. The other settings'
*   duty was not run.
* - Delay (preamp zero crossing to out at 50 %, rising / falling; stb_path, schematic, setting 0 code 0):
*   105.4 / 99.1 ps at ss_125C_1v71, 86.4 / 73.4 ps at tt_025C_1v80, 65.8 / 55.5 ps at ff_n40C_1v89
*   (the earlier four-stage cut: 242 ps at ss, in a scratch deck of the same sources).
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), one finger each.
.subckt stb_buf inp inn out vdd vss
* bias: res_high_po into a diode nfet
xrb vdd nbias_50u vss sky130_fd_pr__res_high_po w=0.35 l=20
xmb nbias_50u nbias_50u vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 1: nfet pair, res_high_po loads (level shift and gain)
xmt1 tail1 nbias_50u vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1 o1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 o1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1 vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=2
xrl2 vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=2
* stage 2: nfet pair into a pfet mirror, full-swing single-ended output
xmt2 tail2 nbias_50u vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm3 mir o1p tail2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm4 out o1n tail2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm5 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm6 out mir vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=0.15 ad=2.871 as=2.871 pd=20.38 ps=20.38
* estimated wire load
cw_out out vss 5f
.ends stb_buf
