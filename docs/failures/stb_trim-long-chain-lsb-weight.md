# stb_trim: the long chain's LSB load on one node made its first step 23 ps

**Seen.** A cut of the ranged trim whose long chain carried each bit's code-only load (L1) over its
nodes, t0's on one node (its share being under two least MIMs), scratch form of benches/trim.spice,
ss_125C_1v71, schematic, setting 1: the strobe-only delay rose 23.1 ps from code 0 to 1, 9.2 ps from
code 1 to 2 and 4.0 ps from code 15 to 16 (bit weights about 23, 32, 63, 125 and 247 ps, from codes
0, 1, 2, 15 and 16).

**Cause.** The least MIM side (1 um, 2.65 fF nominal) is larger than t0's binary share of the long
chain's load, so t0 carried about 1.5 times its weight there, on top of its load on the shared nodes
a4, a5 and out.

**Fix.** t0 has no load on the long chain: its weight at settings 1 to 3 comes from the shared nodes
alone, near half a binary LSB of the long setting's range against t1's full one, which keeps every carry
below 20 ps (the trim bench's figures in the cell's header).
