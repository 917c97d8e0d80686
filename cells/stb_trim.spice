* stb_trim: 5-bit switched-load strobe delay (t0 the LSB) with a 2-bit range setting (s1 s0), non-inverting.
*
* Function: out follows in after a delay set by the code t4..t0 and the setting s1 s0 (CMOS levels from the
*   register block); at each setting the delay grows with the code. Settings, in the order that the
*   training tries them (it starts at 0 and moves on while its window touches code 0 or 31):
*     0: the short chain (six loaded nodes, the five-bit trim's loads x 1.33): the typical corner's
*     1: the long chain with its coarse loads (one UI later at the slow corner): the slow corner's
*     2: the long chain with its larger-range bank and no coarse loads: the fast corner's
*     3: the long chain with both (the latest of all; no corner's own)
* Figures (schematic; the trim bench's parts, `signoff sim signoff/celsi.toml trim --corner CORNER`,
*   benches/trim.spice: the real stb_buf behind the real rx_preamp and line, loaded by the real clk_buf
*   with the byte's clock loads). trim: in to out at 50 % of vdd, rising edge; S: the strobe-only stages,
*   the preamp's rising zero crossing to clk_e's rising 50 % point (stb_buf, stb_trim, clk_buf); steps
*   between neighbouring codes; "lost": out stops toggling (the trim bench prints the code as lost).
*   corner        setting  trim(0)  range  step_max  reversals  S(0)   S(2)   S(29)   S(31)  (ps)
*   ss_125C_1v71  0        343.2    577.9  22.9      0          587.7  630.6  1176.2  1201.2
*                 1        700.1    451.4  18.0      0          946.7  981.1  1402.0  1431.5
*                 2        526.2    lost from code 21 (673.5 ps over codes 0..20)   772.3  852.0
*                 3        700.1    lost from code 15 (433.2 ps over codes 0..14)   946.7  1029.9
*   tt_025C_1v80  0        266.0    442.7  18.4      0          463.6  494.7   900.8   928.0
*                 1 .. 3   not run at tt (the bench's time; see below)
*   ff_n40C_1v89  0        195.2    288.5  18.5      0          343.8  362.2   625.8   643.4
*                 1        372.4    214.8  13.5      0          522.3  535.6   733.9   747.8
*                 2        293.8    548.3  24.0      0          442.3  476.9   969.3  1004.6
*                 3        372.4    522.1 over codes 0..30, 23.9, 0     522.3  554.8  1045.3  (code 31 not run)
*   The trim bench as it now stands (its strobe receiver the drawn rx_fe, extracted, as the lane's), at
*   ss_125C_1v71 in the run of .ci/run on a clean clone of 8b50ebf: setting 1 step_max 17.680 ps, range
*   424.723 ps, 0 reversals (the rows); setting 0 step_max 46.942 ps, range 461.373 ps, 2 reversals;
*   setting 2 13 codes lost (487.236 ps over the others, 2 reversals); setting 3 20 codes lost. The
*   bench now runs setting 1 alone (its 32 codes in two parts), and gave the same three figures to the
*   last digit (`signoff sim signoff/celsi.toml trim --corner ss_125C_1v71`, 4.4 minutes); every setting
*   is the design run `make trim-settings`. With the bench's loads as they now stand (des_div's clock
*   input of the static dff_msr, the kit's clkbuf_2 stand-ins extracted), the run of .ci/run on a clean
*   clone of 17b1f44 gave setting 1 step_max 17.675 ps, range 424.923 ps, 0 reversals, 0 codes lost at
*   ss_125C_1v71 (path 956.9 ps at code 0, 1415.3 ps at code 31). The
*   figures below are of the bench before, with the schematic rx_preamp as the strobe's receiver.
*   The rows trim_step, trim_range and trim_monotonic are judged at ss_125C_1v71 on setting 1, the
*   slow corner's (celsi.trim.TRAINED_AT_SLOW). ss and ff from runs of the bench with its parts two at a
*   time (CELSI_TRIM_WORKERS=2 at ff, 1 at ss), which signoff stopped at its 30-minute limit after the
*   lines above (their part logs), and a run with CELSI_TRIM_WORKERS=2 at ss that gave the same lines
*   and whose command failed on the ngspice errors of the lost codes' measures (benches/trim.spice now
*   measures a hop only where its node crosses, so that a lost code prints as lost without an error);
*   tt setting 0 from its part's deck of the bench, run alone. The five-bit trim's runs before it:
*   ss 309 ps at code 0, range 505 ps, steps 12.1 .. 17.3 ps; tt 240, 356; ff 186, 241.
*   Against the eye centres of the strobe's targets (S* about 709 / 719 / 734 ps after the preamp's
*   crossing at ss / tt / ff, the passing window about 300 / 350 / 380 ps wide at the training's extreme
*   Vref levels, to lie inside codes 2..29), at each corner's own setting:
*     ss setting 1 (one UI later, S* about 1209 ps): S(2) 981.1 <= 1059 (78 ps to spare), S(29) 1402.0
*       >= 1359 (43 ps); setting 0 before it touches code 0 (S(0) 587.7 against the window's 559 ps
*       start) and code 31 (S(31) 1201.2 against the next window's 1359 ps end).
*     tt setting 0: S(2) 494.7 <= 544 (49 ps), S(29) 900.8 >= 894 (7 ps: short of the +-25 ps that the
*       targets are good to; a base scale of about 1.45 in place of 1.33 would share it about evenly,
*       not run); no setting before it.
*     ff setting 2: S(2) 476.9 <= 544 (67 ps), S(29) 969.3 >= 924 (45 ps); settings 0 and 1 before it
*       touch code 31 (S(31) 643.4 and 747.8 against the window's 924 ps end). The windows one UI
*       before and after (ending 424 ps, starting 1044 ps) lie outside S(0) .. S(31), 18 and 39 ps clear.
*   Not met: the long chain's larger range (settings 2 and 3) loses the clock at the slow corner's top
*   codes (ss: setting 2 from code 21, setting 3 from code 15; tt not run): its loads sit on four long nodes, and the range that the fast corner needs
*   is 2.1 times as large at ss (failure note on the long range at the slow corner).
* Topology: two chains that merge at a4 and share a4, a5 and out.
*   short chain: in -> a1 -> a2 -> a3 = nand(a2, en_s) -> a4 (3/6 um inverters, the NAND2 with a 3/6
*     inverter's drive from its chain input, its enable pfet 0.42 um);
*   long chain:  in -> l1 = nand(in, en_l) (1/2 um drive) -> l2 (2/4) -> l3 -> l4 (3/6) ->
*     l5 = nand(l4, en_l) -> a4;
*   merge and tail: a4 = nand(a3, l5) -> a5 (4.5/9 um) -> out (12/24 um, to clk_buf's input).
*   The chain that is not selected holds its input to a4 high (its NAND's enable low), so a4 follows the
*   other. Decode (inside, minimum size): en_s = nor(s0, s1), en_l = not en_s; u<bit> = t<bit> and s1.
*   Loads, each a kit MIM (sky130_fd_pr__cap_mim_m3_1) whose bottom plate one nfet ties to vss:
*     base (gate t<bit>): the five-bit trim's units x 1.33 on a1 .. a4 (t1 .. t4) and a3, a4 (t0); on a5
*       and out scaled with their drive (x 1.5, x 4), t0's unit on out at 1.33 of the 3/6 side;
*     L1 (gate t<bit>, bits t1 .. t4): 0.62 x 2/3 of a 3/6 node's unit a long node, scaled with each
*       long node's drive (l2 at 2/3 of l3 .. l5);
*     L2 (gate u<bit>, settings 2 and 3): 3.0 x 2/3 of a 3/6 node's unit a long node (t0 at 3/4);
*     coarse (gate s0, settings 1 and 3): 29 fF a long node (l2 19 fF).
* Ports: in (from stb_buf: a1's 3/6 um gate and l1's 1/2 um NAND input, about 20 fF), t0 .. t4 (code, t0
*   the LSB; the switches' and the gated-code NANDs' gates), out (to clk_buf: e1's gate and, through
*   its transmission gate, clk_o's 22/44 um output stage, about 135 fF), s0 s1 (the setting, s0 the
*   LSB; minimum gates), vdd, vss.
* Supply: vdd 1.71 to 1.89 V. No static current.
* Node voltages: the selected chain's nodes full swing 0..vdd at the settings that keep the clock (see
*   above); the other chain's NAND node held at vdd; switch drains p_* at vss when on.
*
* Sizes and why:
* - Corner tracking: the inverters are 1.7 times faster at ff than at ss and the MIM units 1.3 to 1.7
*   times smaller, so one load set gives about half the range at ff that it gives at ss; and the
*   strobe-only stages take about 610 ps at ss before code 0 (the eye's centre about 709 ps after the
*   preamp's crossing) and 350 ps at ff (734 ps). One setting a corner: the typical corner's range on the
*   short chain (x 1.33), the slow corner's one UI later on the long chain's coarse loads (+359 ps at
*   ss code 0), the fast corner's on the long chain's larger bank (about x 2 at ff) with the long chain's two
*   extra stages as its fixed delay (+98.5 ps at ff code 0, which centres its window).
* - No range bank on the short chain: a switched load adds its switch's junction at every code where
*   it is off, and a bank of series switches on the six nodes added 21 ps at tt's code 0, the select 28
*   ps more (failure note on the range bank's off-state load). The short chain's loads are one set
*   scaled, and the tail is tapered (a5 4.5/9, out 12/24, their loads scaled with the drive): out drives
*   clk_buf's 135 fF at a fan-out of about 2.5 in place of 5 (37 ps less at tt, the same note).
* - The long chain's larger bank switches through gated code bits, single nfets of the one-switch width:
*   series setting switches loaded the slow corner's setting at its top codes (failure note on the
*   series switch's mid node). t0 has no load on the long chain: at the least MIM side it weighed 1.5
*   LSB there (failure note on the long chain's LSB weight).
* - Switches: 0.125 um of nfet per fF of MIM (nominal), at least 0.42 um (the five-bit trim's rule: R_on C
*   about 37 ps at ss against node edges of 100 .. 250 ps).
* - MIM sides from C = 2.0 fF/um^2 (w + 0.15 um)^2 (nominal), at least 1 um.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), one finger each.
.subckt stb_trim in t0 t1 t2 t3 t4 out s0 s1 vdd vss
* setting decode: en_s = nor(s0, s1) selects the short chain, en_l its complement the long one
xpd1 md s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2 en_s s1 md vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd1 en_s s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd2 en_s s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_enl en_l en_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_enl en_l en_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gated code for the long chain's larger range: u<bit> = t<bit> and s1
xpu0a ub0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu0b ub0 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu0a ub0 t0 mu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu0b mu0 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_u0 u0 ub0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_u0 u0 ub0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu1a ub1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu1b ub1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu1a ub1 t1 mu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu1b mu1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_u1 u1 ub1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_u1 u1 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu2a ub2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2b ub2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu2a ub2 t2 mu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu2b mu2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_u2 u2 ub2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_u2 u2 ub2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu3a ub3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3b ub3 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu3a ub3 t3 mu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu3b mu3 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_u3 u3 ub3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_u3 u3 ub3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu4a ub4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4b ub4 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu4a ub4 t4 mu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu4b mu4 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_u4 u4 ub4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_u4 u4 ub4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* short chain (setting 0): a1, a2, a3 = nand(a2, en_s); a4 = nand(a3, l5) merges the long chain
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xna3 a3 a2 m3 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb3 m3 en_s vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb3 a3 en_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna4 a4 a3 m4 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb4 m4 l5 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb4 a4 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* shared tail: a5 and out
xn5 a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp5 a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn6 out a5 vss vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp6 out a5 vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* long chain (settings 1 to 3): l1 = nand(in, en_l), l2 .. l4, l5 = nand(l4, en_l) into a4
xnal1 l1 in ml1 vss sky130_fd_pr__nfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54
xnbl1 ml1 en_l vss vss sky130_fd_pr__nfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54
xpal1 l1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54
xpbl1 l1 en_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl2 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 ad=0.5829 as=0.5829 pd=4.6 ps=4.6
xpl2 l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.02 l=0.15 ad=1.1658 as=1.1658 pd=8.62 ps=8.62
xnl3 l3 l2 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpl3 l3 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnl4 l4 l3 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpl4 l4 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnal5 l5 l4 ml5 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnbl5 ml5 en_l vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpal5 l5 l4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbl5 l5 en_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* short chain and shared loads (code only)
xc_b_a3_t0 a3 p_b_a3_t0 sky130_fd_pr__cap_mim_m3_1 w=1.234 l=1.234
xs0_b_a3_t0 p_b_a3_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.479 l=0.15 ad=0.1389 as=0.1389 pd=1.538 ps=1.538
xc_b_a4_t0 a4 p_b_a4_t0 sky130_fd_pr__cap_mim_m3_1 w=1.234 l=1.234
xs0_b_a4_t0 p_b_a4_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.479 l=0.15 ad=0.1389 as=0.1389 pd=1.538 ps=1.538
xc_b_a5_t0 a5 p_b_a5_t0 sky130_fd_pr__cap_mim_m3_1 w=1.545 l=1.545
xs0_b_a5_t0 p_b_a5_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.718 l=0.15 ad=0.2082 as=0.2082 pd=2.016 ps=2.016
xc_b_out_t0 out p_b_out_t0 sky130_fd_pr__cap_mim_m3_1 w=1.234 l=1.234
xs0_b_out_t0 p_b_out_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.479 l=0.15 ad=0.1389 as=0.1389 pd=1.538 ps=1.538
xc_b_a1_t1 a1 p_b_a1_t1 sky130_fd_pr__cap_mim_m3_1 w=1.369 l=1.369
xs0_b_a1_t1 p_b_a1_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.577 l=0.15 ad=0.1673 as=0.1673 pd=1.734 ps=1.734
xc_b_a2_t1 a2 p_b_a2_t1 sky130_fd_pr__cap_mim_m3_1 w=1.369 l=1.369
xs0_b_a2_t1 p_b_a2_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.577 l=0.15 ad=0.1673 as=0.1673 pd=1.734 ps=1.734
xc_b_a3_t1 a3 p_b_a3_t1 sky130_fd_pr__cap_mim_m3_1 w=1.369 l=1.369
xs0_b_a3_t1 p_b_a3_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.577 l=0.15 ad=0.1673 as=0.1673 pd=1.734 ps=1.734
xc_b_a4_t1 a4 p_b_a4_t1 sky130_fd_pr__cap_mim_m3_1 w=1.369 l=1.369
xs0_b_a4_t1 p_b_a4_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.577 l=0.15 ad=0.1673 as=0.1673 pd=1.734 ps=1.734
xc_b_a5_t1 a5 p_b_a5_t1 sky130_fd_pr__cap_mim_m3_1 w=1.71 l=1.71
xs0_b_a5_t1 p_b_a5_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.865 l=0.15 ad=0.2508 as=0.2508 pd=2.31 ps=2.31
xc_b_out_t1 out p_b_out_t1 sky130_fd_pr__cap_mim_m3_1 w=2.888 l=2.888
xs0_b_out_t1 p_b_out_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.307 l=0.15 ad=0.669 as=0.669 pd=5.194 ps=5.194
xc_b_a1_t2 a1 p_b_a1_t2 sky130_fd_pr__cap_mim_m3_1 w=2.001 l=2.001
xs0_b_a1_t2 p_b_a1_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.157 l=0.15 ad=0.3355 as=0.3355 pd=2.894 ps=2.894
xc_b_a2_t2 a2 p_b_a2_t2 sky130_fd_pr__cap_mim_m3_1 w=2.001 l=2.001
xs0_b_a2_t2 p_b_a2_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.157 l=0.15 ad=0.3355 as=0.3355 pd=2.894 ps=2.894
xc_b_a3_t2 a3 p_b_a3_t2 sky130_fd_pr__cap_mim_m3_1 w=2.001 l=2.001
xs0_b_a3_t2 p_b_a3_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.157 l=0.15 ad=0.3355 as=0.3355 pd=2.894 ps=2.894
xc_b_a4_t2 a4 p_b_a4_t2 sky130_fd_pr__cap_mim_m3_1 w=2.001 l=2.001
xs0_b_a4_t2 p_b_a4_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.157 l=0.15 ad=0.3355 as=0.3355 pd=2.894 ps=2.894
xc_b_a5_t2 a5 p_b_a5_t2 sky130_fd_pr__cap_mim_m3_1 w=2.484 l=2.484
xs0_b_a5_t2 p_b_a5_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.735 l=0.15 ad=0.5031 as=0.5031 pd=4.05 ps=4.05
xc_b_out_t2 out p_b_out_t2 sky130_fd_pr__cap_mim_m3_1 w=4.152 l=4.152
xs0_b_out_t2 p_b_out_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4.626 l=0.15 ad=1.3415 as=1.3415 pd=9.832 ps=9.832
xc_b_a1_t3 a1 p_b_a1_t3 sky130_fd_pr__cap_mim_m3_1 w=2.906 l=2.906
xs0_b_a1_t3 p_b_a1_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.335 l=0.15 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
xc_b_a2_t3 a2 p_b_a2_t3 sky130_fd_pr__cap_mim_m3_1 w=2.906 l=2.906
xs0_b_a2_t3 p_b_a2_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.335 l=0.15 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
xc_b_a3_t3 a3 p_b_a3_t3 sky130_fd_pr__cap_mim_m3_1 w=2.906 l=2.906
xs0_b_a3_t3 p_b_a3_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.335 l=0.15 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
xc_b_a4_t3 a4 p_b_a4_t3 sky130_fd_pr__cap_mim_m3_1 w=2.906 l=2.906
xs0_b_a4_t3 p_b_a4_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.335 l=0.15 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
xc_b_a5_t3 a5 p_b_a5_t3 sky130_fd_pr__cap_mim_m3_1 w=3.593 l=3.593
xs0_b_a5_t3 p_b_a5_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.502 l=0.15 ad=1.0156 as=1.0156 pd=7.584 ps=7.584
xc_b_out_t3 out p_b_out_t3 sky130_fd_pr__cap_mim_m3_1 w=5.962 l=5.962
xs0_b_out_t3 p_b_out_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=9.34 l=0.15 ad=2.7086 as=2.7086 pd=19.26 ps=19.26
xc_b_a1_t4 a1 p_b_a1_t4 sky130_fd_pr__cap_mim_m3_1 w=4.175 l=4.175
xs0_b_a1_t4 p_b_a1_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.676 l=0.15 ad=1.356 as=1.356 pd=9.932 ps=9.932
xc_b_a2_t4 a2 p_b_a2_t4 sky130_fd_pr__cap_mim_m3_1 w=4.175 l=4.175
xs0_b_a2_t4 p_b_a2_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.676 l=0.15 ad=1.356 as=1.356 pd=9.932 ps=9.932
xc_b_a3_t4 a3 p_b_a3_t4 sky130_fd_pr__cap_mim_m3_1 w=4.175 l=4.175
xs0_b_a3_t4 p_b_a3_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.676 l=0.15 ad=1.356 as=1.356 pd=9.932 ps=9.932
xc_b_a4_t4 a4 p_b_a4_t4 sky130_fd_pr__cap_mim_m3_1 w=4.175 l=4.175
xs0_b_a4_t4 p_b_a4_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.676 l=0.15 ad=1.356 as=1.356 pd=9.932 ps=9.932
xc_b_a5_t4 a5 p_b_a5_t4 sky130_fd_pr__cap_mim_m3_1 w=5.147 l=5.147
xs0_b_a5_t4 p_b_a5_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=7.014 l=0.15 ad=2.0341 as=2.0341 pd=14.608 ps=14.608
xc_b_out_t4 out p_b_out_t4 sky130_fd_pr__cap_mim_m3_1 w=8.499 l=8.499
xs0_b_out_t4 p_b_out_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=18.703 l=0.15 ad=5.4239 as=5.4239 pd=37.986 ps=37.986
* long chain loads: L1 (code only), L2 (code and s1)
xc_l2_l2_t0 l2 p_l2_l2_t0 sky130_fd_pr__cap_mim_m3_1 w=1.388 l=1.388
xs0_l2_l2_t0 p_l2_l2_t0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.591 l=0.15 ad=0.1714 as=0.1714 pd=1.762 ps=1.762
xc_l2_l3_t0 l3 p_l2_l3_t0 sky130_fd_pr__cap_mim_m3_1 w=1.729 l=1.729
xs0_l2_l3_t0 p_l2_l3_t0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.883 l=0.15 ad=0.2561 as=0.2561 pd=2.346 ps=2.346
xc_l2_l4_t0 l4 p_l2_l4_t0 sky130_fd_pr__cap_mim_m3_1 w=1.729 l=1.729
xs0_l2_l4_t0 p_l2_l4_t0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.883 l=0.15 ad=0.2561 as=0.2561 pd=2.346 ps=2.346
xc_l2_l5_t0 l5 p_l2_l5_t0 sky130_fd_pr__cap_mim_m3_1 w=1.729 l=1.729
xs0_l2_l5_t0 p_l2_l5_t0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.883 l=0.15 ad=0.2561 as=0.2561 pd=2.346 ps=2.346
xc_l1_l2_t1 l2 p_l1_l2_t1 sky130_fd_pr__cap_mim_m3_1 w=0.873 l=0.873
xs0_l1_l2_t1 p_l1_l2_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_l1_l4_t1 l4 p_l1_l4_t1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xs0_l1_l4_t1 p_l1_l4_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_l2_l2_t1 l2 p_l2_l2_t1 sky130_fd_pr__cap_mim_m3_1 w=1.442 l=1.442
xs0_l2_l2_t1 p_l2_l2_t1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.633 l=0.15 ad=0.1836 as=0.1836 pd=1.846 ps=1.846
xc_l2_l3_t1 l3 p_l2_l3_t1 sky130_fd_pr__cap_mim_m3_1 w=1.794 l=1.794
xs0_l2_l3_t1 p_l2_l3_t1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.945 l=0.15 ad=0.274 as=0.274 pd=2.47 ps=2.47
xc_l2_l4_t1 l4 p_l2_l4_t1 sky130_fd_pr__cap_mim_m3_1 w=1.794 l=1.794
xs0_l2_l4_t1 p_l2_l4_t1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.945 l=0.15 ad=0.274 as=0.274 pd=2.47 ps=2.47
xc_l2_l5_t1 l5 p_l2_l5_t1 sky130_fd_pr__cap_mim_m3_1 w=1.794 l=1.794
xs0_l2_l5_t1 p_l2_l5_t1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.945 l=0.15 ad=0.274 as=0.274 pd=2.47 ps=2.47
xc_l1_l2_t2 l2 p_l1_l2_t2 sky130_fd_pr__cap_mim_m3_1 w=0.875 l=0.875
xs0_l1_l2_t2 p_l1_l2_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_l1_l3_t2 l3 p_l1_l3_t2 sky130_fd_pr__cap_mim_m3_1 w=1.102 l=1.102
xs0_l1_l3_t2 p_l1_l3_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_l1_l4_t2 l4 p_l1_l4_t2 sky130_fd_pr__cap_mim_m3_1 w=1.102 l=1.102
xs0_l1_l4_t2 p_l1_l4_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_l1_l5_t2 l5 p_l1_l5_t2 sky130_fd_pr__cap_mim_m3_1 w=1.102 l=1.102
xs0_l1_l5_t2 p_l1_l5_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_l2_l2_t2 l2 p_l2_l2_t2 sky130_fd_pr__cap_mim_m3_1 w=2.104 l=2.104
xs0_l2_l2_t2 p_l2_l2_t2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xc_l2_l3_t2 l3 p_l2_l3_t2 sky130_fd_pr__cap_mim_m3_1 w=2.604 l=2.604
xs0_l2_l3_t2 p_l2_l3_t2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1.895 l=0.15 ad=0.5495 as=0.5495 pd=4.37 ps=4.37
xc_l2_l4_t2 l4 p_l2_l4_t2 sky130_fd_pr__cap_mim_m3_1 w=2.604 l=2.604
xs0_l2_l4_t2 p_l2_l4_t2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1.895 l=0.15 ad=0.5495 as=0.5495 pd=4.37 ps=4.37
xc_l2_l5_t2 l5 p_l2_l5_t2 sky130_fd_pr__cap_mim_m3_1 w=2.604 l=2.604
xs0_l2_l5_t2 p_l2_l5_t2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1.895 l=0.15 ad=0.5495 as=0.5495 pd=4.37 ps=4.37
xc_l1_l2_t3 l2 p_l1_l2_t3 sky130_fd_pr__cap_mim_m3_1 w=1.306 l=1.306
xs0_l1_l2_t3 p_l1_l2_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xc_l1_l3_t3 l3 p_l1_l3_t3 sky130_fd_pr__cap_mim_m3_1 w=1.629 l=1.629
xs0_l1_l3_t3 p_l1_l3_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.791 l=0.15 ad=0.2294 as=0.2294 pd=2.162 ps=2.162
xc_l1_l4_t3 l4 p_l1_l4_t3 sky130_fd_pr__cap_mim_m3_1 w=1.629 l=1.629
xs0_l1_l4_t3 p_l1_l4_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.791 l=0.15 ad=0.2294 as=0.2294 pd=2.162 ps=2.162
xc_l1_l5_t3 l5 p_l1_l5_t3 sky130_fd_pr__cap_mim_m3_1 w=1.629 l=1.629
xs0_l1_l5_t3 p_l1_l5_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.791 l=0.15 ad=0.2294 as=0.2294 pd=2.162 ps=2.162
xc_l2_l2_t3 l2 p_l2_l2_t3 sky130_fd_pr__cap_mim_m3_1 w=3.053 l=3.053
xs0_l2_l2_t3 p_l2_l2_t3 u3 vss vss sky130_fd_pr__nfet_01v8 w=2.564 l=0.15 ad=0.7436 as=0.7436 pd=5.708 ps=5.708
xc_l2_l3_t3 l3 p_l2_l3_t3 sky130_fd_pr__cap_mim_m3_1 w=3.763 l=3.763
xs0_l2_l3_t3 p_l2_l3_t3 u3 vss vss sky130_fd_pr__nfet_01v8 w=3.827 l=0.15 ad=1.1098 as=1.1098 pd=8.234 ps=8.234
xc_l2_l4_t3 l4 p_l2_l4_t3 sky130_fd_pr__cap_mim_m3_1 w=3.763 l=3.763
xs0_l2_l4_t3 p_l2_l4_t3 u3 vss vss sky130_fd_pr__nfet_01v8 w=3.827 l=0.15 ad=1.1098 as=1.1098 pd=8.234 ps=8.234
xc_l2_l5_t3 l5 p_l2_l5_t3 sky130_fd_pr__cap_mim_m3_1 w=3.763 l=3.763
xs0_l2_l5_t3 p_l2_l5_t3 u3 vss vss sky130_fd_pr__nfet_01v8 w=3.827 l=0.15 ad=1.1098 as=1.1098 pd=8.234 ps=8.234
xc_l1_l2_t4 l2 p_l1_l2_t4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xs0_l1_l2_t4 p_l1_l2_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1.061 l=0.15 ad=0.3077 as=0.3077 pd=2.702 ps=2.702
xc_l1_l3_t4 l3 p_l1_l3_t4 sky130_fd_pr__cap_mim_m3_1 w=2.367 l=2.367
xs0_l1_l3_t4 p_l1_l3_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1.584 l=0.15 ad=0.4594 as=0.4594 pd=3.748 ps=3.748
xc_l1_l4_t4 l4 p_l1_l4_t4 sky130_fd_pr__cap_mim_m3_1 w=2.367 l=2.367
xs0_l1_l4_t4 p_l1_l4_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1.584 l=0.15 ad=0.4594 as=0.4594 pd=3.748 ps=3.748
xc_l1_l5_t4 l5 p_l1_l5_t4 sky130_fd_pr__cap_mim_m3_1 w=2.367 l=2.367
xs0_l1_l5_t4 p_l1_l5_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1.584 l=0.15 ad=0.4594 as=0.4594 pd=3.748 ps=3.748
xc_l2_l2_t4 l2 p_l2_l2_t4 sky130_fd_pr__cap_mim_m3_1 w=4.382 l=4.382
xs0_l2_l2_t4 p_l2_l2_t4 u4 vss vss sky130_fd_pr__nfet_01v8 w=5.135 l=0.15 ad=1.4891 as=1.4891 pd=10.85 ps=10.85
xc_l2_l3_t4 l3 p_l2_l3_t4 sky130_fd_pr__cap_mim_m3_1 w=5.387 l=5.387
xs0_l2_l3_t4 p_l2_l3_t4 u4 vss vss sky130_fd_pr__nfet_01v8 w=7.663 l=0.15 ad=2.2223 as=2.2223 pd=15.906 ps=15.906
xc_l2_l4_t4 l4 p_l2_l4_t4 sky130_fd_pr__cap_mim_m3_1 w=5.387 l=5.387
xs0_l2_l4_t4 p_l2_l4_t4 u4 vss vss sky130_fd_pr__nfet_01v8 w=7.663 l=0.15 ad=2.2223 as=2.2223 pd=15.906 ps=15.906
xc_l2_l5_t4 l5 p_l2_l5_t4 sky130_fd_pr__cap_mim_m3_1 w=5.387 l=5.387
xs0_l2_l5_t4 p_l2_l5_t4 u4 vss vss sky130_fd_pr__nfet_01v8 w=7.663 l=0.15 ad=2.2223 as=2.2223 pd=15.906 ps=15.906
* coarse loads (gate s0: settings 1 and 3)
xc_c_l2 l2 p_c_l2 sky130_fd_pr__cap_mim_m3_1 w=2.967 l=2.967
xs0_c_l2 p_c_l2 s0 vss vss sky130_fd_pr__nfet_01v8 w=2.429 l=0.15 ad=0.7044 as=0.7044 pd=5.438 ps=5.438
xc_c_l3 l3 p_c_l3 sky130_fd_pr__cap_mim_m3_1 w=3.658 l=3.658
xs0_c_l3 p_c_l3 s0 vss vss sky130_fd_pr__nfet_01v8 w=3.625 l=0.15 ad=1.0513 as=1.0513 pd=7.83 ps=7.83
xc_c_l4 l4 p_c_l4 sky130_fd_pr__cap_mim_m3_1 w=3.658 l=3.658
xs0_c_l4 p_c_l4 s0 vss vss sky130_fd_pr__nfet_01v8 w=3.625 l=0.15 ad=1.0513 as=1.0513 pd=7.83 ps=7.83
xc_c_l5 l5 p_c_l5 sky130_fd_pr__cap_mim_m3_1 w=3.658 l=3.658
xs0_c_l5 p_c_l5 s0 vss vss sky130_fd_pr__nfet_01v8 w=3.625 l=0.15 ad=1.0513 as=1.0513 pd=7.83 ps=7.83
* estimated wire load
cw_out out vss 5f
.ends stb_trim
