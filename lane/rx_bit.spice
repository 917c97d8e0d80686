* rx_bit: one data bit's receiver: the far-end ubump_pad, rx_term to vtt, its own vref_dac6, rx_fe and des8.
* A level above the leaf blocks, included by the lane decks; its only devices are the estimated wire
* loads of the routes from rx_fe's latches to des8 (10 fF a side), outside the drawn rx_fe.
* Ports: pad (the microbump, from the channel), vtt, b0..b5 (the Vref code, b0 the LSB), clk_e clk_o (the
* strobe from clk_buf), nbias (from rx_bias), dout0..dout7 (the word to the logic), wclk (the byte's word
* clock from des_div, an input: it loads the word register of des8), vdd_fe (rx_fe's and the pad's VDD),
* vdd_dac (vref_dac6's), vdd_des (des8's), vss. The three VDD pins are one supply in silicon; the lane
* deck takes each through its own ammeter, for the lane's power by block.
.subckt rx_bit pad vtt b0 b1 b2 b3 b4 b5 clk_e clk_o nbias dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wclk vdd_fe vdd_dac vdd_des vss
Xpad pad vdd_fe vss ubump_pad
Xterm pad vtt rx_term
Xdac b0 b1 b2 b3 b4 b5 vref vdd_dac vss vref_dac6
* rx_fe's preamp outputs pre_p, pre_n are left unconnected (a data bit uses them only inside the cell);
* each node bears the name of that output inside the cell (pa_p, pa_n), so that the lane's vectors
* v(xrxN.xfe.pa_p) and v(xrxN.xfe.pa_n) name them
Xfe pad vref clk_e clk_o nbias q_e q_o xfe.pa_p xfe.pa_n vdd_fe vss rx_fe
* estimated wire load
cw_q_e q_e vss 10f
* estimated wire load
cw_q_o q_o vss 10f
Xdes q_e q_o clk_e clk_o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd_des vss des8
.ends rx_bit
