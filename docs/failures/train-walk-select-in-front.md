# train_unit, prbs7_chk16: selects and fan-out in front of the adders on the word clock

## What was seen
OpenSTA at ss_100C_1v60 on the stock flow's synthesis netlist of the rebuilt sequencer (ideal clocks,
estimated wires, the stock repair_design), worst setup slack: -1.40 ns into e_nc (the walk's next code,
logic of c75969a, train_unit's CONF_STEP), the path from u_sel2 through 2.35 ns of buffers to the
selects of the window or the second run, then a 6-bit ripple adder and the step's selects; -0.12 ns into
the checkers' lock flags from train_point's resync, whose fan-out reached each checker's sixteen selects
of its error vector.

## Cause
Every bit's walk chose between its window and its second run (sel2) in front of the adders that work
out its next code, so the control bit's whole fan-out and the select stood at the head of the deepest
path; the checkers' resync did the same for their choice of check.

## Fix
The second run's walks start with CONF_SWAP, which puts the second run in the window's place (and the
window in its), so CONF_STEP walks one pair of edges with no select in front of its adders (the walk's
codes unchanged: its unit test against the walk as stated, and the logic bench's cases, the same codes
and word clocks). train_point gives resync_next a clock ahead and each checker registers it beside its
own state. The same check then read +0.26 ns into e_nc and +0.07 ns at the checkers (logic of 8e0c0b4),
and, with the sequencer's reductions made one compare deep, +0.07 ns worst, at the checkers' lock flags
(logic of 40fd5ac). The flow's own figures, after the clock tree, routing and extraction, are in the
README's flow section.
