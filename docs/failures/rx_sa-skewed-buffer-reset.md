# rx_sa / rx_sr: skewed for the decision, too slow to reset

**Seen.** benches/blocks/rx_sa_tb.spice, ss_125C_1v71, schematic, exploratory variants (not kept) of
the slicer's buffer and rx_sr sized for a short clk -> q: the slicer's second buffer inverter with a
0.7 um pfet and a 2.0 um nfet (switching low), rx_sr's inverter on r with a 5 um pfet and a 0.42 um
nfet (switching high). clk -> q was 243 ps on both edges, but 30 ps before the next clock edge the
output that had fallen was back only to 1.37 V (of 1.71) and rx_sr's ri was still at 1.58 V, so q's
pull-down was still on when the next decision set q.

**Cause.** Every device that the decision does not use was made small, and the reset uses exactly
those: the first inverter's 0.42 um nfet brings bp down, the second inverter's small pfet brings
outp up, and ri falls only once outp has passed the high threshold of rx_sr's inverter (about
1.4 V at ss), through its 0.42 um nfet. Three weak edges in series did not fit in the 500 ps reset.
A figure of the decision alone (clk -> q) does not show it: the bench's cycles 3 and 4 still passed.

**Fix.** Output reset pfets on clk in rx_sa (xr_on, xr_op, 0.8 um; the clock input 9.2 .. 9.5 fF ->
11.0 .. 11.3 fF, budget 15 fF), the second inverter's pfet at 0.42 um, and rx_sr's inverter nfet at
0.7 um: the output is back at 1.67 V and ri at 0.08 V 30 ps before the next edge at ss, with clk -> q
241 / 242 ps (rise / fall). Without the clocked reset, a second-inverter pfet of 1.1 um still left ri
at 0.73 V, and the fastest variant found that did reset in time took clk -> q to 255 ps. The levels 30 ps before the next edge are now part of what the
exploratory runs checked; the block bench does not print them.

This closes what the note rx_sr-four-stage-fall left open (273 / 289 ps at ss).
