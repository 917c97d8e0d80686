* stb_net: the forwarded strobe's path as the lane builds it, for the stb decks of benches/model
* (an include, not a deck). The decks that include it give the trim code t0 .. t4 (t0 the LSB)
* as trim code sources (the PWL sources strim0 .. strim4 behind 1 kohm) and the strobe receiver's
* supply vdd_rx (a source Vddrx).
* Path: the four bench phases (50 ohm, 30 ps edges, ph0 rising at t0 = 1 ns) -> tx_strobe (ser_mux4
*   with q0..q3 = 1 0 1 0, sstl_drv, ubump_pad) -> chan_3mm between quiet neighbours (0 V behind
*   300 ohm, pads and terminations as in the lane) -> rx_strobe (ubump_pad, rx_term, rx_preamp against
*   vtt, stb_buf, stb_trim, clk_buf) on its own supply vdd_rx, biased by the lane's rx_bias (on vdd).
* Loads, as in the lane: clk_e and clk_o each drive eight rx_fe (one slicer clock each; the preamps'
*   tails make rx_bias's nine) and eight des8 clock inputs: des8_clocks of benches/loads/des8_clocks.spice,
*   des8's own phase buffers on clk_e and clk_o with its flip-flops' clock gates lumped behind them (the
*   flip-flops' data stages are left out: the clock pins see them only through the buffers; whole des8
*   cells here cost 85 % of these decks' time with the former des8). clk_e also
*   clocks the byte's des_div (its reset held low, so that it divides; its wclk output unloaded). The rx_fe pads sit at vtt through 50 ohm and
*   their vref 50 mV below it through 1 kohm, so that every slicer decides a clean 1 (a slicer at 0 V
*   input resolves slowly and costs the transient many steps).
.include channel/chan_3mm.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic);
* the strobe's receiver (lane/rx_strobe.spice) is the same cell, its slicers and latches the strobe's dummies
.include lane/tx_strobe.spice
.include lane/rx_strobe.spice
.include benches/loads/des8_clocks.spice

Vdd vdd 0 {vdd}
Vtt vtt 0 {vtt}
Vddnb vdd_nb 0 {vdd}
Vttnb vtt_nb 0 {vtt}

.param t0=1n tedge=30p
Vph0 sph0 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {1n-tedge} 2n)
Rph0 sph0 ph0 50
Vph90 sph90 0 PULSE(0 {vdd} {t0+0.5n} {tedge} {tedge} {1n-tedge} 2n)
Rph90 sph90 ph90 50
Vph180 sph180 0 PULSE(0 {vdd} {t0+1n} {tedge} {tedge} {1n-tedge} 2n)
Rph180 sph180 ph180 50
Vph270 sph270 0 PULSE(0 {vdd} {t0+1.5n} {tedge} {tedge} {1n-tedge} 2n)
Rph270 sph270 ph270 50

* ---- transmitter, channel and the quiet neighbours ----
Xtxs ph0 ph90 ph180 ph270 txs vdd 0 tx_strobe
Xchs as_in txs bs_in as_out rxs bs_out 0 chan_3mm
Rna 0 as_in 300
Rnb 0 bs_in 300
Xnasn as_in vdd_nb 0 ubump_pad
Xnasf as_out vdd_nb 0 ubump_pad
Xtas as_out vtt_nb rx_term
Xnbsn bs_in vdd_nb 0 ubump_pad
Xnbsf bs_out vdd_nb 0 ubump_pad
Xtbs bs_out vtt_nb rx_term

* ---- receiver: trim code inputs through 1 kohm, as the lane's stimulus ----
Rtrim0 strim0 trim0 1k
Rtrim1 strim1 trim1 1k
Rtrim2 strim2 trim2 1k
Rtrim3 strim3 trim3 1k
Rtrim4 strim4 trim4 1k
Rset0 sset0 set0 1k
Rset1 sset1 set1 1k
Xbias nbias vdd 0 rx_bias
Xrxs rxs vtt trim0 trim1 trim2 trim3 trim4 set0 set1 nbias clk_e clk_o vdd_rx vdd_rx vdd_rx 0 rx_strobe

* ---- the byte's clock loads: eight rx_fe, eight des8 clock inputs, des_div ----
Rlpad vtt ldpad 50
Vlref slref 0 {vtt-0.05}
Rlvref slref ldvref 1k
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfeK.pa_p) and v(xfeK.pa_n) name them
Xfe1 ldpad ldvref clk_e clk_o nbias qe1 qo1 xfe1.pa_p xfe1.pa_n vdd 0 rx_fe
Xfe2 ldpad ldvref clk_e clk_o nbias qe2 qo2 xfe2.pa_p xfe2.pa_n vdd 0 rx_fe
Xfe3 ldpad ldvref clk_e clk_o nbias qe3 qo3 xfe3.pa_p xfe3.pa_n vdd 0 rx_fe
Xfe4 ldpad ldvref clk_e clk_o nbias qe4 qo4 xfe4.pa_p xfe4.pa_n vdd 0 rx_fe
Xfe5 ldpad ldvref clk_e clk_o nbias qe5 qo5 xfe5.pa_p xfe5.pa_n vdd 0 rx_fe
Xfe6 ldpad ldvref clk_e clk_o nbias qe6 qo6 xfe6.pa_p xfe6.pa_n vdd 0 rx_fe
Xfe7 ldpad ldvref clk_e clk_o nbias qe7 qo7 xfe7.pa_p xfe7.pa_n vdd 0 rx_fe
Xfe8 ldpad ldvref clk_e clk_o nbias qe8 qo8 xfe8.pa_p xfe8.pa_n vdd 0 rx_fe
Xde1 clk_e clk_o vdd 0 des8_clocks
Xde2 clk_e clk_o vdd 0 des8_clocks
Xde3 clk_e clk_o vdd 0 des8_clocks
Xde4 clk_e clk_o vdd 0 des8_clocks
Xde5 clk_e clk_o vdd 0 des8_clocks
Xde6 clk_e clk_o vdd 0 des8_clocks
Xde7 clk_e clk_o vdd 0 des8_clocks
Xde8 clk_e clk_o vdd 0 des8_clocks
Xdiv clk_e 0 wclk_div vdd 0 des_div
