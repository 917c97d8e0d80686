# The lane: part 0's operating point lost at the fast corner once stb_trim's loads were rescaled

**Seen.** The run of `.ci/run` on a clean clone of 1e68b03 (stb_trim's pull-ups at 2.8 times its
pull-downs and its loads rescaled): the lane at ff_n40C_1v89 failed in part 0's operating point: dynamic
and true gmin stepping and source stepping failed, then ngspice's transient operating point stopped at
"Timestep too small; initial timepoint: trouble with node xdiv.rsti"; the lanes at tt and ss ran (0
errors). The operating point alone of the same part decks (run-folder copies, `op` in place of the
transient, or a 0.2 ns transient):
- part 0 at ff with the former stb_trim: found after true gmin stepping (70 s); part 1: likewise (110 s);
- with the new pull-ups and the former loads: found after true gmin stepping, both parts; with the
  former pull-ups and the new loads, or the loads alone 1.07 times the former (no other change): every
  stepping failed;
- with the new cell, every stepping failed at ff whatever the option tried (KLU's pivrel 0.05, 0.1, 0.2,
  0.5 or 1, gmin 1e-10 or 1e-11, gminsteps 50, rshunt 1e12 .. 1e14, or the default sparse solver), and
  the transient operating point found it or ran on for 5 to 10 minutes until stopped, from one option to
  the next and between part 0 and part 1; at tt and ss dynamic gmin stepping found it in under 30 s.

**Cause.** The failure note on the lane's KLU pivots: nodes held by junction leakage alone (the reset
flip-flops' stack nodes in des_div, and in stb_trim the bottom plate of each MIM whose switch is off) give
the matrix rows with next to no conductance of their own, least at -40 C; which stepping converges then
turns on small changes anywhere in the part (here the trim's load sizes, 7 % larger), not on the change's
own nodes.

**Fix.** The lane deck adds a 1 Tohm shunt from every node to ground (`.option rshunt=1e12`: 1.9 pA at
1.89 V a node, under a millivolt a nanosecond on a 2 fF node). Gmin and source stepping still fail at
ff; ngspice's transient operating point then finds both parts' (174 and 182 s for parts 0 and 1 at ff,
the 0.2 ns decks), and dynamic gmin stepping still finds tt's and ss's; with the former pull-ups and the
new loads part 0's transient operating point failed at ff with the shunt too. Part 0 at tt with the shunt, its whole transient: the same 7372 accepted
and 895 rejected time points as without it, 35 317 Newton iterations against 35 319, every saved vector
within 2.5 mV and clk_e's 78 rises within 0.01 ps. The fragility itself stays: the
operating point at ff rests on the transient operating point, which other sizes may again defeat.
