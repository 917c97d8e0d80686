* stb_trim: 5-bit switched-load strobe delay (t0 the LSB) with a 2-bit range setting (s1 s0), non-inverting.
*
* Function: out follows in after a delay set by the code t4..t0 and the setting s1 s0 (CMOS levels from the
*   register block); at each setting the delay grows with the code. Settings, in the order that the
*   training tries them (it starts at 0 and moves on while its window touches code 0 or 31):
*     0: the short chain (six loaded nodes, the five-bit trim's loads x 1.42): the typical corner's
*     1: the long chain with its coarse loads (one UI later at the slow corner): the slow corner's
*     2: the long chain with its larger-range bank and no coarse loads: the fast corner's
*     3: the long chain with both (the latest of all; no corner's own)
* Figures (schematic, the strobe receiver rx_fe extracted; `make trim-settings TRIM_CORNER=CORNER`, the
*   trim bench's deck benches/trim.spice at every setting on the header and cells of the trim bench at the
*   corner, on this cell as of commit 1e68b03; at ss_125C_1v71 on those of the trim bench in the run of
*   .ci/run on a clean clone of e1b6cd9: the real stb_buf behind the drawn rx_fe and the line, loaded by
*   the real clk_buf with the byte's clock loads). trim: in to out at 50 % of vdd, rising edge; S: the
*   strobe-only stages, the preamp's rising zero crossing to clk_e's rising 50 % point (stb_buf,
*   stb_trim, clk_buf); steps between neighbouring codes; lost: out stops toggling (the bench prints the
*   code as lost; the figures are over the codes before the first lost one).
*   corner        setting  trim(0)  range  step_max  reversals  lost        S(0)   S(2)   S(29)   S(31)  (ps)
*   ss_125C_1v71  0        361.9    544.0  18.93     0          none        615.6  653.9  1161.4  1191.2
*                 1        710.6    438.0  15.86     0          none        964.3  1000.5 1406.5  1432.4
*                 2        537.3    over codes 0..18: 562.2, 59.99, 1     19..31      792.8  871.8  lost    lost
*                 3        710.6    over codes 0..12: 251.3, 58.54, 2     13..31      964.3  1046.4 lost    lost
*   tt_025C_1v80  0        275.6    400.1  18.30     0          none        481.2  508.4  875.8   901.6
*                 1        530.1    328.2  13.48     0          none        736.1  758.9  1062.4  1084.6
*                 2        408.9    780.1  40.39     0          none        614.7  667.8  1382.5  1415.5
*                 3        530.1    over codes 0..30: 650.9, 40.24, 2     31          736.1  791.1  1390.1  lost
*   ff_n40C_1v89  0        199.1    258.4  17.37     0          none        354.4  370.5  607.2   622.9
*                 1        375.5    210.4  13.38     0          none        530.7  544.4  738.7   752.3
*                 2        297.0    543.1  24.65     0          none        452.0  485.3  973.4   1007.1
*                 3        375.5    538.5  24.60     0          none        530.7  563.9  1049.2  1080.2
*   The rows trim_step, trim_range and trim_monotonic are judged at ss_125C_1v71 on settings 0 and 1, those
*   on which the training can end there (celsi.trim.SLOW_SETTINGS; the project's rows *_setting0 on
*   setting 0 alone): 18.93 / 544.0 ps / 0 on setting 0, 15.86 / 438.0 ps / 0 on setting 1, steps of the
*   trim's own delay, in to out. The step at the slicers' clock is larger, since the code's loads on out
*   slow clk_buf's input edge: the path figure S steps by 20.94 ps at most on setting 0 (codes 18 to 19)
*   and 18.90 ps on setting 1 (codes 1 to 2) (the trim bench's path_ps in the run of .ci/run on a clean
*   clone of dca294e; no row holds it). At ss, -40 C, 1.71 V (no row) setting 0 keeps every code:
*   step_max 20.48 ps, range 574.7 ps, no reversal.
*   The training on the link model fitted to the block runs at each corner (the blocks bench in the run
*   of .ci/run on a clean clone of dca294e): tt trains setting 0, delay 15 (its confirmed window 7..24),
*   a step from the sweep's centre 16, the middle of the delay codes 7..25 at which every bit passes the
*   DAC's whole Vref range; ss setting 1, delay 14 (codes 7..21); ff setting 2, delay 15 (codes 7..23). On transistors at ss_125C_1v71 (the whole byte, rx_fe extracted,
*   nine lanes at setting 0, every bit at one Vref code; design runs of the lane's parts) no lane erred at
*   delay code 31 or 0 with Vref code 0 or 63 (128 bits a lane and point; the training's touch test takes
*   512): setting 0's ends pass there, and so the training moves on to setting 1 at the slow corner
*   (where it did not, setting 0 meets the rows there too).
*   Not met: the long chain's larger range (settings 2 and 3) loses the clock at the slow corner's top
*   codes (above), and setting 3 its code 31 at tt: its loads sit on four long nodes, and the range that
*   the fast corner needs is 2.1 times as large at ss (failure note on the long range at the slow corner);
*   the training never reaches them at ss or tt.
* Topology: two chains that merge at a4 and share a4, a5 and out.
*   short chain: in -> a1 -> a2 -> a3 = nand(a2, en_s) -> a4 (3/8.4 um inverters, the NAND2 with a 3/8.4
*     inverter's drive from its chain input, its enable pfet 0.42 um);
*   long chain:  in -> l1 = nand(in, en_l) (1/2 um drive) -> l2 (2/4) -> l3 -> l4 (3/6) ->
*     l5 = nand(l4, en_l) -> a4;
*   merge and tail: a4 = nand(a3, l5) (its a3 pfet 8.4 um, its l5 pfet 6 um) -> a5 (4.5/12.6 um) -> out
*     (12/33.6 um, to clk_buf's input).
*   The chain that is not selected holds its input to a4 high (its NAND's enable low), so a4 follows the
*   other. Decode (inside, minimum size): en_s = nor(s0, s1), en_l = not en_s; u<bit> = t<bit> and s1.
*   Loads, each a kit MIM (sky130_fd_pr__cap_mim_m3_1) whose bottom plate one nfet ties to vss:
*     base (gate t<bit>): the five-bit trim's units x 1.42 on a1 .. a4 (t1 .. t4; t4 x 1.44) and a3, a4
*       (t0, x 1.54); on a5 and out scaled with their drive (x 1.5, x 4), t0's unit on out at 1.54 of
*       the 3/6 side;
*     L1 (gate t<bit>, bits t1 .. t4): 0.62 x 2/3 of a 3/6 node's unit a long node, scaled with each
*       long node's drive (l2 at 2/3 of l3 .. l5);
*     L2 (gate u<bit>, settings 2 and 3): 3.0 x 2/3 of a 3/6 node's unit a long node (t0 at 3/4);
*     coarse (gate s0, settings 1 and 3): 29 fF a long node (l2 19 fF);
*     fixed: 6 fF on a1 and on a2 (no switch).
* Ports: in (from stb_buf: a1's 3/8.4 um gate and l1's 1/2 um NAND input, about 23 fF by hand), t0 .. t4 (code, t0
*   the LSB; the switches' and the gated-code NANDs' gates), out (to clk_buf: e1's gate and, through
*   its transmission gate, clk_o's 22/44 um output stage, about 135 fF), s0 s1 (the setting, s0 the
*   LSB; minimum gates), vdd, vss.
* Supply: vdd 1.71 to 1.89 V. No static current.
* Node voltages: the selected chain's nodes full swing 0..vdd at the settings that keep the clock (see
*   above); the other chain's NAND node held at vdd; switch drains p_* at vss when on.
*
* Sizes and why:
* - Corner tracking: the inverters are 1.7 times faster at ff than at ss and the MIM units 1.3 to 1.7
*   times smaller, so one load set gives about half the range at ff that it gives at ss (setting 0: 544,
*   400 and 258 ps at ss, tt and ff); the strobe-only stages take about 615 / 481 / 354 ps at ss / tt /
*   ff before code 0. One setting a corner: the typical corner's range on the short chain, the slow
*   corner's one UI later on the long chain's coarse loads (+349 ps at ss code 0), the fast corner's on
*   the long chain's larger bank (about x 2 at ff) with the long chain's two extra stages as its fixed
*   delay (+98 ps at ff code 0, which centres its window).
* - The short chain's loads: the slow corner's step and the typical corner's range pull against each
*   other, since a load gives about 1.4 times the step at ss that it gives at tt (the MIM's cap-high
*   corner on top of the slower inverters). x 1.42 gives tt 400 ps over the 31 codes, its passing window
*   (codes 7..25 on the model) six codes or more clear of either end, and ss steps of 13.6 .. 18.9 ps,
*   under the row's 20 (the steps above code 23 are the smaller, 13.6 .. 16.7 ps: the nodes' edges slow
*   there); t0 at 1.54, so that its own steps at ss (17.3 .. 18.9 ps over codes 1 .. 23) match the carries
*   into t1 (18.0 .. 18.9 ps), and t4 at 1.44 (the carry into code 16: 17.8 ps at ss). The fixed 6 fF on
*   a1 and a2 (+15 ps at tt code 0) put the typical corner's window at the middle of the codes.
* - Pull-ups at 2.8 times the pull-downs in the short chain and the tail (a1, a2, a3's and a4's chain
*   inputs 8.4 um against 3 um of nfet, a5 12.6 against 4.5, out 33.6 against 12): with 2 times, the nodes
*   that rise on the strobe's falling edge (a1, a3, a5) rose up to 1.5 times slower than they fell at ss
*   at the top codes, out's low phase shrank to 237 ps of the 1 ns period at code 31, the out node no
*   longer reached its low rail and the codes reversed, and with the byte's whole load the clock was
*   lost there (failure note on the short chain at the slow corner). With 2.8 times out is high 587 ps at
*   ss code 31 (550 at code 0) and every node's swing reaches within 75 mV of either rail.
* - No range bank on the short chain: a switched load adds its switch's junction at every code where
*   it is off, and a bank of series switches on the six nodes added 21 ps at tt's code 0, the select 28
*   ps more (failure note on the range bank's off-state load). The short chain's loads are one set
*   scaled, and the tail is tapered (a5, out, their loads scaled with the drive): out drives clk_buf's
*   135 fF at a low fan-out (37 ps less at tt than an untapered tail, in the note's run).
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
xp1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
* fixed loads on a1 and a2 (6 fF each, no switch): the typical corner's window at the middle of the codes
xc_fix_a1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=1.582 l=1.582
xc_fix_a2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=1.582 l=1.582
xna3 a3 a2 m3 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb3 m3 en_s vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpb3 a3 en_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna4 a4 a3 m4 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb4 m4 l5 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpb4 a4 l5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* shared tail: a5 and out
xn5 a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp5 a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
xn6 out a5 vss vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp6 out a5 vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=9.744 as=9.744 pd=67.78 ps=67.78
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
xc_b_a3_t0 a3 p_b_a3_t0 sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34
xs0_b_a3_t0 p_b_a3_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5548 l=0.15 ad=0.1609 as=0.1609 pd=1.69 ps=1.69
xc_b_a4_t0 a4 p_b_a4_t0 sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34
xs0_b_a4_t0 p_b_a4_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5548 l=0.15 ad=0.1609 as=0.1609 pd=1.69 ps=1.69
xc_b_a5_t0 a5 p_b_a5_t0 sky130_fd_pr__cap_mim_m3_1 w=1.674 l=1.674
xs0_b_a5_t0 p_b_a5_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.8322 l=0.15 ad=0.2413 as=0.2413 pd=2.244 ps=2.244
xc_b_out_t0 out p_b_out_t0 sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34
xs0_b_out_t0 p_b_out_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5548 l=0.15 ad=0.1609 as=0.1609 pd=1.69 ps=1.69
xc_b_a1_t1 a1 p_b_a1_t1 sky130_fd_pr__cap_mim_m3_1 w=1.421 l=1.421
xs0_b_a1_t1 p_b_a1_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.6171 l=0.15 ad=0.179 as=0.179 pd=1.814 ps=1.814
xc_b_a2_t1 a2 p_b_a2_t1 sky130_fd_pr__cap_mim_m3_1 w=1.421 l=1.421
xs0_b_a2_t1 p_b_a2_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.6171 l=0.15 ad=0.179 as=0.179 pd=1.814 ps=1.814
xc_b_a3_t1 a3 p_b_a3_t1 sky130_fd_pr__cap_mim_m3_1 w=1.421 l=1.421
xs0_b_a3_t1 p_b_a3_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.6171 l=0.15 ad=0.179 as=0.179 pd=1.814 ps=1.814
xc_b_a4_t1 a4 p_b_a4_t1 sky130_fd_pr__cap_mim_m3_1 w=1.421 l=1.421
xs0_b_a4_t1 p_b_a4_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.6171 l=0.15 ad=0.179 as=0.179 pd=1.814 ps=1.814
xc_b_a5_t1 a5 p_b_a5_t1 sky130_fd_pr__cap_mim_m3_1 w=1.774 l=1.774
xs0_b_a5_t1 p_b_a5_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.9257 l=0.15 ad=0.2684 as=0.2684 pd=2.431 ps=2.431
xc_b_out_t1 out p_b_out_t1 sky130_fd_pr__cap_mim_m3_1 w=2.992 l=2.992
xs0_b_out_t1 p_b_out_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.468 l=0.15 ad=0.7159 as=0.7159 pd=5.517 ps=5.517
xc_b_a1_t2 a1 p_b_a1_t2 sky130_fd_pr__cap_mim_m3_1 w=2.075 l=2.075
xs0_b_a1_t2 p_b_a1_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.238 l=0.15 ad=0.359 as=0.359 pd=3.056 ps=3.056
xc_b_a2_t2 a2 p_b_a2_t2 sky130_fd_pr__cap_mim_m3_1 w=2.075 l=2.075
xs0_b_a2_t2 p_b_a2_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.238 l=0.15 ad=0.359 as=0.359 pd=3.056 ps=3.056
xc_b_a3_t2 a3 p_b_a3_t2 sky130_fd_pr__cap_mim_m3_1 w=2.075 l=2.075
xs0_b_a3_t2 p_b_a3_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.238 l=0.15 ad=0.359 as=0.359 pd=3.056 ps=3.056
xc_b_a4_t2 a4 p_b_a4_t2 sky130_fd_pr__cap_mim_m3_1 w=2.075 l=2.075
xs0_b_a4_t2 p_b_a4_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.238 l=0.15 ad=0.359 as=0.359 pd=3.056 ps=3.056
xc_b_a5_t2 a5 p_b_a5_t2 sky130_fd_pr__cap_mim_m3_1 w=2.575 l=2.575
xs0_b_a5_t2 p_b_a5_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.857 l=0.15 ad=0.5385 as=0.5385 pd=4.294 ps=4.294
xc_b_out_t2 out p_b_out_t2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs0_b_out_t2 p_b_out_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4.951 l=0.15 ad=1.436 as=1.436 pd=10.48 ps=10.48
xc_b_a1_t3 a1 p_b_a1_t3 sky130_fd_pr__cap_mim_m3_1 w=3.011 l=3.011
xs0_b_a1_t3 p_b_a1_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.498 l=0.15 ad=0.7246 as=0.7246 pd=5.577 ps=5.577
xc_b_a2_t3 a2 p_b_a2_t3 sky130_fd_pr__cap_mim_m3_1 w=3.011 l=3.011
xs0_b_a2_t3 p_b_a2_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.498 l=0.15 ad=0.7246 as=0.7246 pd=5.577 ps=5.577
xc_b_a3_t3 a3 p_b_a3_t3 sky130_fd_pr__cap_mim_m3_1 w=3.011 l=3.011
xs0_b_a3_t3 p_b_a3_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.498 l=0.15 ad=0.7246 as=0.7246 pd=5.577 ps=5.577
xc_b_a4_t3 a4 p_b_a4_t3 sky130_fd_pr__cap_mim_m3_1 w=3.011 l=3.011
xs0_b_a4_t3 p_b_a4_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.498 l=0.15 ad=0.7246 as=0.7246 pd=5.577 ps=5.577
xc_b_a5_t3 a5 p_b_a5_t3 sky130_fd_pr__cap_mim_m3_1 w=3.722 l=3.722
xs0_b_a5_t3 p_b_a5_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.748 l=0.15 ad=1.087 as=1.087 pd=8.075 ps=8.075
xc_b_out_t3 out p_b_out_t3 sky130_fd_pr__cap_mim_m3_1 w=6.173 l=6.173
xs0_b_out_t3 p_b_out_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=9.994 l=0.15 ad=2.898 as=2.898 pd=20.57 ps=20.57
xc_b_a1_t4 a1 p_b_a1_t4 sky130_fd_pr__cap_mim_m3_1 w=4.357 l=4.357
xs0_b_a1_t4 p_b_a1_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=5.079 l=0.15 ad=1.473 as=1.473 pd=10.74 ps=10.74
xc_b_a2_t4 a2 p_b_a2_t4 sky130_fd_pr__cap_mim_m3_1 w=4.357 l=4.357
xs0_b_a2_t4 p_b_a2_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=5.079 l=0.15 ad=1.473 as=1.473 pd=10.74 ps=10.74
xc_b_a3_t4 a3 p_b_a3_t4 sky130_fd_pr__cap_mim_m3_1 w=4.357 l=4.357
xs0_b_a3_t4 p_b_a3_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=5.079 l=0.15 ad=1.473 as=1.473 pd=10.74 ps=10.74
xc_b_a4_t4 a4 p_b_a4_t4 sky130_fd_pr__cap_mim_m3_1 w=4.357 l=4.357
xs0_b_a4_t4 p_b_a4_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=5.079 l=0.15 ad=1.473 as=1.473 pd=10.74 ps=10.74
xc_b_a5_t4 a5 p_b_a5_t4 sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37
xs0_b_a5_t4 p_b_a5_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=7.618 l=0.15 ad=2.209 as=2.209 pd=15.82 ps=15.82
xc_b_out_t4 out p_b_out_t4 sky130_fd_pr__cap_mim_m3_1 w=8.864 l=8.864
xs0_b_out_t4 p_b_out_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=20.31 l=0.15 ad=5.891 as=5.891 pd=41.21 ps=41.21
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
