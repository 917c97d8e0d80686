link_xtalk: the neighbours' crosstalk step responses at the victim's receiver pad
* What it runs: the line of benches/model/link_net.spice with the victim's ser_mux4 holding 0 (its
*   phases run, as in the lane) and each neighbour stepped by its bench source (0 to vdd behind
*   300 ohm, 60 ps linear edges, as celsi.lane's neighbour sources): neighbour a rises at 3.2 ns and
*   falls at 7.7 ns, neighbour b rises at 12.2 ns and falls at 16.7 ns (ramp starts).
* Writes link_xtalk.dat (1 ps grid): both neighbours' sources and the victim's receiver pad.
* Cost: 21.3 ns of transient at a step of at most 5 ps.
.include header.spice
.include cells.spice
.include benches/model/link_net.spice

Vsq0 sq0 0 0
Vsq1 sq1 0 0
Vsq2 sq2 0 0
Vsq3 sq3 0 0
Vna na_src 0 PWL(0 0 3.2n 0 3.26n {vdd} 7.7n {vdd} 7.76n 0)
Vnb nb_src 0 PWL(0 0 12.2n 0 12.26n {vdd} 16.7n {vdd} 16.76n 0)

.control
set num_threads=1
tran 1p 21.3n 0 5p
linearize
set wr_singlescale
set wr_vecnames
wrdata link_xtalk.dat v(na_src) v(nb_src) v(rx) v(tx)
quit
.endc
.end
