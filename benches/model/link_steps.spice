link_steps: the data line's rising and falling step responses at the receiver pad, from the phase edge
* What it runs: the line of benches/model/link_net.spice (ser_mux4, sstl_drv, pads, chan_3mm between
*   quiet neighbours, rx_term, rx_fe against vref) with ser_mux4's inputs set so that out rises at the
*   ph0 edge of t = 3 ns (bit q0 of the second phase period) and falls at the ph180 edge of t = 8 ns
*   (bit q2 of the fourth). Each q_k changes 1 ns before its window opens, outside every window of its
*   own (lane plan, serial order). The neighbours' sources hold 0 V.
* Writes link_steps.dat (1 ps grid): the phases, ser_mux4's out, both pads, vref and the preamp's
*   outputs. celsi.blockruns takes the step responses from the 50 % crossings of ph0 and ph180.
* Cost: 12.6 ns of transient at a step of at most 5 ps.
.include header.spice
.include cells.spice
.include benches/model/link_net.spice

* ---- ser_mux4's data: q_k rises at 2.0 + 0.5 k ns and falls at 7.0 + 0.5 (k - 2 mod 4) ns ----
Vsq0 sq0 0 PWL(0 0 2.0n 0 2.05n {vdd} 8.0n {vdd} 8.05n 0)
Vsq1 sq1 0 PWL(0 0 2.5n 0 2.55n {vdd} 8.5n {vdd} 8.55n 0)
Vsq2 sq2 0 PWL(0 0 3.0n 0 3.05n {vdd} 7.0n {vdd} 7.05n 0)
Vsq3 sq3 0 PWL(0 0 3.5n 0 3.55n {vdd} 7.5n {vdd} 7.55n 0)
Vna na_src 0 0
Vnb nb_src 0 0

.control
set num_threads=1
tran 1p 12.6n 0 5p
linearize
set wr_singlescale
set wr_vecnames
wrdata link_steps.dat v(ph0) v(ph180) v(ser) v(tx) v(rx) v(vref) v(xfe.pa_p) v(xfe.pa_n)
quit
.endc
.end
