* vref_dac6: 6-bit reference DAC of kit poly resistors for one data bit of the CELSI receiver
*
* Function
*   vref = VDD * (Rs + code*Ru) / (2*Rs + 63*Ru), code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0 (b0 the
*   LSB), Ru one tap unit, Rs each end segment. At tt 25 C Rs = 172.0 Ru: vref = VDD * (172 + code) / 407,
*   code 0 sits 0.0774*VDD below VDD/2 and code 63 as far above it, 139 mV either side of VTT at 1.80 V
*   (the specification asks 120 mV or more each side at every corner). One LSB is VDD/407 at tt.
*   Rs/Ru moves with the corner (see Sizes): 178.1 at ss 125 C (res high), 167.5 at ff -40 C (res low);
*   the mid-point between codes 31 and 32 stays at VDD/2.
*
* Topology
*   - One string between vdd and vss: the top segment (two long resistors in series, Rs) from vdd to
*     tap 63, 63 identical units between taps t63 .. t0, the bottom segment (the same two long resistors,
*     Rs) from tap 0 to vss. Tap k is the node t<k>. Every tap is above the one below it through a unit
*     that carries the string current, and the selection draws no DC current, so the output is
*     monotonic by construction.
*   - Selection, code = 8*g + i, g = (b5 b4 b3), i = (b2 b1 b0): three single nfet_01v8_lvt in series
*     from tap to vref.
*       64 tap switches join tap 8g+i to the group line grp<g> while the low decoder's line sel_lo<i> is
*       high: every group line carries tap i of its group.
*       8 b3 switches join grp<2j+b3> to the pair line h1_<j> (gate b3_b on the even groups, b3_t on the
*       odd ones).
*       4 pair switches join h1_<j> to vref while the pair decoder's line sel_hi<j> is high, j = (b5 b4).
*   - Low decoder: eight NOR3, sel_lo<i> = (AND of the literals of i) = NOR3 of their complements, from
*     b<k>_t and b<k>_b (k = 0 .. 2). Pair decoder: four NOR2 on b4, b4_b, b5, b5_b.
*   - Code inputs: each b<k> drives one small inverter (b<k> -> b<k>_b, the complement); for k = 0 .. 3
*     a second inverter makes the true line (b<k>_b -> b<k>_t) for the NOR3 inputs and the odd b3
*     switches. b4 and b5 are their own true lines at the NOR2 inputs.
*   - A kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 30 um x 30 um, 1.82 pF) holds vref against the
*     receiver preamp's kickback; cw_vref is the estimated wire load.
*
* Reference and VTT
*   The string runs from vdd to vss, so every tap is a fixed fraction of VDD and the mid-point between
*   codes 31 and 32 is VDD/2. The line does not sit at VDD/2 but at VTT: sstl_drv (300 ohm to vdd or
*   vss) into rx_term (100 ohm to vtt) sets the pad at (VDD*100 + VTT*300)/400 or VTT*300/400, whose
*   middle is VDD/8 + 0.75*VTT. With VTT = VDD/2, as the corners give it (0.9 / 0.855 / 0.945 V), the
*   middle of the line's swing equals the DAC's mid-code. VTT comes from its own supply (the bench's
*   vtt): an error dVTT of VTT against VDD/2 moves the line's middle by 0.75*dVTT and not the DAC, so
*   the trained code moves by 0.75*dVTT / LSB (17 codes for 100 mV at tt), and the DAC's span (139 mV
*   at tt, 128 mV at ss, each side of VDD/2) is what is left for the eye's own search once the line's
*   middle has moved. The specification's 120 mV each side is read about VTT = VDD/2. Not run: a VTT
*   away from VDD/2.
*
* Instance counts (this subcircuit; the lane has eight)
*   before: 419 sky130_fd_pr__res_high_po (178 + 63 + 178 units of m = 2) and 296 MOSFETs: 64 tap and
*           8 group transmission gates (144), two 3-to-8 decoders of NAND3 + inverter (128), 12 code
*           inverters (24).
*   now:     67 sky130_fd_pr__res_high_po (2 + 63 + 2) and 160 MOSFETs: 76 single switches (64 + 8 + 4),
*           eight NOR3 (48), four NOR2 (16), 10 code inverters (20).
*   Lane: 3352 -> 536 resistors, 2368 -> 1280 MOSFETs. The bench dac_step at tt_025C_1v80 (rx_fe load
*   included) ran in 54 .. 66 s and 268 MB of ngspice, against 225 s and 564 MB for the previous cell.
*
* Ports (in order)
*   b0 .. b5  in   CMOS code from the register block, 0 / VDD, b0 the LSB
*   vref      out  reference to the rx_fe vref port (the rx_preamp inn gate, about 20 fF, plus wire);
*                  output resistance: string 5.1 .. 7.0 kohm (ff .. ss) plus three switches in series
*                  (at most 5.2 kohm, tap 63 at ss)
*   vdd vss   supply 1.71 .. 1.89 V, -40 .. 125 C; nfet bodies and resistor body terminals on vss, pfet
*             bodies on vdd
*
* Branch currents (kit model, Ru and Rs at each corner from a DC run of one unit pair and one bar)
*   string:  I = VDD / (2*Rs + 63*Ru) = 1.80 / (407.0 * 59.0) = 75.0 uA (tt); 1.71 / (419.1 * 68.8) =
*            59.3 uA (ss, res high); 1.89 / (397.9 * 50.4) = 94.3 uA (ff, res low). The gates draw only
*            leakage when static (the supply current moves by 0.02 uA over the codes at ss).
*
* Node voltages (hand calculation, t<k> = VDD * (Rs + k*Ru) / (2*Rs + 63*Ru))
*   tt 1.80 V: t0 = 0.7607 V, t63 = 1.0393 V, LSB = 4.42 mV
*   ss 1.71 V: t0 = 0.7265 V, t63 = 0.9835 V, LSB = 4.08 mV
*   ff 1.89 V: t0 = 0.7954 V, t63 = 1.0946 V, LSB = 4.75 mV
*   b<k>_b, b<k>_t, sel_*: 0 or VDD. grp<g>: tap 8g+i; h1_<j>: grp<2j+b3>.
*
* Sizes and the reasons for them
*   - Resistor model (kit, sky130_fd_pr__res_high_po): each instance is one head term, both contacts
*     together, 345.8 ohm*um / (w + 0.156 um), with no temperature coefficient, x1.125 at res high and
*     x0.875 at res low; and a body of 325 ohm/sq * (l + 0.247 um) / w with tc1 = 0.514e-3 /K and
*     tc2 = 1.22e-6 /K2 about 30 C, 370 ohm/sq at res high and 277 at res low.
*     Body factors: x0.997 at 25 C; x1.1385 * 1.0598 = 1.207 at ss 125 C; x0.852 * 0.970 = 0.827 at
*     ff -40 C. Heads: x1, x1.125, x0.875.
*   - Unit: two sky130_fd_pr__res_high_po w=5.73 l=0.8 in parallel (m=2). One of them: head
*     345.8 / 5.885 = 58.8 ohm, body 325 * 1.047 / 5.73 = 59.4 ohm: half head. The pair (kit model,
*     DC): 59.0 ohm (tt), 68.8 ohm (ss), 50.4 ohm (ff).
*   - End segments: two sky130_fd_pr__res_high_po w=5.73 l=88.39 in series each, the units' width so
*     that the width terms (the kit's rbody_dw and the head's w + 0.156) move alike. One bar: head
*     58.8 ohm, body 325 * 88.64 / 5.73 = 5028 ohm at 30 C: 1.2 % head. l = 88.39 gives 2 bars = 172.0
*     units at tt 25 C (one bar 5074 ohm, kit model, DC). Counting heads: the previous segment of 178
*     unit pairs carried 5.2 kohm of heads and 5.3 kohm of body; two bars carry two heads (0.12 kohm)
*     and 10.0 kohm of body.
*   - Span across corners: a segment of bars follows the body, a unit follows half head and half body.
*     At ss 125 C (res high) the body gains 1.207 against the head's 1.125, so Rs/Ru rises by 3.5 %:
*     one bar 6121 ohm, the pair 68.8 ohm, Rs = 178.1 Ru. At ff -40 C (res low) body 0.827 against head
*     0.875: Rs/Ru falls by 2.6 %, one bar 4217 ohm, the pair 50.4 ohm, Rs = 167.5 Ru. Each side of VTT,
*     VDD/2 * 63 / (2*Rs/Ru + 63): tt 139.3 mV, ss 128.5 mV, ff 149.6 mV. Hot with res high is the worst
*     case for the span (with res low at 125 C the body gains 0.903 against the head's 0.875, less).
*     Bars worth 178 units at tt, the previous ratio, would give 178 * 1.035 = 184.3 units at ss and
*     124.8 mV there (4.8 mV of margin); 172 units keep the slow corner at the previous cell's 128.5 mV
*     (8.5 mV of margin) and widen tt and ff (a wider span, not a narrower one; the LSB grows from
*     VDD/419 to VDD/407).
*   - Mid-code: the top and bottom segments are the same two bars, so Rs(top) = Rs(bottom) at every
*     corner and temperature, and vref(31.5) = VDD/2 whatever heads and bodies do; only a mismatch
*     between the two segments moves it (1 % of Rs moves the mid-code by VDD * 0.01 * 172 / 814 =
*     3.8 mV at 1.80 V). Measured (dac_codes, mean of codes 31 and 32 less VTT): 0.000 mV at tt and
*     ff, -0.085 mV at ss, where the MOSFETs' leakage to vss at 125 C lowers every tap by 0.076 mV
*     (0.02 LSB; the same string without its MOSFETs, DC, same corner).
*   - Output resistance of the string at tap k: R(k) = (Rs + k*Ru) * (Rs + (63-k)*Ru) / (2*Rs + 63*Ru),
*     99.3 Ru at codes 0 and 63, 101.7 Ru at mid-code: 6.0 kohm (tt), 7.0 kohm (ss), 5.1 kohm (ff).
*   - Switches: single sky130_fd_pr__nfet_01v8_lvt, L = 0.15 (at least 0.42 um wide, the kit model's
*     floor), gate at VDD when on and at 0 when off (off, Vgs = -0.73 V or less at every tap). The taps sit
*     at 0.73 .. 1.09 V, so the on device has 0.73 .. 1.09 V of gate drive, against a threshold raised by
*     0.73 .. 1.09 V of source-body bias; it is weakest at the top taps at ss. Kit model, 1 mV across, DC,
*     ss 125 C 1.71 V, per um of width (interpolated from a 20 mV sweep): 4.7 kohm*um at 0.755 V (top tap
*     of group 0), 5.6 at 0.788, 6.9 at 0.820, 8.9 at 0.853, 12.1 at 0.886, 17.1 at 0.918, 26 at 0.951,
*     41 kohm*um at 0.984 V (tap 63).
*     At tt the top tap (1.04 V) gives 19 kohm*um, at ff (1.09 V) 6.5 kohm*um. Widths by group, for
*     about 2.5 kohm at the group's top tap at ss: tap switches 2, 2.5, 3, 4, 5, 7, 10, 16 um (groups
*     0 .. 7; 2.2 .. 2.6 kohm); b3 switches twice that, 4 .. 32 um (1.1 .. 1.3 kohm); pair switches 5, 8,
*     14, 32 um, by the pair's upper group (1.1 .. 1.3 kohm). Path at tap 63, ss: 2.6 + 1.3 + 1.3 =
*     5.2 kohm; the previous two transmission gates gave up to 4.1 kohm at tt.
*     No transmission gate is needed at these three corners: at ss 125 C and 0.98 V a pfet_01v8 gives
*     17 kohm*um against the nfet_01v8_lvt's 41, and 16 um of nfet_01v8_lvt (2.6 kohm) stands in for the
*     previous 4 / 8 gate (2.1 kohm, same model and corner). ss at -40 C is not a corner of the project:
*     there both lose most of their conduction at the top taps (kit model, 0.98 V: nfet_01v8_lvt
*     480 kohm*um, pfet_01v8 380 kohm*um), the previous gates as well as these switches; the DC value
*     holds, and the DAC settles there more slowly than the training's waits: a full-scale jump beyond
*     S_VFULL, one code at the top taps beyond S_V1 (by the switches' conduction; the project has no
*     settling run there). Its effect on the training is not measured by the project.
*     Only the four pair switches touch vref: a tree on b4 and b5 put a node that had held a tap up to
*     32 LSB away, and a 32 um gate switching one way, on vref at the carry (failure note "vref_dac6: slow
*     mid-scale carry through an nfet tree on b3, b4, b5"); decoding only b1 b0 at the taps hung 28 lines
*     on the string (failure note "vref_dac6: slow tail with four-tap lines and a b2 tree level").
*   - Hold capacitor: 30 um x 30 um, 2 fF/um2 over (w + 0.15) x (l + 0.15) = 1.82 pF (kit model). The
*     receiver's kickback (the preamp input's Cgs, about 20 fF, swinging with its source, and the
*     slicers' kick through the preamp) is a charge dQ a clock edge, and vref's ripple is dQ / C on vref.
*     With the previous 392 fF (0.45 pF on vref in all) the ripple was 8.1 mV pp at tt with a 1010 pad
*     (dac_step) and 8 .. 12 mV pp in the lane, 2 .. 3 LSB: dQ about 3.6 fC. Under one LSB (4.4 mV at
*     tt) with margin asks for C > 3.6 fC / 2.5 mV = 1.45 pF; 30 x 30 um gives 1.82 pF, 1.9 pF on vref
*     in all. Measured (dac_step, PRBS7 pad): 2.67 / 2.15 / 3.19 mV pp at tt / ss / ff, 0.60 / 0.53 /
*     0.67 LSB (10.8 mV pp, 2.45 LSB, at tt with 392 fF); in the lane 2.4 .. 3.5 mV pp (Figures).
*   - Output time constant at tap 63, tt: (5.9 + 2.4) kohm * (1818 + 10 + 20 fF + the pair switches'
*     junctions, about 30 fF) = 15.6 ns; a full-scale step (63 LSB) to half an LSB takes ln(126) = 4.8
*     time constants, 75 ns (with the previous 392 fF: 3.7 ns and 18 ns; the bench gave 30 ns, the string
*     also recovering the charge that a change draws from its taps through its own 0.44 pF of resistor
*     parasitics and the junctions of the lines hung on it). Measured settling to half an LSB
*     (dac_step): full scale 80 .. 87 ns at tt, 113 .. 127 ns at ss, 56 .. 60 ns at ff; one code (32 ->
*     31) 16.7 / 20.5 / 15.1 ns. The logic waits 16 word clocks (128 ns) after a Vref code change
*     before it counts errors, which covers a full-scale step at every corner (rtl/celsi_train.sv,
*     SETTLE_DAC).
*   - Code inverters: the input inverter nfet W = 0.42, pfet W = 0.84, L = 0.15 (1.2 .. 1.5 fF at each
*     input, dac_codes, 100 MHz); true-line inverters 1 / 2 for b0 .. b2 (four NOR3 inputs each), 2 / 4
*     for b3 (b3_t carries the odd b3 switches, 59 um of gate, about 100 fF). b4 and b5 carry two NOR2
*     inputs and their input inverter: 3.8 .. 5.0 fF (dac_codes), under 10 fF.
*   - Decoders: NOR3 nfets W = 0.42 in parallel, pfets W = 1.5, three in series; a low line carries 8
*     tap-switch gates (49.5 um, about 90 fF) through about 13 kohm of pfet stack: about 1 ns. NOR2 nfets
*     W = 0.42, pfets W = 1, two in series; a pair line carries one pair-switch gate (5 .. 32 um).
*   - Junction areas: one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (lane plan).
*
* Figures (benches/blocks; python3 -m celsi.ngspice DECK --header HEADER --out build/run/dac2/NAME/CORNER;
* the corner header takes res and cap high at ss and low at ff, as signoff's does)
*   dac_codes, each side of VTT (code 0 / code 63), LSB, step min .. max, reversals, string current:
*     tt_025C_1v80: 139.32 / 139.32 mV, 4.423 mV, 4.419 .. 4.428 mV, 0 reversals, 74.96 uA
*     ss_125C_1v71: 128.60 / 128.44 mV, 4.080 mV, 4.079 .. 4.082 mV, 0 reversals, 59.39 .. 59.41 uA
*     ff_n40C_1v89: 149.61 / 149.61 mV, 4.750 mV, 4.745 .. 4.755 mV, 0 reversals, 94.32 uA
*     (the 64 dac_code lines give the same reversals and span through celsi.dac)
*   dac_step (200 ns slots since the hold capacitor grew; slot 7 with a PRBS7 pad behind 75 ohm and
*   both slicers clocked at 1 GHz), settling to half an LSB, ns: 0->63, 63->0, 0->31, 31->32, 32->31,
*   31->32; kickback ripple (pp) and mean shift at code 32. In brackets the same bench and corner with
*   the previous 14 um x 14 um (392 fF) hold capacitor.
*     tt_025C_1v80: 80.2, 86.7, 71.0, 0.7, 16.7, 0.7 (30.1, 31.2, 25.3, 10.9, 10.0, 10.9);
*                   2.67 mV pp = 0.60 LSB, -0.006 mV (10.82 mV pp = 2.45 LSB, -0.031 mV)
*     ss_125C_1v71: 113.4, 127.1, 102.6, 0.8, 20.5, 0.8; 2.15 mV pp = 0.53 LSB, +0.013 mV
*     ff_n40C_1v89: 56.2, 60.2, 49.9, 0.6, 15.1, 0.6; 3.19 mV pp = 0.67 LSB, -0.019 mV
*   (ss and ff with the previous capacitor were run with a 1010 pad behind 50 ohm only: 6.7 and
*   9.3 mV pp, 1.6 and 2.0 LSB, and full-scale settling in 44 and 22 ns.)
*   The 31->32 carry settles within 0.7 ns at tt: the 6.5 mV peak of the carry (16.6 mV before) is
*   absorbed by the larger capacitor at once, and the remaining step of one LSB lands inside the band.
*   A span past the eye's height (end bars of l = 40.32 um, +-236 .. 272 mV, LSB 7.5 .. 8.6 mV, 109 ..
*   172 uA) was run too (dac_codes, dac_step, the blocks bench): the training's delay loop then ran out
*   of its word clocks at tt (docs/attempts/sample_offset.md), and these bars were kept.
*   In the lane (one-bit transistor runs of benches/lane.spice with celsi.lane's stimulus and the reset
*   source of des_div, code 32, the corner's trim code, PRBS7 on the pad and both slicers running):
*   vref's ripple after 14 ns is 3.00 mV pp at tt (0.68 LSB), 2.38 mV at ss (0.58 LSB), 3.52 mV at ff
*   (0.74 LSB); it was 8 .. 12 mV pp with 392 fF.
*
* Not drawn: the wire load cw_vref stands for the route to the receiver front end.
*
.subckt vref_dac6 b0 b1 b2 b3 b4 b5 vref vdd vss
* ---- top segment: 2 long resistors (Rs = 172 units at tt) from vdd to tap 63 ----
xrt1 vdd rt1 vss sky130_fd_pr__res_high_po w=5.73 l=88.39
xrt2 rt1 t63 vss sky130_fd_pr__res_high_po w=5.73 l=88.39
* ---- tap string: 63 units (two w=5.73 l=0.8 in parallel each) between taps t63 .. t0 ----
xrs63 t63 t62 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs62 t62 t61 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs61 t61 t60 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs60 t60 t59 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs59 t59 t58 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs58 t58 t57 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs57 t57 t56 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs56 t56 t55 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs55 t55 t54 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs54 t54 t53 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs53 t53 t52 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs52 t52 t51 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs51 t51 t50 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs50 t50 t49 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs49 t49 t48 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs48 t48 t47 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs47 t47 t46 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs46 t46 t45 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs45 t45 t44 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs44 t44 t43 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs43 t43 t42 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs42 t42 t41 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs41 t41 t40 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs40 t40 t39 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs39 t39 t38 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs38 t38 t37 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs37 t37 t36 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs36 t36 t35 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs35 t35 t34 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs34 t34 t33 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs33 t33 t32 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs32 t32 t31 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs31 t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs30 t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs29 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs28 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs27 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs26 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs25 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs24 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs23 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs22 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs21 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs20 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs19 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs18 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs17 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs16 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs15 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs14 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs13 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs12 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs11 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs10 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs9 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs8 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs7 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs6 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs5 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs4 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs3 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs2 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
xrs1 t1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2
* ---- bottom segment: 2 long resistors, the same as the top, from tap 0 to vss ----
xrb1 t0 rb1 vss sky130_fd_pr__res_high_po w=5.73 l=88.39
xrb2 rb1 vss vss sky130_fd_pr__res_high_po w=5.73 l=88.39
* ---- code inputs: b<k> -> b<k>_b (complement, small input inverter); k = 0..3 also -> b<k>_t (true) ----
xmi0n b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmi0p b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmt0n b0_t b0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmt0p b0_t b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmi1n b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmi1p b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmt1n b1_t b1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmt1p b1_t b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmi2n b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmi2p b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmt2n b2_t b2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmt2p b2_t b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmi3n b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmi3p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmt3n b3_t b3_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmt3p b3_t b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmi4n b4_b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmi4p b4_b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmi5n b5_b b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmi5p b5_b b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* ---- low decoder: sel_lo<i> = NOR3 of the complemented literals of i = (b2 b1 b0) ----
* sel_lo0 = b0_b & b1_b & b2_b = nor(b0_t, b1_t, b2_t)
xdlo0n1 sel_lo0 b0_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo0n2 sel_lo0 b1_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo0n3 sel_lo0 b2_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo0p1 dlo0_1 b0_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo0p2 dlo0_2 b1_t dlo0_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo0p3 sel_lo0 b2_t dlo0_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo1 = b0_t & b1_b & b2_b = nor(b0_b, b1_t, b2_t)
xdlo1n1 sel_lo1 b0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo1n2 sel_lo1 b1_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo1n3 sel_lo1 b2_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo1p1 dlo1_1 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo1p2 dlo1_2 b1_t dlo1_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo1p3 sel_lo1 b2_t dlo1_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo2 = b0_b & b1_t & b2_b = nor(b0_t, b1_b, b2_t)
xdlo2n1 sel_lo2 b0_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo2n2 sel_lo2 b1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo2n3 sel_lo2 b2_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo2p1 dlo2_1 b0_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo2p2 dlo2_2 b1_b dlo2_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo2p3 sel_lo2 b2_t dlo2_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo3 = b0_t & b1_t & b2_b = nor(b0_b, b1_b, b2_t)
xdlo3n1 sel_lo3 b0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo3n2 sel_lo3 b1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo3n3 sel_lo3 b2_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo3p1 dlo3_1 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo3p2 dlo3_2 b1_b dlo3_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo3p3 sel_lo3 b2_t dlo3_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo4 = b0_b & b1_b & b2_t = nor(b0_t, b1_t, b2_b)
xdlo4n1 sel_lo4 b0_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo4n2 sel_lo4 b1_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo4n3 sel_lo4 b2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo4p1 dlo4_1 b0_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo4p2 dlo4_2 b1_t dlo4_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo4p3 sel_lo4 b2_b dlo4_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo5 = b0_t & b1_b & b2_t = nor(b0_b, b1_t, b2_b)
xdlo5n1 sel_lo5 b0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo5n2 sel_lo5 b1_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo5n3 sel_lo5 b2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo5p1 dlo5_1 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo5p2 dlo5_2 b1_t dlo5_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo5p3 sel_lo5 b2_b dlo5_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo6 = b0_b & b1_t & b2_t = nor(b0_t, b1_b, b2_b)
xdlo6n1 sel_lo6 b0_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo6n2 sel_lo6 b1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo6n3 sel_lo6 b2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo6p1 dlo6_1 b0_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo6p2 dlo6_2 b1_b dlo6_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo6p3 sel_lo6 b2_b dlo6_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* sel_lo7 = b0_t & b1_t & b2_t = nor(b0_b, b1_b, b2_b)
xdlo7n1 sel_lo7 b0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo7n2 sel_lo7 b1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo7n3 sel_lo7 b2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdlo7p1 dlo7_1 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo7p2 dlo7_2 b1_b dlo7_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xdlo7p3 sel_lo7 b2_b dlo7_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* ---- tap switches: tap 8g+i to group line grp<g> while sel_lo<i> (nfet_01v8_lvt, width by group) ----
xnt0 grp0 sel_lo0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt1 grp0 sel_lo1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt2 grp0 sel_lo2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt3 grp0 sel_lo3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt4 grp0 sel_lo4 t4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt5 grp0 sel_lo5 t5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt6 grp0 sel_lo6 t6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt7 grp0 sel_lo7 t7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnt8 grp1 sel_lo0 t8 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt9 grp1 sel_lo1 t9 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt10 grp1 sel_lo2 t10 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt11 grp1 sel_lo3 t11 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt12 grp1 sel_lo4 t12 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt13 grp1 sel_lo5 t13 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt14 grp1 sel_lo6 t14 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt15 grp1 sel_lo7 t15 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
xnt16 grp2 sel_lo0 t16 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt17 grp2 sel_lo1 t17 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt18 grp2 sel_lo2 t18 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt19 grp2 sel_lo3 t19 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt20 grp2 sel_lo4 t20 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt21 grp2 sel_lo5 t21 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt22 grp2 sel_lo6 t22 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt23 grp2 sel_lo7 t23 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xnt24 grp3 sel_lo0 t24 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt25 grp3 sel_lo1 t25 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt26 grp3 sel_lo2 t26 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt27 grp3 sel_lo3 t27 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt28 grp3 sel_lo4 t28 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt29 grp3 sel_lo5 t29 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt30 grp3 sel_lo6 t30 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt31 grp3 sel_lo7 t31 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnt32 grp4 sel_lo0 t32 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt33 grp4 sel_lo1 t33 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt34 grp4 sel_lo2 t34 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt35 grp4 sel_lo3 t35 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt36 grp4 sel_lo4 t36 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt37 grp4 sel_lo5 t37 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt38 grp4 sel_lo6 t38 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt39 grp4 sel_lo7 t39 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xnt40 grp5 sel_lo0 t40 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt41 grp5 sel_lo1 t41 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt42 grp5 sel_lo2 t42 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt43 grp5 sel_lo3 t43 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt44 grp5 sel_lo4 t44 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt45 grp5 sel_lo5 t45 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt46 grp5 sel_lo6 t46 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt47 grp5 sel_lo7 t47 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
xnt48 grp6 sel_lo0 t48 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt49 grp6 sel_lo1 t49 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt50 grp6 sel_lo2 t50 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt51 grp6 sel_lo3 t51 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt52 grp6 sel_lo4 t52 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt53 grp6 sel_lo5 t53 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt54 grp6 sel_lo6 t54 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt55 grp6 sel_lo7 t55 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnt56 grp7 sel_lo0 t56 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt57 grp7 sel_lo1 t57 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt58 grp7 sel_lo2 t58 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt59 grp7 sel_lo3 t59 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt60 grp7 sel_lo4 t60 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt61 grp7 sel_lo5 t61 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt62 grp7 sel_lo6 t62 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xnt63 grp7 sel_lo7 t63 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* ---- pair decoder: sel_hi<j> = NOR2 of the complemented literals of j = (b5 b4); b4, b5 as true lines ----
* sel_hi0 = b4_b & b5_b = nor(b4, b5)
xdhi0n1 sel_hi0 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi0n2 sel_hi0 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi0p1 dhi0_1 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdhi0p2 sel_hi0 b5 dhi0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* sel_hi1 = b4 & b5_b = nor(b4_b, b5)
xdhi1n1 sel_hi1 b4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi1n2 sel_hi1 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi1p1 dhi1_1 b4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdhi1p2 sel_hi1 b5 dhi1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* sel_hi2 = b4_b & b5 = nor(b4, b5_b)
xdhi2n1 sel_hi2 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi2n2 sel_hi2 b5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi2p1 dhi2_1 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdhi2p2 sel_hi2 b5_b dhi2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* sel_hi3 = b4 & b5 = nor(b4_b, b5_b)
xdhi3n1 sel_hi3 b4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi3n2 sel_hi3 b5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdhi3p1 dhi3_1 b4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdhi3p2 sel_hi3 b5_b dhi3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* ---- b3 switches: grp<2j+b3> onto the pair line h1_<j> (nfet_01v8_lvt, width by group) ----
xng1_0 h1_0 b3_b grp0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xng1_1 h1_0 b3_t grp1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xng1_2 h1_1 b3_b grp2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xng1_3 h1_1 b3_t grp3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xng1_4 h1_2 b3_b grp4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xng1_5 h1_2 b3_t grp5 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xng1_6 h1_3 b3_b grp6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xng1_7 h1_3 b3_t grp7 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
* ---- pair switches: h1_<j> onto vref while sel_hi<j> (nfet_01v8_lvt, width by the pair's upper group) ----
xng2_0 vref sel_hi0 h1_0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
xng2_1 vref sel_hi1 h1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xng2_2 vref sel_hi2 h1_2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
xng2_3 vref sel_hi3 h1_3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
* ---- hold capacitor and wire ----
xchold vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
* cw_vref: estimated wire load (about 100 um of route to the receiver front end)
cw_vref vref vss 10f
.ends vref_dac6
