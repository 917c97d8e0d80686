# clk_buf: the three-stage complement path was 31 ps late

**Seen.** A first cut of the smaller clk_buf for the byte's real load (about 215 fF a side with the
100 fF wire estimates): true path two inverters (4/8, 14/28), complement path three (2/4, 5/10,
14/28) with a weak cross-coupled pair, driven by stb_trim in a scratch form of the strobe-path block
deck (one clock load of each kind beside the wire estimates), ss_125C_1v71, schematic: 143 ps from the
trim's rising output to clk_e rising, 174 ps from its falling output to clk_o rising, adding 31 ps to
the strobe's duty error (clk_o's slicer then samples that much later in its eye than clk_e's).

**Cause.** One stage more in the complement path cannot be matched by sizing alone when the true path
has only two: shrinking its fan-outs to take the third stage's delay out would need a first stage as
large as the output stage.

**Fix.** A phase splitter: the complement path is an always-on transmission gate (nfet 5 um, pfet 10 um,
gates on vdd and vss) into the same output inverter (14/28) as the true path's, so that both paths are
one delay element and one output stage from the input; the transmission gate takes the place of the
true path's first inverter (5/10). The weak cross-coupled pair (1/2) now sits between e1 and o0.
