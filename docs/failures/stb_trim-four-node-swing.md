# stb_trim: four loaded nodes lost the clock's swing at the top codes

**Seen.** A first cut of the faster trim, four inverters (3/6 um) whose four nodes (a1, a2, a3 and
out) each carried a quarter of every bit's MIM load, in a scratch form of the strobe-path block deck
(real rx_preamp, stb_buf and clk_buf, one clock load of each kind), ss_125C_1v71, schematic. Code 0 took 209 ps, but at
code 31 the trim's output stopped toggling: over one 1 GHz period a1 swung 0 .. 1.56 V, a3 0 .. 1.40 V,
a5 of a six-inverter variant 0 .. 0.39 V and out stayed between 1.54 and 1.72 V.

**Cause.** A node that adds a delay d = 0.69 R C must also settle within the 500 ps half period:
with d = 120 .. 175 ps a node (RC = 175 .. 250 ps) reaches only 86 .. 94 % of its swing in 500 ps, the
next inverter sees a slow, short input and drives its own loaded node more weakly still, and the swing
shrinks from node to node until it is gone.

**Fix.** The range is spread over six loaded nodes (a1 .. a5 and out, six inverters), each adding at
most about 85 ps at the slow corner (RC about 125 ps, over 98 % settled in a half period): 504 ps of
range with every node swinging rail to rail at code 31.
