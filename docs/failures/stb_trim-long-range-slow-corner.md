# stb_trim: the fast corner's range loses the clock at the slow corner's top codes

**Seen.** The trim bench (benches/trim.spice, `signoff sim signoff/celsi.toml trim --corner
ss_125C_1v71`, schematic), setting 2 (the long chain with its larger-range bank L2, the fast corner's
setting): codes 0 .. 20 measured (673.5 ps of range, steps up to 58.7 ps), codes 21 .. 31 lost (the
trim's output stops toggling). At ff_n40C_1v89 the same setting keeps every code (548.3 ps of range).

**Cause.** The fast corner needs about twice the five-bit trim's range there (its window is 380 ps wide
and its MIM units are the smallest, its inverters the fastest), and the same loads give about 2.1 times
that range at the slow corner. The larger bank sits on the long chain's four private nodes (l2 .. l5),
so at ss each of them adds well over the 85 ps a node that settles within the 500 ps half period
(failure note on the four-node trim); more long-chain nodes would spread it, but each adds an
inverter's delay to the fast corner's code 0, whose S(2) must stay under about 544 ps.

**Fix.** Not done. The slow corner trains setting 1 and its training never reaches settings 2 and 3;
a bench that tries them at ss reads the lost codes as failing (celsi.trim prints each setting's lost
codes). A fix would spread L2 over more long-chain nodes and pay their delay with a faster start of the
long chain (l1, l2 are 1/2 and 2/4 um drives), or give the long chain a bank of its own for the fast
corner that the slow corner's setting leaves out.
