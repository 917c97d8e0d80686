* CELSI byte lane: eight data bits, the spare and the forwarded strobe, PRBS7 through pads and channel
*
* The deck of the whole lane: the strobe path, the byte's word clock and bias, and a section for each
* of the nine lanes (its serialiser, driver, pads, channel, termination, DAC, front end and
* deserialiser): "data bit 0" .. "data bit 7" are the data lanes 0..7, "data bit 8" the spare, lane 8,
* beside lane 7 (the strobe beyond it). The bench command (python3 -m celsi.lane) runs it in two parts
* side by side, each in its own folder and its own ngspice thread: part 0 keeps lanes 0..3 as
* transistors, part 1 lanes 4..8, and each part has the whole strobe path. In a part, each lane that the
* other part carries is replaced by bit_loads (benches/loads/bit_loads.spice): what that lane presents
* to the nets that the byte shares, built of the same kit devices (its rx_fe on the strobe clocks and
* nbias, des8's strobe and word-clock input stages with their flip-flops' clock gates, ser8's clock
* inputs on clk250 and the four phases). The lanes meet only on those nets (the supplies are the
* bench's), so each part's strobe, word clock, bias and bench clocks carry the byte's whole load; the
* two runs' figures are put together by celsi.lane.measure (docs/lane-runtime.md: why, and the check of
* the parts against the whole deck). A run that keeps lanes 0..7 alone (a section left out is gone
* whole) is the byte without its spare.
* The run folder of a part holds three files that the command writes or is given there:
*   header.spice    the corner's models, .temp and .param vdd / vtt (signoff's $SIGNOFF_HEADER)
*   cells.spice     the leaf blocks' subcircuits (signoff's $SIGNOFF_NETLIST; behavioural stand-ins
*                   from benches/standins/ only in the make target lane-standins, never in sign-off)
*   stimulus.spice  the bench sources that carry the PRBS words, the neighbours' sequences, the codes and
*                   the logic's reset rst (high, then released), and the control block (the transient, and
*                   the vectors written for the measurements)
* Each data line runs between its own two neighbours (bench sources with the driver's swing, edges and
* 300 ohm source, each with its own PRBS, terminated like the victim); the neighbours' pads and
* terminations hang on vdd_nb and vtt_nb. The byte's blocks share one VDD (vdd) and its terminations
* one VTT (vtt), as on a die; each kind of block takes its supply through an ammeter of its own, a 0 V
* source in its own branch of that supply (the section "supplies" below), so that the run gives the
* power by block, every block's current summing to the supply's own (celsi.lane.measure). The
* ammeters change no node's voltage. The lane's power counts the data lanes' ammeters of both parts, the
* spare's (its section's, a block of its own: the power by block holds the nine lanes) and the shared
* blocks' (the strobe path, the bias, the word-clock divider) of part 0 alone; energy_pj_per_bit leaves
* the spare's out, energy_with_spare_pj_per_bit counts them. The left-out lanes' loads hang on vdd_ld and
* vtt_ld, which are not counted.
* Clocks come from the bench through 50 ohm with 30 ps edges: clk250 (4 ns) and the four 500 MHz
* phases, ph0 rising at t0 = 1 ns and each next phase 0.5 ns later (docs/lane-plan.md).
.include header.spice
.include cells.spice
.include cells/ser8.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic);
* the strobe's receiver (lane/rx_strobe.spice) is the same cell, its slicers and latches the strobe's dummies
.include lane/tx_bit.spice
.include lane/tx_strobe.spice
.include lane/rx_bit.spice
.include lane/rx_strobe.spice
.include channel/chan_3mm.spice
.include benches/loads/bit_loads.spice
.include stimulus.spice

* KLU, the sparse solver for large circuits: the same time points as the default solver on a one-bit
* part of this deck, in 60 % of the time (docs/lane-runtime.md).
.option klu
* KLU's relative pivot threshold 0.1 (pivrel; KLU takes no absolute one): with des_div's reset flip-flops
* held in reset at the start, the middle nodes of their series stacks (both devices off) are held by their
* junctions alone, and with the default threshold KLU's factorisation took pivots small enough on their
* rows that part 0 lost its first transient steps at tt_025C_1v80 ("timestep too small" at 30 .. 120 fs)
* and its DC operating point at ff_n40C_1v89 (gmin and source stepping failed), where the default solver
* found both (docs/failures/lane-klu-reset-stacks.md).
.option pivrel=0.1
* A 1 Tohm shunt from every node to ground (rshunt): such leakage-held nodes (the reset stacks above, each
* off switch's MIM bottom plate in stb_trim) get a conductance of their own, 1.9 pA at 1.89 V, under a
* millivolt a nanosecond on a 2 fF node. At ff_n40C_1v89 (-40 C, where the junctions leak least) part 0's
* operating point failed without it on the present stb_trim: gmin and source stepping failed and ngspice's
* transient operating point stopped at "timestep too small"; with it both parts' operating points come
* from that transient operating point (gmin and source stepping still fail there), and at tt and ss from
* dynamic gmin stepping (docs/failures/lane-ff-operating-point.md).
.option rshunt=1e12

* ---- supplies: the byte's VDD and VTT (counted through the ammeters), the bench neighbours' and the
* left-out bits' loads (not counted) ----
* Each supply behind a source resistance of 1 milliohm, so that its node vdd or vtt has a conductance of its
* own: without it the node joins only voltage sources (the supply and its ammeters), its row of the
* matrix has no diagonal entry, and KLU's DC operating point failed in part 1 at tt_025C_1v80 and in both
* parts at ff_n40C_1v89, every gmin and source stepping with it (docs/failures/lane-ammeters-dc-op.md).
* It drops under 0.1 mV, the same for every block (a part draws at most 45 mA at tt_025C_1v80: 45 uV).
Vdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1m
Vtt vtt_src 0 {vtt}
Rvtt vtt_src vtt 1m
* The ammeters, one a kind of block: a 0 V source from the supply into the block's own branch (its
* current, positive from the supply into the block, is that block's, of every bit of the part that
* holds it). vdd and vtt feed nothing but their ammeters, and take the supply's current through Rvdd and
* Rvtt, so that each supply's current is the sum of its ammeters' at every time point (celsi.lane.measure
* checks it).
* The data lanes, from vdd: ser8 (ser_retime and ser_mux4); sstl_drv and the near-end ubump_pad;
* vref_dac6; rx_fe and the far-end ubump_pad; des8. From vtt: their rx_term. (The spare's own two, its
* VDD and its termination's, are in its section "data bit 8".)
Viser vdd vdd_ser 0
Vidrv vdd vdd_drv 0
Vidac vdd vdd_dac 0
Vife vdd vdd_fe 0
Vides vdd vdd_des 0
Vittd vtt vtt_d 0
* The byte's shared blocks, from vdd: tx_strobe (ser_mux4, sstl_drv, ubump_pad); the strobe's receiver
* (ubump_pad, rx_fe, stb_buf); stb_trim; clk_buf (the byte's slicer clocks clk_e, clk_o); rx_bias;
* des_div. From vtt: the strobe's rx_term.
Vistx vdd vdd_stx 0
Visrx vdd vdd_srx 0
Vitrim vdd vdd_trim 0
Viclk vdd vdd_clk 0
Vibias vdd vdd_bias 0
Vidiv vdd vdd_div 0
Vitts vtt vtt_s 0
Vddnb vdd_nb 0 {vdd}
Vttnb vtt_nb 0 {vtt}
Vddld vdd_ld 0 {vdd}
Vttld vtt_ld 0 {vtt}

* ---- clocks from the bench, 50 ohm and 30 ps edges ----
.param t0=1n tedge=30p
Vclk250 sclk250 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {2n-tedge} 4n)
Rclk250 sclk250 clk250 50
Vph0 sph0 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {1n-tedge} 2n)
Rph0 sph0 ph0 50
Vph90 sph90 0 PULSE(0 {vdd} {t0+0.5n} {tedge} {tedge} {1n-tedge} 2n)
Rph90 sph90 ph90 50
Vph180 sph180 0 PULSE(0 {vdd} {t0+1n} {tedge} {tedge} {1n-tedge} 2n)
Rph180 sph180 ph180 50
Vph270 sph270 0 PULSE(0 {vdd} {t0+1.5n} {tedge} {tedge} {1n-tedge} 2n)
Rph270 sph270 ph270 50

* ---- the byte's shared receive side: bias and the strobe ----
Xbias nbias vdd_bias 0 rx_bias
Xtxs ph0 ph90 ph180 ph270 txs vdd_stx 0 tx_strobe
Xchs as_in txs bs_in as_out rxs bs_out 0 chan_3mm
Xrxs rxs vtt_s trim0 trim1 trim2 trim3 trim4 set0 set1 nbias clk_e clk_o vdd_srx vdd_trim vdd_clk 0 rx_strobe
Xnasn as_in vdd_nb 0 ubump_pad
Xnasf as_out vdd_nb 0 ubump_pad
Xtas as_out vtt_nb rx_term
Xnbsn bs_in vdd_nb 0 ubump_pad
Xnbsf bs_out vdd_nb 0 ubump_pad
Xtbs bs_out vtt_nb rx_term
* the byte's one word clock: clk_e / 4 for the eight des8 and the logic, its phase set by the logic's
* reset rst (driven from stimulus.spice)
Xdiv clk_e rst wclk vdd_div 0 des_div

* ---- data bit 0 ----
Xtx0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 clk250 ph0 ph90 ph180 ph270 tx0 vdd_ser vdd_drv 0 tx_bit
Xch0 a0_in tx0 b0_in a0_out rx0 b0_out 0 chan_3mm
Xrx0 rx0 vtt_d c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 clk_e clk_o nbias dout0_0 dout0_1 dout0_2 dout0_3 dout0_4 dout0_5 dout0_6 dout0_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna0n a0_in vdd_nb 0 ubump_pad
Xna0f a0_out vdd_nb 0 ubump_pad
Xta0 a0_out vtt_nb rx_term
Xnb0n b0_in vdd_nb 0 ubump_pad
Xnb0f b0_out vdd_nb 0 ubump_pad
Xtb0 b0_out vtt_nb rx_term

* ---- data bit 1 ----
Xtx1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 clk250 ph0 ph90 ph180 ph270 tx1 vdd_ser vdd_drv 0 tx_bit
Xch1 a1_in tx1 b1_in a1_out rx1 b1_out 0 chan_3mm
Xrx1 rx1 vtt_d c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 clk_e clk_o nbias dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna1n a1_in vdd_nb 0 ubump_pad
Xna1f a1_out vdd_nb 0 ubump_pad
Xta1 a1_out vtt_nb rx_term
Xnb1n b1_in vdd_nb 0 ubump_pad
Xnb1f b1_out vdd_nb 0 ubump_pad
Xtb1 b1_out vtt_nb rx_term

* ---- data bit 2 ----
Xtx2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 clk250 ph0 ph90 ph180 ph270 tx2 vdd_ser vdd_drv 0 tx_bit
Xch2 a2_in tx2 b2_in a2_out rx2 b2_out 0 chan_3mm
Xrx2 rx2 vtt_d c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 clk_e clk_o nbias dout2_0 dout2_1 dout2_2 dout2_3 dout2_4 dout2_5 dout2_6 dout2_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna2n a2_in vdd_nb 0 ubump_pad
Xna2f a2_out vdd_nb 0 ubump_pad
Xta2 a2_out vtt_nb rx_term
Xnb2n b2_in vdd_nb 0 ubump_pad
Xnb2f b2_out vdd_nb 0 ubump_pad
Xtb2 b2_out vtt_nb rx_term

* ---- data bit 3 ----
Xtx3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 clk250 ph0 ph90 ph180 ph270 tx3 vdd_ser vdd_drv 0 tx_bit
Xch3 a3_in tx3 b3_in a3_out rx3 b3_out 0 chan_3mm
Xrx3 rx3 vtt_d c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 clk_e clk_o nbias dout3_0 dout3_1 dout3_2 dout3_3 dout3_4 dout3_5 dout3_6 dout3_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna3n a3_in vdd_nb 0 ubump_pad
Xna3f a3_out vdd_nb 0 ubump_pad
Xta3 a3_out vtt_nb rx_term
Xnb3n b3_in vdd_nb 0 ubump_pad
Xnb3f b3_out vdd_nb 0 ubump_pad
Xtb3 b3_out vtt_nb rx_term

* ---- data bit 4 ----
Xtx4 d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7 clk250 ph0 ph90 ph180 ph270 tx4 vdd_ser vdd_drv 0 tx_bit
Xch4 a4_in tx4 b4_in a4_out rx4 b4_out 0 chan_3mm
Xrx4 rx4 vtt_d c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 clk_e clk_o nbias dout4_0 dout4_1 dout4_2 dout4_3 dout4_4 dout4_5 dout4_6 dout4_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna4n a4_in vdd_nb 0 ubump_pad
Xna4f a4_out vdd_nb 0 ubump_pad
Xta4 a4_out vtt_nb rx_term
Xnb4n b4_in vdd_nb 0 ubump_pad
Xnb4f b4_out vdd_nb 0 ubump_pad
Xtb4 b4_out vtt_nb rx_term

* ---- data bit 5 ----
Xtx5 d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 clk250 ph0 ph90 ph180 ph270 tx5 vdd_ser vdd_drv 0 tx_bit
Xch5 a5_in tx5 b5_in a5_out rx5 b5_out 0 chan_3mm
Xrx5 rx5 vtt_d c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 clk_e clk_o nbias dout5_0 dout5_1 dout5_2 dout5_3 dout5_4 dout5_5 dout5_6 dout5_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna5n a5_in vdd_nb 0 ubump_pad
Xna5f a5_out vdd_nb 0 ubump_pad
Xta5 a5_out vtt_nb rx_term
Xnb5n b5_in vdd_nb 0 ubump_pad
Xnb5f b5_out vdd_nb 0 ubump_pad
Xtb5 b5_out vtt_nb rx_term

* ---- data bit 6 ----
Xtx6 d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 d6_6 d6_7 clk250 ph0 ph90 ph180 ph270 tx6 vdd_ser vdd_drv 0 tx_bit
Xch6 a6_in tx6 b6_in a6_out rx6 b6_out 0 chan_3mm
Xrx6 rx6 vtt_d c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 clk_e clk_o nbias dout6_0 dout6_1 dout6_2 dout6_3 dout6_4 dout6_5 dout6_6 dout6_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna6n a6_in vdd_nb 0 ubump_pad
Xna6f a6_out vdd_nb 0 ubump_pad
Xta6 a6_out vtt_nb rx_term
Xnb6n b6_in vdd_nb 0 ubump_pad
Xnb6f b6_out vdd_nb 0 ubump_pad
Xtb6 b6_out vtt_nb rx_term

* ---- data bit 7 ----
Xtx7 d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 d7_6 d7_7 clk250 ph0 ph90 ph180 ph270 tx7 vdd_ser vdd_drv 0 tx_bit
Xch7 a7_in tx7 b7_in a7_out rx7 b7_out 0 chan_3mm
Xrx7 rx7 vtt_d c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 clk_e clk_o nbias dout7_0 dout7_1 dout7_2 dout7_3 dout7_4 dout7_5 dout7_6 dout7_7
+ wclk vdd_fe vdd_dac vdd_des 0 rx_bit
Xna7n a7_in vdd_nb 0 ubump_pad
Xna7f a7_out vdd_nb 0 ubump_pad
Xta7 a7_out vtt_nb rx_term
Xnb7n b7_in vdd_nb 0 ubump_pad
Xnb7f b7_out vdd_nb 0 ubump_pad
Xtb7 b7_out vtt_nb rx_term

* ---- data bit 8 ----
* The spare (lane 8), beside lane 7 on the die and the interposer: the same tx_bit, chan_3mm, rx_bit,
* pads and terminations as the data bits, between its own two neighbours a8, b8. It takes the same vdd
* and vtt through two ammeters of its own, a block of the power by block: Vispare (all its VDD blocks:
* ser8, sstl_drv and its pads, vref_dac6, rx_fe, des8) and Vittspare (its rx_term), so that the run gives
* the spare's own power; celsi.lane.measure counts both in their supplies' sums. The section holds them,
* so that a part that loads the spare, or a run that leaves it out, has none. (The spare's blocks through
* the data lanes' ammeters, each kind behind an ammeter of its own, lost the part's DC operating point:
* docs/failures/lane-spare-ammeters-dc-op.md.)
Vispare vdd vdd_spare 0
Vittspare vtt vtt_spare 0
Xtx8 d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 clk250 ph0 ph90 ph180 ph270 tx8 vdd_spare vdd_spare 0 tx_bit
Xch8 a8_in tx8 b8_in a8_out rx8 b8_out 0 chan_3mm
Xrx8 rx8 vtt_spare c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 clk_e clk_o nbias dout8_0 dout8_1 dout8_2 dout8_3 dout8_4 dout8_5 dout8_6 dout8_7
+ wclk vdd_spare vdd_spare vdd_spare 0 rx_bit
Xna8n a8_in vdd_nb 0 ubump_pad
Xna8f a8_out vdd_nb 0 ubump_pad
Xta8 a8_out vtt_nb rx_term
Xnb8n b8_in vdd_nb 0 ubump_pad
Xnb8f b8_out vdd_nb 0 ubump_pad
Xtb8 b8_out vtt_nb rx_term

.end
