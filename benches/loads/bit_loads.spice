* bit_loads: what one data bit presents to the nets that the byte shares (an include for benches, not a
* cell of the IP). benches/lane.spice puts one in each part of the lane for every data bit that the
* other part carries, so that the strobe clocks, the word clock, the bias and the bench's clocks carry
* the byte's whole load in both parts. Ports: clk_e clk_o wclk nbias clk250 ph0 ph90 ph180 ph270 vdd
* vttl vss (vdd and vttl: the bench's uncounted supplies vdd_ld and vtt_ld; each bit's own power is
* counted in the part that carries it).
*
* What a data bit hangs on each shared net, and how it is built here (kit devices only):
*   clk_e, clk_o  its rx_fe (cells/rx_fe.spice, whole: each slicer's clock input, and the preamp's tail
*                 on nbias) and des8's two strobe phase buffers with the flip-flops' clock gates lumped
*                 behind them (benches/loads/des8_clocks.spice). The rx_fe's pad sits at vtt through
*                 50 ohm and its vref 50 mV below through 1 kohm, as in benches/model/stb_net.spice, the
*                 model's strobe runs: every slicer then decides a clean 1 at each clock (a slicer at 0 V
*                 input resolves slowly and costs the transient many steps). Its latches' outputs q_e and
*                 q_o are left unloaded (des8's input inverters, 1.4 fF, are not on a shared net).
*   nbias         the rx_fe's preamp tail (above).
*   wclk          des8's word-clock input stage with its word register's clock gates lumped behind it
*                 (benches/loads/des8_wclk.spice).
*   clk250, ph0 .. ph270  ser8's clock inputs (benches/loads/ser8_clocks.spice).
* Left out: the bit's data path itself (serialiser data, driver, pads, channel, termination, DAC,
* deserialiser data stages), which reaches no shared net.
.include benches/loads/des8_clocks.spice
.include benches/loads/des8_wclk.spice
.include benches/loads/ser8_clocks.spice

.subckt bit_loads clk_e clk_o wclk nbias clk250 ph0 ph90 ph180 ph270 vdd vttl vss
Rlpad vttl ldpad 50
Vlref slref vss {vtt-0.05}
Rlvref slref ldvref 1k
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfe.pa_p) and v(xfe.pa_n) name them
Xfe ldpad ldvref clk_e clk_o nbias lqe lqo xfe.pa_p xfe.pa_n vdd vss rx_fe
Xdc clk_e clk_o vdd vss des8_clocks
Xdw wclk vdd vss des8_wclk
Xsc clk250 ph0 ph90 ph180 ph270 vdd vss ser8_clocks
.ends bit_loads
