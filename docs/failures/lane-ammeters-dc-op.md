# The lane: its DC operating point lost with the blocks' ammeters

What was seen: the first lane deck with the power by block (benches/lane.spice: the byte's blocks on
one vdd and one vtt, each kind of block behind a 0 V source of its own, the supplies ideal sources with
nothing else on their nodes) ran part 0 at tt_025C_1v80 as before (7 332 accepted time points, 35 168
Newton iterations; the run of the deck before it gave 7 332 and about 35 140), but part 1's DC operating
point failed: dynamic gmin stepping, true gmin stepping and source stepping each failed, and ngspice's
transient operating point had run 46 CPU minutes when the run was stopped (`signoff sim
signoff/celsi.toml lane --corner tt_025C_1v80`; signoff's netlist: schematics, rx_fe extracted). Operating points alone (each part's deck with `op` in
place of the transient, the stimulus of that run, the corner's header written at each corner) on the
former deck: every part converged, at ff_n40C_1v89 after dynamic gmin stepping (1 528 iterations). On
the deck with the ammeters: part 1 failed at tt_025C_1v80 and both parts at ff_n40C_1v89; without KLU
they converged (1 420 iterations at ff); with the VDD ammeters' blocks on separate ideal sources in their
place, part 1 at tt converged; with `.option itl1=1000` part 1 at tt converged, but not the parts at ff.

Cause: the supply's node (vdd, and vtt likewise) joined nothing but voltage sources, the supply and its
ammeters, so its row of the matrix had no conductance and no diagonal entry, beside the ammeters' own
branch rows with none either. KLU's factorisation of that matrix, through the Newton iterations from the
zero start, lost the operating point where the sparse default solver, and the former deck whose supply
node held every block's devices, did not.

Fix: each supply behind a source resistance of 1 milliohm (Vdd vdd_src 0 {vdd}; Rvdd vdd_src vdd 1m;
Rvtt likewise), so that the node has a conductance of its own. The same operating points then converged
with KLU in all six parts and corners (tt 266 and 271 iterations, ss 283 and 72, ff 1 362 and 1 364,
some after dynamic gmin stepping, as the former deck at ff). The resistor carries the supply's whole
current, so each supply's current is still the sum of its ammeters' (celsi.lane.measure checks it at
every time point); its drop is the same for every block.
