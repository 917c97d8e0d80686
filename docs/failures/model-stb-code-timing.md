# Link model: strobe delays read one trim code late, and a supply step inside the measured edge

**Seen.** The first blocks-bench run at tt_025C_1v80 gave the strobe path's supply sensitivity as
0.13 ps/mV, against 0.64 ps/mV from a run of the same path with the supply held for a whole
transient at each of vdd - 20 mV and vdd + 20 mV; the table of clk_e delays against the trim code
started at code 1's value.

**Cause.** The stb_codes decks change the trim code while the strobe runs, one code every 2 ns. The
change to code j was placed 0.25 ns after the launch of code j - 1's measured edge, so code j's
measured edge (and the fall 0.5 ns after it) reached stb_trim with code j + 1 already set. The
supply deck stepped vdd_rx at the same place, while its first measured edge was still in the
receive path.

**Fix.** Code j is set 0.25 ns after its own measured launch: before that edge reaches stb_trim
(about 0.39 ns after the launch at the fast corner, code 0: clk_e's 0.65 ns less the
trim's and clk_buf's delays, an estimate) and after the previous code's fall has left it
(2.0 ns after that code's rise at most, slow corner, code 31). The supply deck's two measured
launches are 3 ns apart, with the step between them (after the first one's fall has left clk_buf,
before the second reaches rx_strobe). celsi.blockruns counts the clock edges from t = 0 and refuses a
record whose clock rises are not one a strobe period (a glitch) or whose first rise comes sooner
than the path's 0.3 ns. The rerun gave 0.64 ps/mV at tt.
