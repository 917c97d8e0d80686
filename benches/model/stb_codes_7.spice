stb_codes_7: strobe path delays at trim codes 28 .. 31, from the launching phase edge to clk_e and clk_o
* What it runs: the strobe path of benches/model/stb_net.spice (tx_strobe, chan_3mm between quiet
*   neighbours, rx_strobe, the lane's clock loads of eight rx_fe, eight des8 clock inputs and des_div), one transient in which
*   the trim code steps through codes 28 .. 31, one code every 2 ns (code bits through 1 kohm,
*   50 ps edges). The strobe rises at every ph0 and ph180 edge from the ph180 edge of 2 ns on (window 2,
*   ph180 and ph90 high, is the first to open), and falls 0.5 ns after each rise. Code j (0 .. 3 in
*   this deck) is measured on the rise launched at L_j = 3 + 2 j ns and the fall at L_j + 0.5 ns;
*   it is set at L_j + 0.25 ns (code 28 from t = 0): before L_j's rise reaches stb_trim (0.55 ns after its
*   launch at the least, fast corner) and after the previous code's fall has left it (2.0 ns after
*   that code's rise at the most: slow corner, code 31).
* Writes stb_codes_7.dat (2 ps grid): ph0, ph180, clk_e and clk_o. celsi.blockruns counts the
*   edges from t = 0: clk_e starts low and its rise k follows the strobe's rise k, clk_o starts high
*   and its rise k follows the strobe's fall k (k = 0 at 2.0 ns and 2.5 ns).
* Cost: 11.5 ns of transient at a step of at most 20 ps (KLU).
.include header.spice
.include cells.spice
.include benches/model/stb_net.spice
.option klu
Vddrx vdd_rx 0 {vdd}
Vtrim0 strim0 0 PWL(0 {vdd*0} 5.250n {vdd*0} 5.300n {vdd*1} 7.250n {vdd*1} 7.300n {vdd*0} 9.250n {vdd*0} 9.300n {vdd*1})
Vtrim1 strim1 0 PWL(0 {vdd*0} 7.250n {vdd*0} 7.300n {vdd*1})
Vtrim2 strim2 0 PWL(0 {vdd*1})
Vtrim3 strim3 0 PWL(0 {vdd*1})
Vtrim4 strim4 0 PWL(0 {vdd*1})

.control
set num_threads=1
tran 2p 11.5n 0 20p
linearize
set wr_singlescale
set wr_vecnames
wrdata stb_codes_7.dat v(ph0) v(ph180) v(clk_e) v(clk_o)
quit
.endc
.end
