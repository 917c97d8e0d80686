stb_codes: strobe path delays at four trim codes, from the launching phase edge to clk_e and clk_o
* What it runs: the strobe path of benches/model/stb_net.spice (tx_strobe, chan_3mm between quiet
*   neighbours, rx_strobe, the lane's clock loads of eight rx_fe, eight des8 clock inputs and des_div), one transient in which
*   the trim code steps through four codes c0 .. c0 + 3, one code every 2 ns (code bits through 1 kohm,
*   50 ps edges). The code sources are not in this file: celsi.blockruns writes them into each run's
*   folder as stb_codes_trim.spice (blockruns.trim_sources), for the eight runs stb_codes_0 .. 7 with
*   c0 = 0, 4, .., 28, so that the 32 codes run as eight transients side by side.
*   The strobe rises at every ph0 and ph180 edge from the ph180 edge of 2 ns on (window 2,
*   ph180 and ph90 high, is the first to open), and falls 0.5 ns after each rise. Code c0 + j is
*   measured on the rise launched at L_j = 3 + 2 j ns and the fall at L_j + 0.5 ns;
*   it is set at L_j + 0.25 ns (code c0 from t = 0): before L_j's rise reaches stb_trim (0.55 ns after its
*   launch at the least, fast corner) and after the previous code's fall has left it (2.0 ns after
*   that code's rise at the most: slow corner, code 31).
* Writes stb_codes.dat (2 ps grid): ph0, ph180, clk_e and clk_o. celsi.blockruns counts the
*   edges from t = 0: clk_e starts low and its rise k follows the strobe's rise k, clk_o starts high
*   and its rise k follows the strobe's fall k (k = 0 at 2.0 ns and 2.5 ns).
* Cost: 11.5 ns of transient at a step of at most 20 ps (KLU).
.include header.spice
.include cells.spice
.include benches/model/stb_net.spice
.option klu
Vddrx vdd_rx 0 {vdd}
* the four codes of this run: Vtrim0 .. Vtrim4 (strim0 .. strim4), written by celsi.blockruns
.include stb_codes_trim.spice

.control
set num_threads=1
tran 2p 11.5n 0 20p
linearize
set wr_singlescale
set wr_vecnames
wrdata stb_codes.dat v(ph0) v(ph180) v(clk_e) v(clk_o)
quit
.endc
.end
