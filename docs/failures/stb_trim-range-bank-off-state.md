# stb_trim: a range bank and a chain select on the short chain added 49 ps at code 0

**Seen.** The first cut of the ranged trim kept the six-node chain, added a range bank on all six nodes
(each bit's extra MIM through its code switch and an s1 switch in series, both twice the one-switch width)
and a long chain merged through two NAND2 stages at a3 and a4. In a scratch form of benches/trim.spice
that prints the strobe-only stages' delay (preamp zero crossing to clk_e's 50 % point), tt_025C_1v80,
schematic, setting 0 code 0: 533 ps against 484 ps for the five-bit trim in the same deck. With the
bank's fraction set to zero the chain gave 505 ps (the bank's share 21 ps); the rest was the select.

**Cause.** A switched load adds its switch's drain junction (and gate overlap) at every code where the
switch is off; a series stack needs each switch twice as wide for the same on-resistance, so the
off-state load grows with the bank's capacitance whether the bank is selected or not. The NAND2 select
and merge stages have stacked nfets and a second pfet drain on their nodes.

**Fix.** The short chain carries no range bank: its loads are the five-bit trim's scaled by 1.33 (the
range that the typical corner needs), and the typical corner trains setting 0 on it. The larger range
and the coarse loads sit on the long chain, whose fixed delay only the long settings see. The shared tail
is tapered (a5 4.5/9 um, out 12/24 um, their loads scaled with the drive): the out stage drives clk_buf's
input (about 135 fF) at a fan-out of about 2.5 in place of 5, which took 37 ps off code 0 at tt in the
same deck; stb_buf's second stage at 1.5 times its width took 11 ps more.
