stb_supply: the strobe path's supply sensitivity at trim code 16
* What it runs: the strobe path of benches/model/stb_net.spice at code 16 with the strobe receiver's
*   supply vdd_rx (rx_preamp, stb_buf, stb_trim, clk_buf of rx_strobe) at vdd - 20 mV until 5.5 ns and
*   vdd + 20 mV from 5.6 ns (100 ps ramp); the transmitter, the loads and rx_bias stay on vdd. The
*   delays are taken as in the stb_codes decks, from the rises launched at 3 ns and 6 ns: the
*   first's fall has left clk_buf by 5.5 ns (2.2 ns after its rise at most) and the second's rise reaches
*   rx_strobe 0.35 ns after its launch.
*   Sensitivity = (delay at +20 mV - delay at -20 mV) / 40 mV.
* Writes stb_supply.dat (2 ps grid): ph0, ph180, clk_e and clk_o.
* Cost: 8.5 ns of transient at a step of at most 20 ps (KLU).
.include header.spice
.include cells.spice
.include benches/model/stb_net.spice
.option klu
Vddrx vdd_rx 0 PWL(0 {vdd-0.02} 5.500n {vdd-0.02} 5.600n {vdd+0.02})
Vtrim0 strim0 0 0
Vtrim1 strim1 0 0
Vtrim2 strim2 0 0
Vtrim3 strim3 0 0
Vtrim4 strim4 0 {vdd}
Vset0 sset0 0 0
Vset1 sset1 0 0

.control
set num_threads=1
tran 2p 8.5n 0 20p
linearize
set wr_singlescale
set wr_vecnames
wrdata stb_supply.dat v(ph0) v(ph180) v(clk_e) v(clk_o)
quit
.endc
.end
