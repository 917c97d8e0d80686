* CELSI behavioural stand-ins of the leaf blocks, for closing the lane deck before the transistors.
*
* Bench-only: these subcircuits carry the names and port orders of the cells under cells/, so that the
* lane deck runs unchanged on either. They use ideal B-sources, XSPICE gates and bridges and ideal R and C,
* which are never allowed in cells/. The lane's sign-off runs never include this file.
* XSPICE gates and bridges default to 1 ns of delay, so every model below sets its delays.

.model sb_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=40p t_fall=40p)
.model sb_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=1p fall_delay=1p)
.model sb_dff1 d_dff(clk_delay=60p set_delay=60p reset_delay=60p ic=1 rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sb_buf d_buffer(rise_delay=10p fall_delay=10p)
.model sb_or2 d_or(rise_delay=5p fall_delay=5p)
.model sb_nand2 d_nand(rise_delay=15p fall_delay=15p)
.model sb_and2 d_and(rise_delay=5p fall_delay=5p)

* ser_retime: capture the word on clk250 rising; at ph0 falling take q0 q1 and hold q2 q3 of the half that
* clk250's level selects (high: d0..d3), and pass q2 q3 on at ph0 rising.
.subckt ser_retime d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 q0 q1 q2 q3 vdd vss
Aadc [d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0] [e0 e1 e2 e3 e4 e5 e6 e7 ec ep] sb_adc
Ar0 e0 ec NULL NULL r0 nr0 sb_dff
Ar1 e1 ec NULL NULL r1 nr1 sb_dff
Ar2 e2 ec NULL NULL r2 nr2 sb_dff
Ar3 e3 ec NULL NULL r3 nr3 sb_dff
Ar4 e4 ec NULL NULL r4 nr4 sb_dff
Ar5 e5 ec NULL NULL r5 nr5 sb_dff
Ar6 e6 ec NULL NULL r6 nr6 sb_dff
Ar7 e7 ec NULL NULL r7 nr7 sb_dff
Apn ep epn sb_inv
* Each select is an AND-OR: [in0 in1] sel -> sel ? in1 : in0; high clk250 picks the first half.
Am0a [r0 ec] m0_a sb_and2
Am0n ec m0_sn sb_inv
Am0b [r4 m0_sn] m0_b sb_and2
Am0o [m0_a m0_b] m0 sb_or2
Am1a [r1 ec] m1_a sb_and2
Am1n ec m1_sn sb_inv
Am1b [r5 m1_sn] m1_b sb_and2
Am1o [m1_a m1_b] m1 sb_or2
Am2a [r2 ec] m2_a sb_and2
Am2n ec m2_sn sb_inv
Am2b [r6 m2_sn] m2_b sb_and2
Am2o [m2_a m2_b] m2 sb_or2
Am3a [r3 ec] m3_a sb_and2
Am3n ec m3_sn sb_inv
Am3b [r7 m3_sn] m3_b sb_and2
Am3o [m3_a m3_b] m3 sb_or2
Aq0 m0 epn NULL NULL s0 ns0 sb_dff
Aq1 m1 epn NULL NULL s1 ns1 sb_dff
Ap2 m2 epn NULL NULL p2 np2 sb_dff
Ap3 m3 epn NULL NULL p3 np3 sb_dff
Aq2 p2 ep NULL NULL s2 ns2 sb_dff
Aq3 p3 ep NULL NULL s3 ns3 sb_dff
Adac [s0 s1 s2 s3] [q0 q1 q2 q3] sb_dac
.ends ser_retime

* ser_mux4: bit k while phase k is high and phase k+1 low, a smooth AND-OR, behind 100 ohm.
.subckt ser_mux4 q0 q1 q2 q3 ph0 ph90 ph180 ph270 out vdd vss
.param sk=40
Bm m vss V = {vdd} * (
+ (1/(1+exp(-sk*(v(q0,vss)/{vdd}-0.5)))) * (1/(1+exp(-sk*(v(ph0,vss)/{vdd}-0.5)))) * (1/(1+exp(sk*(v(ph90,vss)/{vdd}-0.5))))
+ + (1/(1+exp(-sk*(v(q1,vss)/{vdd}-0.5)))) * (1/(1+exp(-sk*(v(ph90,vss)/{vdd}-0.5)))) * (1/(1+exp(sk*(v(ph180,vss)/{vdd}-0.5))))
+ + (1/(1+exp(-sk*(v(q2,vss)/{vdd}-0.5)))) * (1/(1+exp(-sk*(v(ph180,vss)/{vdd}-0.5)))) * (1/(1+exp(sk*(v(ph270,vss)/{vdd}-0.5))))
+ + (1/(1+exp(-sk*(v(q3,vss)/{vdd}-0.5)))) * (1/(1+exp(-sk*(v(ph270,vss)/{vdd}-0.5)))) * (1/(1+exp(sk*(v(ph0,vss)/{vdd}-0.5)))) )
Rm m out 100
Cm out vss 100f
.ends ser_mux4

* sstl_drv: a limiting stage into 300 ohm, with 30 ps of rise.
.subckt sstl_drv in pad vdd vss
Bd d vss V = {vdd} / (1 + exp(-30*(v(in,vss)/{vdd} - 0.5)))
Rd d dd 100
Cd dd vss 0.2p
Bo o vss V = v(dd,vss)
Ro o pad 300
.ends sstl_drv

.subckt ubump_pad pad vdd vss
Cp pad vss 120f
.ends ubump_pad

.subckt rx_term pad vtt
Rt pad vtt 100
.ends rx_term

* vref_dac6: vref = VDD/2 + (code - 31.5) * VDD/407, as a ratio of the supply (the cell's LSB at tt).
.subckt vref_dac6 b0 b1 b2 b3 b4 b5 vref vdd vss
Bv v vss V = v(vdd,vss) * (0.5 + (
+ 1*(v(b0,vss) > {0.5*vdd}) + 2*(v(b1,vss) > {0.5*vdd}) + 4*(v(b2,vss) > {0.5*vdd})
+ + 8*(v(b3,vss) > {0.5*vdd}) + 16*(v(b4,vss) > {0.5*vdd}) + 32*(v(b5,vss) > {0.5*vdd}) - 31.5) / 407)
Rv v vref 2k
Cv vref vss 0.5p
.ends vref_dac6

.subckt rx_bias nbias vdd vss
Rb1 vdd nbias 20k
Rb2 nbias vss 10k
.ends rx_bias

* rx_preamp: gain 3, one pole at 3 GHz, output common mode VDD - 0.4 V, limited to +-0.4 V.
.subckt rx_preamp inp inn nbias outp outn vdd vss
Bp p vss V = {vdd - 0.4} + 0.4*tanh(1.5*v(inp,inn)/0.4)
Bn n vss V = {vdd - 0.4} - 0.4*tanh(1.5*v(inp,inn)/0.4)
Rp p outp 1k
Cp outp vss 53f
Rn n outn 1k
Cn outn vss 53f
.ends rx_preamp

* rx_sa: the sign of inp - inn taken at clk rising and held while clk is high; both outputs high while low.
.subckt rx_sa inp inn clk outp outn vdd vss
Bc c vss V = {0.5*vdd} + 100*v(inp,inn)
Aadc [c clk] [dc dk] sb_adc
Aff dc dk NULL NULL dq dqn sb_dff
Ao1 [dk dq] on sb_nand2
Ao2 [dk dqn] op sb_nand2
Adac [op on] [outp outn] sb_dac
.ends rx_sa

* rx_sr: NAND latch with active-low inputs.
.subckt rx_sr s r q qb vdd vss
Aadc [s r] [ds dr] sb_adc
Aq [ds dqb] dq sb_nand2
Aqb [dr dq] dqb sb_nand2
Adac [dq dqb] [q qb] sb_dac
.ends rx_sr

* stb_buf: the sign of inp - inn, full swing.
.subckt stb_buf inp inn out vdd vss
Bs s vss V = {vdd} / (1 + exp(-40*v(inp,inn)))
Rs s out 200
Cs out vss 50f
.ends stb_buf

* stb_trim: a fixed delay of 150 ps plus 15 ps a code step, the code taken from the bench's parameter
* trim_code (a stand-in can't read its code pins into a delay).
.subckt stb_trim in t0 t1 t2 t3 t4 out s0 s1 vdd vss
.model sb_dly d_buffer(rise_delay={150p + 15p*trim_code} fall_delay={150p + 15p*trim_code})
Aadc [in] [din] sb_adc
Ad din dout sb_dly
Adac [dout] [out] sb_dac
.ends stb_trim

.subckt clk_buf in clk_e clk_o vdd vss
Aadc [in] [din] sb_adc
Ae din de sb_buf
Ao din do sb_inv
Adac [de do] [clk_e clk_o] sb_dac
.ends clk_buf

* des8: q_e taken on clk_o rising, q_o on clk_e rising, each into four stages; the eight outputs load in
* slicing order (dout0 the oldest) on the clk_o rising edge that follows a rise of the word clock wclk (an
* input, from des_div): en is high from wclk's rise until the next clk_e edge has sampled it, and a mux
* feeds each output back otherwise, so the load never races a shift of the same edge.
.subckt des8 q_e q_o clk_e clk_o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd vss
Aadc [q_e q_o clk_e clk_o wclk] [de do ce co wk] sb_adc
Ae1 de co NULL NULL e1 ne1 sb_dff
Ae2 e1 co NULL NULL e2 ne2 sb_dff
Ae3 e2 co NULL NULL e3 ne3 sb_dff
Ae4 e3 co NULL NULL e4 ne4 sb_dff
Ao1 do ce NULL NULL o1 no1 sb_dff
Ao2 o1 ce NULL NULL o2 no2 sb_dff
Ao3 o2 ce NULL NULL o3 no3 sb_dff
Ao4 o3 ce NULL NULL o4 no4 sb_dff
Awp wk ce NULL NULL wp nwp sb_dff
Aen [wk nwp] en sb_and2
Am0a [e4 en] g0_a sb_and2
Am0n en g0_sn sb_inv
Am0b [f0 g0_sn] g0_b sb_and2
Am0o [g0_a g0_b] g0 sb_or2
Am1a [o4 en] g1_a sb_and2
Am1n en g1_sn sb_inv
Am1b [f1 g1_sn] g1_b sb_and2
Am1o [g1_a g1_b] g1 sb_or2
Am2a [e3 en] g2_a sb_and2
Am2n en g2_sn sb_inv
Am2b [f2 g2_sn] g2_b sb_and2
Am2o [g2_a g2_b] g2 sb_or2
Am3a [o3 en] g3_a sb_and2
Am3n en g3_sn sb_inv
Am3b [f3 g3_sn] g3_b sb_and2
Am3o [g3_a g3_b] g3 sb_or2
Am4a [e2 en] g4_a sb_and2
Am4n en g4_sn sb_inv
Am4b [f4 g4_sn] g4_b sb_and2
Am4o [g4_a g4_b] g4 sb_or2
Am5a [o2 en] g5_a sb_and2
Am5n en g5_sn sb_inv
Am5b [f5 g5_sn] g5_b sb_and2
Am5o [g5_a g5_b] g5 sb_or2
Am6a [e1 en] g6_a sb_and2
Am6n en g6_sn sb_inv
Am6b [f6 g6_sn] g6_b sb_and2
Am6o [g6_a g6_b] g6 sb_or2
Am7a [o1 en] g7_a sb_and2
Am7n en g7_sn sb_inv
Am7b [f7 g7_sn] g7_b sb_and2
Am7o [g7_a g7_b] g7 sb_or2
Ad0 g0 co NULL NULL f0 nf0 sb_dff
Ad1 g1 co NULL NULL f1 nf1 sb_dff
Ad2 g2 co NULL NULL f2 nf2 sb_dff
Ad3 g3 co NULL NULL f3 nf3 sb_dff
Ad4 g4 co NULL NULL f4 nf4 sb_dff
Ad5 g5 co NULL NULL f5 nf5 sb_dff
Ad6 g6 co NULL NULL f6 nf6 sb_dff
Ad7 g7 co NULL NULL f7 nf7 sb_dff
Adac [f0 f1 f2 f3 f4 f5 f6 f7] [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7] sb_dac
.ends des8

* des_div: clk_e / 4, a two-stage Johnson counter (00 10 11 01) held at 00 while rst is high; wclk is its
* second stage, so its first rise comes on the second clk_e edge after rst falls.
.subckt des_div clk_e rst wclk vdd vss
Aadc [clk_e rst] [ce rs] sb_adc
Aw1 nw2 ce NULL rs w1 nw1 sb_dff
Aw2 w1 ce NULL rs w2 nw2 sb_dff
Adac [w2] [wclk] sb_dac
.ends des_div
