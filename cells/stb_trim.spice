* stb_trim: 5-bit switched-load strobe delay (t0 the LSB), non-inverting.
*
* Function: out follows in after a delay set by the code t4..t0 (CMOS levels from the register
*   block); the delay grows with the code. Schematic figures, delay from in to out at 50 % of vdd,
*   rising edge, driven by the real stb_buf (behind the real rx_preamp) and loaded by the real clk_buf
*   with the byte's clock loads:
*     ss_125C_1v71: 309 ps at code 0, range 505 ps, steps 12.1 .. 17.3 ps, no reversal
*                   (signoff sim signoff/celsi.toml trim --corner CORNER, benches/trim.spice)
*     tt_025C_1v80: 240 ps at code 0, range 356 ps, steps 10.0 .. 14.9 ps, no reversal (the
*                   least step from the same delays in benches/blocks/stb_path.spice)
*     ff_n40C_1v89: 186 ps at code 0, range 241 ps, steps 6.2 .. 15.6 ps, no reversal
*   benches/blocks/stb_path.spice (schematic, each corner; clk_e and clk_o loaded by the rx_sa clock
*   inputs, eight des8_clocks and des_div) gives these same figures at all three corners, to the
*   digits shown (ss 309.1 ps, range 505.5 ps, steps 12.12 .. 17.27 ps; tt 239.9, 355.6, 10.03 ..
*   14.86 ps; ff 185.7, 240.6, 6.17 .. 15.57 ps; trim_code lines).
*   The range at ff is about half of the range at ss: the inverters are 1.7 times faster there and
*   the MIM units 1.3 to 1.7 times smaller (cap-low against cap-high).
* Topology: a chain of six inverters in -> a1 -> a2 -> a3 -> a4 -> a5 -> out (3/6 um, the last 6/12
*   um to drive clk_buf's input). Each of the six nodes carries one kit MIM capacitor
*   (sky130_fd_pr__cap_mim_m3_1) a code bit, whose bottom plate an nfet switch ties to vss when the
*   bit is high; with the switch off the capacitor hangs in series with the switch's small drain
*   junction and adds little. Every bit sits on nodes of both polarities (a1 a3 a5 fall when in rises,
*   a2 a4 out rise), so rising and falling delays grow alike and the strobe keeps its duty cycle.
*     t4, t3, t2, t1: one unit each on all six nodes; t0: one unit on a3, a4, a5 and out.
*   Spreading every bit over every node makes the delay a smooth function of the load a node carries,
*   so that the binary weights hold (a bit that sits on fewer nodes slows the edge into the next
*   node's driver and its weight depends on the others: the failure note on the trim's LSB
*   interaction).
* Ports: in (from stb_buf, 1.8 V CMOS; one 3/6 um inverter gate, about 14 fF), t0 t1 t2 t3 t4 (code,
*   t0 the LSB; nfet gates of 1.7 um (t0) .. 24.6 um (t4) in all), out (to clk_buf), s0 s1 (the
*   setting, s0 the LSB, CMOS levels from the register block; not yet connected inside: every setting
*   is the one chain below), vdd, vss.
* Supply: vdd 1.71 to 1.89 V. No static current; mean supply current with the 1 GHz strobe 0.48 mA at
*   code 0 and 1.17 mA at code 31 (ss_125C_1v71), 0.49 / 1.12 mA (tt_025C_1v80), 0.50 / 1.05 mA (ff_n40C_1v89)
*   (benches/blocks/stb_path.spice, schematic, current_code lines).
* Node voltages: all nodes full-swing 0..vdd (at code 31 too: see the sizing of the load a node);
*   switch drains s<node>_t<bit> at vss when on.
*
* Sizes and why (hand calculation at the slow corner, ss, 1.71 V, 125 C, cap-high):
* - Number of loaded nodes: a node that adds d = 0.69 R C must also settle within the strobe's
*   500 ps half period: with RC <= 125 ps it reaches e^-4, over 98 %, so d <= 85 ps a node. The range
*   of >= 400 ps (the specification's), aimed at 500 ps, needs 500 / 85 = 6 loaded nodes. Four nodes
*   of 120 .. 175 ps lost the swing at code 31 (failure note on the four-node trim).
* - Inverters wn = 3 um, wp = 6 um, l = 0.15 um: R_eq about 1.5 kOhm at ss (a 2/4 um inverter
*   characterised at 1.5 ps/fF: R_eq = 1.5 ps/fF / 0.69 = 2.2 kOhm for 2/4, 1.5 kOhm for 3/6), so
*   0.69 R_eq = 1.0 ps/fF; out's 6/12 um stage drives clk_buf's input (e1's gate, about 22 fF, and
*   through the transmission gate clk_o's 14/28 um output stage, about 63 fF) and carries units 1.41
*   times larger a side (twice the capacitance for twice the drive).
* - Units: the step must stay <= 20 ps, so the LSB is aimed at 16 ps (31 * 16 = 496 ps): per node
*   about 16 ps / 6 = 2.7 ps, 2.7 fF at 1.0 ps/fF. MIM C = ca (w + dw)^2 with ca = 2.231 fF/um^2 and
*   dw = 0.245 um at cap-high (2.0, 0.15 nominal; 1.778, 0.055 cap-low):
*     t0 1.05 um: 3.7 fF cap-high (2.9 nominal, 2.2 cap-low), on four nodes, out's at half weight
*     t1 1.167 um: 4.5 fF   t2 1.715 um: 8.6 fF   t3 2.5 um: 16.8 fF   t4 3.6 um: 33.0 fF (cap-high)
*     on out: t1 1.645, t2 2.418, t3 3.525, t4 5.076 um (8.0, 15.8, 31.7, 63.2 fF)
*   A 3/6 node carries 63 .. 67 fF at code 31: 0.69 R C about 65 ps plus the slower edges' share.
*   Slow edges make a node's delay grow faster than linearly with its load, and the MIM's edge term dw
*   weighs most on the smallest squares; the sides were set from a least-squares fit of the 32
*   simulated delays to d0 + sum(w_b x_b) (failure note on the six-node trim's carries). Fitted
*   weights per LSB of t0 .. t4 with the final sides (benches/blocks/stb_path.spice, schematic,
*   trim_code lines):
*   16.5, 16.6, 16.5, 16.5, 16.4 ps at ss_125C_1v71 (steps 12.1 .. 17.3 ps, fit residual 1.6 ps rms,
*   the rest of the spread being the bits' interaction); 10.6, 11.1, 11.3, 11.5, 11.6 ps at tt.
* - Switches: 0.22 um of nfet per unit capacitance step (t4 3.52 um, t3 1.76, t2 0.88, t1 0.44, t0 at
*   the kit's 0.42 um least; twice on out), l = 0.15: R_on about 4 kOhm*um / 3.52 um = 1.1 kOhm for
*   t4's 33 fF, R_on C = 37 ps against node edges of 100 .. 250 ps, so the capacitor is mostly seen;
*   the switch's drain junction sets the off-state load, which is why it is no wider.
* - Corner tracking: the MIM units follow the cap corner (t4's unit 33.0 fF cap-high against
*   23.8 fF cap-low, 1.39 times; t0's 1.72 times), so the range at ff is about 0.48 of the range at ss.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), one finger each.
.subckt stb_trim in t0 t1 t2 t3 t4 out s0 s1 vdd vss
* delay chain: six inverters; a1..a5 and out carry the switched loads
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn5 a5 a4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp5 a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn6 out a5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp6 out a5 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* loads on a1
xc1_t1 a1 s1_t1 sky130_fd_pr__cap_mim_m3_1 w=1.167 l=1.167
xs1_t1 s1_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xc1_t2 a1 s1_t2 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
xs1_t2 s1_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xc1_t3 a1 s1_t3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs1_t3 s1_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xc1_t4 a1 s1_t4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs1_t4 s1_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62
* loads on a2
xc2_t1 a2 s2_t1 sky130_fd_pr__cap_mim_m3_1 w=1.167 l=1.167
xs2_t1 s2_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xc2_t2 a2 s2_t2 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
xs2_t2 s2_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xc2_t3 a2 s2_t3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs2_t3 s2_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xc2_t4 a2 s2_t4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs2_t4 s2_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62
* loads on a3
xc3_t0 a3 s3_t0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xs3_t0 s3_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_t1 a3 s3_t1 sky130_fd_pr__cap_mim_m3_1 w=1.167 l=1.167
xs3_t1 s3_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xc3_t2 a3 s3_t2 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
xs3_t2 s3_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xc3_t3 a3 s3_t3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs3_t3 s3_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xc3_t4 a3 s3_t4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs3_t4 s3_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62
* loads on a4
xc4_t0 a4 s4_t0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xs4_t0 s4_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4_t1 a4 s4_t1 sky130_fd_pr__cap_mim_m3_1 w=1.167 l=1.167
xs4_t1 s4_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xc4_t2 a4 s4_t2 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
xs4_t2 s4_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xc4_t3 a4 s4_t3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs4_t3 s4_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xc4_t4 a4 s4_t4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs4_t4 s4_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62
* loads on a5
xc5_t0 a5 s5_t0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xs5_t0 s5_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5_t1 a5 s5_t1 sky130_fd_pr__cap_mim_m3_1 w=1.167 l=1.167
xs5_t1 s5_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xc5_t2 a5 s5_t2 sky130_fd_pr__cap_mim_m3_1 w=1.715 l=1.715
xs5_t2 s5_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xc5_t3 a5 s5_t3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs5_t3 s5_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
xc5_t4 a5 s5_t4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs5_t4 s5_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.15 ad=1.021 as=1.021 pd=7.62 ps=7.62
* loads on out
xc6_t0 out s6_t0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xs6_t0 s6_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6_t1 out s6_t1 sky130_fd_pr__cap_mim_m3_1 w=1.645 l=1.645
xs6_t1 s6_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.8748 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33
xc6_t2 out s6_t2 sky130_fd_pr__cap_mim_m3_1 w=2.418 l=2.418
xs6_t2 s6_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5074 as=0.5074 pd=4.079 ps=4.079
xc6_t3 out s6_t3 sky130_fd_pr__cap_mim_m3_1 w=3.525 l=3.525
xs6_t3 s6_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.499 l=0.15 ad=1.015 as=1.015 pd=7.578 ps=7.578
xc6_t4 out s6_t4 sky130_fd_pr__cap_mim_m3_1 w=5.076 l=5.076
xs6_t4 s6_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.998 l=0.15 ad=2.029 as=2.029 pd=14.58 ps=14.58
* estimated wire load
cw_out out vss 5f
.ends stb_trim
