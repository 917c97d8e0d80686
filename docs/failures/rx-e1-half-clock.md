# rx_8to16's e1 on clk250: half a word clock into the word register

Symptom: the flow's design run of celsi16_logic at ss_100C_1v60 (5 % derate) failed setup by up to
-1.24 ns on paths from rx_8to16's w1 (a clk250 register taking the crossing's rd_data on every clk250
edge, whose value at a clk125 edge is the middle edge's entry, e1) through the slip shifter and the
repair's steering into the word register (clk125): half a word clock, 4 ns, through four 2:1 stages and
a 2:1 (a data bit) or the unused lane's 9-input AND-OR. The quick synthesis (make synth, OpenSTA at
ss_100C_1v60, ideal clocks, no wires) showed the same paths at -0.17 ns.

Cause: e1 came from a clk250 register launched on the edge between two clk125 edges.

Rejected: reading e1 from the ring on the clk125 edge that uses it (the entry before rd_word's, on the
same select). That entry was written 3T to 4T before that edge and is written again between the edge and
T after it: no margin at the phase at which the crossing's start raced a write. In Icarus with wclk's
falling edges 30 ps after clk250's and the phase drifting 0.5 ns earlier after the start, the words from
that read differ from the design's from the fifth word after the start (tests/test_rx_rtl.py's pair_same
with that read planted: it fails at 2030 ps, drift -500 ps, at BITS = 8 and 9).

Fix: the crossing gives a third read, rd_mid (the entry after rd_word's, on rsel_w moved on one entry),
and rx_8to16 (E1_CLK125 = 1 in celsi_logic) takes it into e1r, a clk125 register, on the clk125 edge
before: its entry was then written T to 2T earlier and is not written again for 2T more, and every path
into the word register starts at a clk125 register or the ring. The flow bounds ring -> e1r to 3.5 ns.
Words are the same bit for bit from the third word after each crossing start (tests/test_rx_rtl.py); the
first two words after a start, which nothing judges, differ. Quick synthesis after: no path from clk250
into the word register; e1r -> word +3.6 ns, ring -> e1r +2.0 ns against 3.5 ns.
