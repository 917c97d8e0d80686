* rx_strobe: the strobe's receiver, the replica of a data bit's front end: ubump_pad, rx_term, rx_preamp
* against vtt, then stb_buf (full swing), stb_trim (the 5-bit delay code, t0 the LSB) and clk_buf, whose
* clk_e and clk_o clock the byte's slicers and deserialisers.
* The strobe's preamp carries the load of a data bit's preamp: two rx_sa, one clocked on clk_e and one on
* clk_o as rx_fe clocks its slicers, each with its rx_sr, beside stb_buf's input. Their outputs go
* nowhere; they are there so that the strobe's preamp output moves as a data preamp's does.
* A level above the leaf blocks, included by the lane decks; its only devices are the estimated wire
* loads of the preamp's outputs (the route to stb_buf and the dummy slicers, 5 fF a side), which a data
* bit's preamp has in rx_fe's extraction.
.subckt rx_strobe pad vtt t0 t1 t2 t3 t4 s0 s1 nbias clk_e clk_o vdd vss
Xpad pad vdd vss ubump_pad
Xterm pad vtt rx_term
Xpre pad vtt nbias sp sn vdd vss rx_preamp
Xsae sp sn clk_e sae_p sae_n vdd vss rx_sa
Xsao sp sn clk_o sao_p sao_n vdd vss rx_sa
Xsre sae_n sae_p sre_q sre_qb vdd vss rx_sr
Xsro sao_n sao_p sro_q sro_qb vdd vss rx_sr
Xbuf sp sn stb vdd vss stb_buf
* estimated wire load
cw_sp sp vss 5f
* estimated wire load
cw_sn sn vss 5f
Xtrim stb t0 t1 t2 t3 t4 stbd s0 s1 vdd vss stb_trim
Xclk stbd clk_e clk_o vdd vss clk_buf
.ends rx_strobe
