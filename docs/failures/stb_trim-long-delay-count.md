# stb_trim: the trim's delay passed one strobe period and a count-based measure read it a period late

**Seen.** A scratch deck that read the strobe-only delay as clk_e's fourth rise less the preamp's
fourth zero crossing, ss_125C_1v71, schematic, setting 1 (the long chain with its coarse loads):
codes 0 .. 16 gave 918 .. 1166 ps, codes 29 .. 31 2365 .. 2392 ps.

**Cause.** At those codes the trim's own delay passes the 1 ns strobe period, and the first strobe
edge after the start (the line and the preamp still settling) was lost in the chain, so clk_e's fourth
rise answered the preamp's third; the first-rise-after measure of the five-bit bench would instead read
the delay less one period.

**Fix.** benches/trim.spice and benches/blocks/stb_path.spice read the trim in hops of less than a period
each: from its input to a2 (setting 0, the short chain) or l3 (the long chain), to a4 where the chains
merge, to out, each the first crossing after the one before; a hop that does not come (a code that
loses the clock) prints the code as lost.

**Seen next.** The trim bench with the hops, ss_125C_1v71: every code's line came out, the lost ones as
lost, but the bench's command failed: a `meas ... when` that finds no crossing prints an ngspice
"Error: measure ... out of interval" line, which celsi.ngspice counts as a failed run.

**Fix.** Each hop is measured only where its node's maximum and minimum after the hop before lie on
either side of the half supply (`meas ... max` and `min` from the hop before to the run's end); a part
deck on ss setting 2's codes 20 and 21 gave 1199.73 ps (the same as before) and "lost", with no error
line.
