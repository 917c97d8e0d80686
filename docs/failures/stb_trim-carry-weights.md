# stb_trim: the six-node trim's major carries were short

**Seen.** The first cut of the six-node trim (every bit on every node, t0 on four nodes; unit sides
1.0, 1.2, 1.75, 2.5 and 3.6 um for t0..t4), a scratch form of benches/blocks/stb_path.spice (one clock load of each kind), ss_125C_1v71, schematic:
monotonic, range 508 ps, but steps of 6.0 ps into code 16, 8.2 ps into code 24 and 10.8 ps into code 8,
against 16 to 19 ps elsewhere.

**Cause.** A least-squares fit of the 32 delays to d0 + sum(w_b x_b) gave weights per LSB of 18.4,
17.2, 17.0, 16.4 and 16.4 ps for t0..t4: the small bits carried more than their binary share (the
MIM's edge term dw = 0.245 um at cap-high weighs most on the smallest squares), so each major carry
fell short by the sum of the small bits' excess.

**Fix.** t1 and t2 were shrunk to 1.167 and 1.715 um (capacitance by 0.955 and 0.965), and t0 was moved
from a2..a5 to a3, a4, a5 and out, where the output stage's larger driver (6/12) halves its share, with
a 1.05 um square. With the byte's full clock load in the deck (the failure note on the loads'
multiplier): fitted weights 16.4 .. 16.6 ps per LSB, steps 12.1 .. 17.3 ps, range 506 ps, no reversal.
