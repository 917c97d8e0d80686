# rx_sr behind the buffered slicer: clk -> q over 250 ps at the slow corner

**Seen.** benches/blocks/rx_sa_tb.spice, ss_125C_1v71, schematic, +-10 mV at the slicer: with the
slicer's outputs buffered by two inverters and rx_sr's q driven by one stage from each input, clk -> q
was 267 .. 273 ps rising and 289 ps falling, against a goal of 250 ps (the first cell: 298 / 345 ps).

**Cause.** The port contract (rx_sa's outputs high in reset, one falling; rx_sr's inputs active low)
puts an even number of inversions between a regenerating node and each port, and q's pull-down needs
a rising signal, one more inversion: q's fall is four gate stages after the latch, its rise three.
At ss the two buffer inverters take 110 ps (the first sees the regenerating node's slow end) and
rx_sr 66 ps, after a decision of 113 ps.

**Fix (part).** Sizes for speed along the chain (a high-threshold first buffer inverter, a 6 um pfet /
3 um nfet driver with a wide input inverter on r); in exploratory runs (6 um pair) a larger slicer
tail took the fall from 283 ps to 277 .. 268 ps with 5 .. 8 um but the clock input to 10.5 .. 14.5 fF,
on a clock that drives sixteen slicers, and a 6 um pair (5 ps faster) cut the preamp's fitted pole by
a fifth, so the tail and the pair stayed at 4 um. A double-tail slicer (its latch's outputs rise, so one inverter would do) was
tried in exploratory runs (ss, +-20 mV, not kept) and took clk -> q 450 .. 500 ps. That state left 273 / 289 ps at ss; the
skewed buffer with a clocked output reset (failure note rx_sa-skewed-buffer-reset) closed it: 241 / 242 ps
at ss (benches/blocks/rx_sa_tb.spice, schematic, rx_sr's header).
