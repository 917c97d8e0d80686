# rx_sa: the slicer remembered its last decision (3.8 to 6 mV at its input)

**Seen.** benches/blocks/rx_sa_hyst.spice (the slicer loaded by its real rx_sr and that by des8's input
stage; threshold bisected to 1.2 uV in the cycle after a -200 mV and after a +200 mV decision),
schematic, the first cell: the threshold after -200 mV was +3.77 mV (tt_025C_1v80), +5.05 mV
(ss_125C_1v71), +5.97 mV (ff_n40C_1v89), and after +200 mV as far below zero: a small input of the
opposite sign to the last decision was decided wrong at every corner.

**Cause.** Reset by pfets alone did not bring the two sides back to the same charge by the next edge.
The side that decided low (its regenerating node and the pair's drain below it at 0 V) was still a few
mV under its partner after the 500 ps reset: 0.5 um pfets on sn and sp and 1 um on the outputs at ss.
The first phase of the next evaluation then started from that difference. In exploratory variants at
ss the memory followed the sn / sp nodes: an xn - xp equaliser alone left 1.7 mV, no equaliser 4.9 mV.

**Fix.** Two equaliser pfets on clk, xn to xp (1 um) and sn to sp (0.5 um), beside smaller reset pfets
(0.5 and 0.42 um), so the clock load stays at 9.2 .. 9.5 fF (8.9 .. 9.1 before). Same bench: 0.000 mV
(tt), 0.240 mV (ss), 0.000 mV (ff), with a bisection step of 1.2 uV. The output buffer added with it keeps the latch behind from loading
the regenerating nodes unequally; in an exploratory variant (6 um pair), a first inverter of 2.5 um
pfet in place of 2.0 um brought the hysteresis back to 1.2 mV at ss through its Miller charge.
