# rx_sa: the slicer remembered its last decision (3.8 to 6 mV at its input)

**Seen.** benches/blocks/rx_sa_hyst.spice (the slicer loaded by its real rx_sr and that by des8's input
stage; threshold bisected to 1.2 uV in the cycle after a -200 mV and after a +200 mV decision),
schematic, the first cell and its NAND latch (the bench run with the regenerating nodes read at the
outputs, which that cell had as its ports): the threshold after -200 mV was +3.77 mV (tt_025C_1v80), +5.05 mV
(ss_125C_1v71), +5.97 mV (ff_n40C_1v89), and after +200 mV as far below zero: a small input of the
opposite sign to the last decision was decided wrong at every corner.

**Cause.** Reset by pfets alone did not bring the two sides back to the same charge by the next edge:
the side that decided low (its regenerating node and the pair's drain below it at 0 V) is recharged
through small pfets (0.5 um on sn and sp, 1 um on the outputs) in a 500 ps half period, slowest at ss,
and the next evaluation starts from what is left of that difference. In exploratory variants at ss the
memory followed the sn / sp nodes: with an xn - xp equaliser alone 1.7 mV was left, with none 4.9 mV.
The residual difference itself was not measured.

**Fix.** Two equaliser pfets on clk, xn to xp (1 um) and sn to sp (0.5 um), beside smaller reset pfets
(0.5 and 0.42 um), so the clock load stays at 9.2 .. 9.5 fF (8.9 .. 9.1 before). Same bench: 0.000 mV
(tt), 0.240 mV (ss), 0.000 mV (ff), with a bisection step of 1.2 uV. The output buffer added with it keeps the latch behind from loading
the regenerating nodes unequally; in an exploratory variant (6 um pair), a first inverter of 2.5 um
pfet in place of 2.0 um brought the hysteresis back to 1.2 mV at ss through its Miller charge.
