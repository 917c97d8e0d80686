* dff_tspc: positive-edge D flip-flop, true single-phase clock (CELSI, SKY130, ngspice)
*
* Function
*   q takes the value of d at each rising edge of clk and holds it until the next rising edge.
*   One clock phase only (no local clock inverter, no complement clock). Non-inverting. No reset.
*   The flip-flop of ser_retime (14 a bit), in place of the kit's dfxtp_1 (24 MOSFETs): 11 MOSFETs.
*   Dynamic: only for clocks that never stop while the block is powered (ser_retime's clk250 and ph0,
*   from the clock source). Where a clock can stop (des8's clk_e and clk_o, which stop with the strobe),
*   the static benches/loads/dff_st.spice serves (failure note dff_tspc-stopped-clock).
*
* Topology (three dynamic TSPC stages after Yuan and Svensson, then a static output inverter)
*   stage 1, p-latch, transparent while clk is low:   mb  = not d
*            xp1 (d) and xp2 (clk) in series from vdd, xn3 (d) to vss
*   stage 2, n-precharge, evaluates while clk is high: pre = vdd while clk is low; pre = not mb = d
*            after the rising edge; xp4 (clk) precharges, xn5 (mb) over xn6 (clk) discharges
*   stage 3, n-latch, transparent while clk is high:  qn  = not pre = not d
*            xp7 (pre) from vdd, xn8 (clk) over xn9 (pre) to vss
*   output:  static inverter xpo / xno, q = not qn, so that every load sees a driven node
*   Storage: mb holds while clk is high (it can only fall then, if d rises: that is the hold time);
*   pre holds high while clk is high and mb is low; qn holds while clk is low. All three are
*   dynamic; q is static.
*   Known weak points of the topology, and how they are met here:
*   - Rising-edge dip of qn: when d = 0 is taken twice running, qn is high and pre is still
*     precharged as clk rises, so xn8 / xn9 pull qn down until pre has fallen. xn5 / xn6 (1 um) are
*     wide against xn8 / xn9 (0.42 um): pre falls in ~20 ps and the dip of qn (0.36 .. 0.45 V) stays
*     far from the output inverter's threshold; q moves by 13 mV at most (figures below).
*   - Falling-edge race: as clk falls, xp4 turns on (clk < vdd - |Vtp|) while xn8 is still on
*     (clk > Vtn); if pre rises past Vtn in that time, qn is pulled down. xp4 is the smallest device
*     (0.42 um), so pre rises slowly; the flop works with clock edges of 300 ps at 1 GHz and of 1 ns
*     at 250 MHz (0 to 100 %). The slowest clock edge in the blocks is des8's buffered clk_e,
*     165 .. 209 ps (10-90 %). Slow edges widen the aperture (setup and hold below).
*   - Dynamic storage: the longest clock phase in the blocks is 2 ns (clk250 and the word clock;
*     ph0 at 500 MHz is 1 ns). Leakage onto a stored node at ss, 125 C is at most that of one
*     pfet_01v8 of 1 um, 6 nA (dc check), against ~4 fF: 1.5 mV/ns. A 100 ns clock period (50 ns a
*     phase) takes every bit at all three corners.
*   - Stopped clock: held for longer than that, the dynamic nodes go where leakage takes them. In the
*     dc operating point with clk low, qn settles near 1.1 V at ff, -40 C (des8 and ser8 benches'
*     operating points), where the output inverter conducts ~13 uA; the first clock edges restore it.
*
* Ports (in order): d clk q vdd vss
*   d     in   CMOS data; gate load xp1 + xn3 = 1.12 um, 1.4 fF (charge over one edge, all corners)
*   clk   in   CMOS clock, rising edge active; gate load xp2 + xp4 + xn6 + xn8 = 2.54 um, 3.0 fF
*   q     out  CMOS, static; sized for up to 20 fF (a ser_mux4 NAND3 input of 14 fF and 5 fF of wire)
*   vdd vss    1.8 V +-5% (1.71 .. 1.89 V); nfet bodies on vss, pfet bodies on vdd
*
* Node voltages: every node swings rail to rail while clocked; there is no bias node. qn dips on the
*   rising edge described above; pre and mb are precharged or driven each cycle.
* Branch currents: no static path while clocked. In each stage the pull-up and the pull-down share an
*   input (stage 1: d on xp1 and xn3; stage 2: clk on xp4 and xn6; stage 3: pre on xp7 and xn9), so no
*   stage has both on once its inputs have settled.
*   Dynamic current I = sum(C_node * vdd * f_node): pre is discharged and recharged each cycle that
*   takes d = 0, the load each time q changes; the clock gates are charged from the clock driver
*   (3.0 fF * vdd * f, not counted here). Measured: 16 uA at 1 GHz with PRBS data and 20 fF on q
*   (16.3 tt, 16.1 ss, 16.6 ff), of which ~9 uA is the load (20 fF * 1.8 V * 250 MHz).
*
* Sizes (L = 0.15 um everywhere; one finger each; ad = as = 0.29*W, pd = ps = 2*(W + 0.29))
*   Current per um at |Vgs| = |Vds| = vdd (dc check of the kit models): nfet 477 / 318 / 661 uA,
*   pfet 183 / 154 / 204 uA (tt / ss / ff); nfet : pfet about 2.6 : 1 at tt.
*   - xn5, xn6 1 um: the evaluation of pre sets both clock-to-q and the dip of qn. pre carries
*     ~3.5 fF (xp7 + xn9 gates, ~2 fF, and drains); two 1 um nfets in series (0.5 um) at ss give
*     I ~ 0.5 * 318 uA = 160 uA, t50 ~ C * vdd/2 / I = 3.5 fF * 0.86 V / 160 uA ~ 19 ps.
*   - xn8, xn9 0.42 um (the minimum): the dip of qn is dV ~ I_n8n9 * t_pre / C_qn with
*     I_n8n9 ~ 0.21 um * 661 uA/um = 140 uA (ff), t_pre ~ 15 ps, C_qn ~ 4.5 fF (output inverter
*     2.25 um of gate and drains): dV ~ 0.47 V at ff, below the inverter's threshold (~0.9 V).
*     They pull qn down in ~60 ps (ss), which sets the rising clock-to-q.
*   - xp7 1 um: pulls qn up into 4.5 fF; with xn8 / xn9 it sets equal rise and fall at the output.
*   - xp4 0.42 um: restores pre in the low phase: t ~ C * vdd / I = 3.5 fF * 1.71 V / (0.42 um *
*     154 uA/um) ~ 90 ps at ss, inside the 500 ps low phase of the 1 GHz samplers; as small as the kit
*     allows, for the falling-edge race above.
*   - xp1, xp2 0.7 um, xn3 0.42 um: stage 1 drives xn5 (1 um, ~1.5 fF); two 0.7 um pfets in series
*     (0.35 um) raise mb in ~50 ps at ss, which is the setup time; the d load stays near the kit
*     flop's (1.4 fF against 1.1 fF), since rx_fe's latch outputs drive d in des8.
*   - xpo 1.5 um, xno 0.75 um: 20 fF load; R_p ~ 0.75 * 1.71 V / (1.5 um * 154 uA/um) ~ 5.6 kohm,
*     t50 ~ 0.69 * R * C ~ 77 ps at ss; the nfet at half width gives about the same fall.
*
* Figures of one flip-flop (deck benches/blocks/dff_tspc_tb.spice, run at each corner:
*   1 GHz clock with 40 ps edges behind 50 ohm, 40 bits on d (0, then 39 of PRBS7) behind 500 ohm,
*   20 fF on q unless named; 50 % points; setup and hold by bisection on d's offset from the clock,
*   to 6 ps; each edge from the second on is checked)
*                                      tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
*   bits taken wrongly, 1 GHz              0 of 38        0 of 38        0 of 38
*   clock-to-q rise / fall, 20 fF        148 / 142      195 / 191      121 / 111   ps
*   clock-to-q rise / fall, 3 fF          81 / 91       116 / 120       61 / 72    ps
*   setup / hold, 40 ps clock edges       61 / 14        66 / 14        49 / 14    ps
*   setup / hold, 200 ps clock edges      90 / 31        96 / 37        78 / 20    ps
*   largest move of q, 20 fF / 3 fF        4 / 13         4 / 12         4 / 13    mV
*   largest dip of qn (q = 0 kept)           423            356            449     mV
*   errors: 300 ps edges at 1 GHz;             0              0              0
*           1 ns edges at 250 MHz;             0              0              0
*           100 ns period (50 ns phases)       0              0              0
*   clk / d input (charge over one edge)   3.0 / 1.4      3.0 / 1.4      3.0 / 1.4   fF
*   In the blocks: benches/blocks/ser8_tb.spice (ser_retime) and benches/blocks/des_words.spice,
*   des_start.spice, des_margin.spice (des8), each at the three corners; see those cells' headers.
*   The kit's dfxtp_1 in the same deck (tt / ss / ff): clock-to-q rise / fall 322 / 230, 418 / 324,
*   263 / 174 ps (20 fF); setup / hold 78 / -21, 107 / -39, 61 / -16 ps (40 ps edges); clk 1.4 fF,
*   d 1.1 fF; 21 / 20 / 23 uA. dff_tspc is faster and draws less, with a wider aperture (positive hold)
*   and about twice the clock load.
*
.subckt dff_tspc d clk q vdd vss
* stage 1: p-latch, mb = not d while clk is low
xp1 mb_s d vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xp2 mb clk mb_s vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn3 mb d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2: precharged while clk is low, pre = not mb after the rising edge
xp4 pre clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 pre mb pre_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 pre_s clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3: n-latch, qn = not pre while clk is high
xp7 qn pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 qn clk qn_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn9 qn_s pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: q = not qn, static
xpo q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xno q qn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends dff_tspc
