# stb_buf: the two-stage buffer made the strobe's fall 82 ps late

**Seen.** stb_buf cut from four stages to two (a res_high_po-loaded nfet pair, then an nfet pair into
a pfet mirror whose output is stb_buf's out), driven by the real rx_preamp from a line-like pad
waveform in a scratch form of the strobe-path block deck (one clock load of each kind),
ss_125C_1v71, schematic: the preamp's zero crossings come 62 ps (rising) and 104 ps
(falling) after the pad's, stb_buf added 75 ps rising and 102 ps falling, and clk_o rose 82 ps more
than one UI after clk_e (the strobe's falling edge late by 82 ps).

**Cause.** The preamp's fall is slower than its rise (42 ps at ss, 25 at tt, 17 at ff). With a 1:1
mirror, out's rise (on the strobe's rising edge) was the faster of its two edges by 27 ps: the mirror
pulls up with the whole mirrored current while the pair's pull-down fights the mirror's share on the
way down. It added to the preamp's error rather than taking it out. The earlier four-stage buffer had
been tuned against an ideal pulse in place of the preamp.

**Fix.** The mirror's output pfet is 0.55 of its diode (6.6 um against 12 um): out now rises on half
the current and falls against a weaker pull-up, which slows the rising path and speeds the falling
one. Whole-receiver duty error after the fix (benches/blocks/stb_path.spice, codes 0..31): see the
stb_buf header; it moves with the corner (the preamp's error does, by 25 ps from ff to ss) and is
zero at no single mirror ratio at all three corners.
