* rx_strobe: the strobe's receiver, the replica of a data bit's front end: ubump_pad, rx_term, rx_fe
* against vtt (the data bits' drawn front end, the same cell: in the lane it is simulated extracted, as
* theirs), its preamp's outputs pre_p, pre_n into stb_buf (full swing), stb_trim (the 5-bit delay code,
* t0 the LSB; s1 s0 its setting) and clk_buf, whose clk_e and clk_o clock the byte's slicers and
* deserialisers.
* rx_fe's two slicers, clocked on clk_e and clk_o as in every data bit, with their latches, are the
* strobe's dummies: their outputs q_e, q_o go nowhere; they are there so that the strobe's preamp output
* carries a data preamp's load and wiring (both from rx_fe's extraction).
* A level above the leaf blocks, included by the lane decks; its only devices are the estimated wire
* loads of the route from rx_fe's ports pre_p, pre_n (met2, at the drawn cell's top edge) to stb_buf's
* inputs, outside the drawn cell: 3 fF a side, for about 30 um of met2 each, side by side, at the
* 0.10 fF/um that rx_fe's extraction gives its own ports' met2 verticals (their 12.6 and 12.0 um from
* the slicers' inputs up to the top edge added 1.32 fF to pre_p and 1.26 fF to pre_n; `signoff extract
* signoff/rx_fe.toml rx_fe`). stb_buf's input gates are in its own schematic.
* Ports: pad (the microbump, from the strobe's line), vtt, t0..t4 (the delay code), s0 s1 (the trim's
* setting), nbias (from rx_bias), clk_e clk_o (to the byte's slicers and deserialisers), vdd (the pad's,
* rx_fe's and stb_buf's VDD), vdd_trim (stb_trim's), vdd_clk (clk_buf's), vss. The three VDD pins are one
* supply in silicon: the lane deck takes each through its own ammeter, for the lane's power by block;
* the strobe's block runs tie them together.
.subckt rx_strobe pad vtt t0 t1 t2 t3 t4 s0 s1 nbias clk_e clk_o vdd vdd_trim vdd_clk vss
Xpad pad vdd vss ubump_pad
Xterm pad vtt rx_term
Xfe pad vtt clk_e clk_o nbias q_e q_o sp sn vdd vss rx_fe
* estimated wire load
cw_sp sp vss 3f
* estimated wire load
cw_sn sn vss 3f
Xbuf sp sn stb vdd vss stb_buf
Xtrim stb t0 t1 t2 t3 t4 stbd s0 s1 vdd_trim vss stb_trim
Xclk stbd clk_e clk_o vdd_clk vss clk_buf
.ends rx_strobe
