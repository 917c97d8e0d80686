# The lane: KLU lost part 0's start with des_div's reset flip-flops

**Seen.** With des_div rebuilt of dff_msr (cells/dff_msr.spice), part 0 of the lane at tt_025C_1v80
(`signoff sim signoff/celsi.toml lane --corner tt_025C_1v80`) stopped at its start: "Timestep too small;
time = 5e-14 ... trouble with node xdiv.w2", after a DC operating point with every node at a rail; at
ff_n40C_1v89 its DC operating point failed (dynamic and true gmin stepping and source stepping), and the
transient operating point that ngspice tries last had run 20 minutes when it was stopped. Part 0's deck
again, with a 0.3 ns transient at tt or with the operating point alone at ff (run-folder decks):
- with the former des_div of kit cells and the netlist otherwise the same: no error at tt (26 time
  points), and the operating point at ff after true gmin stepping;
- with the new des_div and des8's former word phases: both errors; with the default sparse solver in
  place of KLU: neither;
- with the new des_div and small changes to it (its clock input inverter at 0.42 / 1.0 um, or dff_msr's
  TG2 and NAND at dff_ms's sizes): the operating point at ff found, each after a different stepping;
- at tt, with `.option method=gear`, `gmin=1e-15`, or the slicers' regenerating nodes set by `.ic`: the
  error; with `gmin=1e-10`, or a 1 Gohm path from each dff_msr's NOR stack node to vss: no error, but at
  ff with `gmin=1e-10`, or 1 Gohm on the NOR's and the NAND's stack nodes, the operating point still
  failed; `.option rshunt=1e12` made no time step in 3.5 CPU minutes;
- with `.option pivrel=0.1`: no error at tt (26 time points) and the operating point at ff after true
  gmin stepping, with the default gmin or with 1e-10.

**Cause.** In reset (rst high from the lane's start to 2 ns) each dff_msr has both devices of some series
stacks off (its NOR's pfets with qb and r high, its NAND's nfets where m is low, a clocked feedback
inverter's pair on its off phase): the nodes between them are held by their junctions' leakage alone,
rows of the matrix with no conductance of their own to speak of. KLU takes a relative pivot threshold only
(no absolute one), and with its default it factorised the part's matrix, about 3 800 MOSFETs, on pivots
too small on those rows: the operating point or the first steps' Newton iterations then failed, or not,
as small changes to the matrix moved them.

**Fix.** The lane deck sets KLU's relative pivot threshold to 0.1 (`.option pivrel=0.1`), so that its
factorisation takes the larger pivots; the stacks are the flip-flop's by design (a static reset that
fights no driver). The decks of the other benches, an order of magnitude smaller, ran with the default.
