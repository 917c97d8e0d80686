# dff_tspc: keepers on the TSPC nodes slowed the flip-flop several-fold

## What was seen
To hold the TSPC flip-flop's dynamic nodes while a clock stops, five keepers were added: qn held by
a pull-up and a pull-down gated by q, pre by a pull-up and a pull-down gated by qn, mb by a
pull-down gated by q, each a minimum device (0.42 / 0.15 um) in series with a long always-on
current limiter (pfet 0.42 / 4 um, nfet 0.42 / 8 um: 2.0 / 2.8 / 4.0 uA and 3.6 / 6.6 / 11.7 uA
into a node at the opposite rail, ss / tt / ff, dc check). The stopped-clock check then held all
four cases at ss and ff. But benches/blocks/dff_tspc_tb.spice at tt gave: clock-to-q 206 / 226 ps
(148 / 142 without keepers), setup 271 ps (61), hold 37 ps (14), supply current 31 uA (16), first
with one limiter shared by the two pull-ups and one by the two pull-downs, then with a limiter each.
With the limiter on the node side and the switch on the rail side (so that the limiter's channel
sits behind its own resistance) it was no better (setup 266 ps, errors with 300 ps and 1 ns clock
edges); with shorter limiters (pfet L = 2, nfet L = 4) bits were taken wrongly at 1 GHz.

## Cause
A limiter weak enough not to fight the stages (a few uA against their 60 .. 200 uA) needs a long
channel, and a long channel is a large capacitance: 0.42 um x 8 um of gate is about 28 fF of
channel, against 2 .. 5 fF on mb, pre and qn. Each keeper joins that capacitance to its node while
it conducts, and it conducts during the very transition that it must not resist (a keeper gated by
the stored value stays on until the new value reaches its gate), so every node charged a load many
times its own. Two keepers sharing one limiter also joined their two nodes through two short
devices at each transition of qn.

## Fix
No keeper: the flip-flop became a static master-slave (failure note dff_tspc-stopped-clock).
