* dff_msr: positive-edge D flip-flop with asynchronous reset, on two shared clock phases, static
* master-slave (CELSI, SKY130, ngspice)
*
* Function
*   q takes the value of d at each rising edge of ckp (ckn falling) and holds it however long the clocks
*   stay still; while r is high (rb low) q is 0 whatever the clocks do, and it stays 0 after r falls until
*   the next rising edge of ckp takes d. qb is the complement of q: the slave latch's own node, brought
*   out for one small gate. Non-inverting from d to q. The flip-flop of des_div (five of them): des8's
*   dff_ms (cells/dff_ms.spice) with its master inverter a NAND and its slave inverter a NOR, so that the
*   reset holds both latches without fighting a transmission gate or a clocked feedback.
*
* Topology (transmission-gate master-slave with clocked feedback, 20 MOSFETs)
*   master latch, transparent while ckp is low (ckn high): TG1 (nfet on ckn, pfet on ckp) passes d to m;
*                 mn = nand(m, rb); while ckp is high a clocked inverter (xfm*) drives m = not mn
*   slave latch, transparent while ckp is high: TG2 (nfet on ckp, pfet on ckn) passes mn to qb;
*                 q = nor(qb, r); while ckp is low a clocked inverter (xfs*) drives qb = not q
*   rb high, r low: q = not qb = mn = not m = d, as dff_ms.
*   r high, rb low: mn = 1 and q = 0. With ckp high, TG2 passes mn = 1 to qb and the master's feedback
*   drives m = not mn = 0; with ckp low, the slave's feedback drives qb = not q = 1 and TG1 passes d to m,
*   which mn no longer follows. Every node is driven to the level that its other driver gives too, in
*   both clock levels: no contention, no node left to float. A release (r falling) leaves q = 0 until the
*   next ckp rise takes d; a release within the flip-flop's recovery time of that edge is taken there or
*   on the next, so its user synchronises it (des_div does).
*
* Ports (in order): d ckp ckn r rb q qb vdd vss
*   d     in   CMOS data from a static output; TG1's source (nfet 0.42, pfet 0.64 um), as dff_ms's. Not a
*              gate: a floating or dynamic driver would share charge with m.
*   ckp   in   clock phase, rising edge active; gates of xt1p, xt2n, xfm2n, xfs2p (nfet 1.42, pfet 1.06 um)
*   ckn   in   its complement; gates of xt1n, xt2p, xfm2p, xfs2n (nfet 0.84, pfet 2.42 um); ckp and ckn
*              must be complementary when the clock stops, as dff_ms's
*   r     in   reset, active high, CMOS: the NOR's second input (nfet 0.64, pfet 2.52 um)
*   rb    in   its complement, CMOS: the NAND's second input (nfet 1.26, pfet 0.84 um); r and rb come
*              from one inverter (des_div)
*   q     out  CMOS, static: the NOR (nfets 0.64 um in parallel, pfets 2.52 um in series, the drive of
*              dff_ms's 0.64 / 1.26 um inverter) into up to two d inputs and one small inverter
*   qb    out  the slave latch node, the complement of q, static (TG2 and the clocked feedback hold it):
*              for one inverter's gate of 1.5 / 3.6 um at most (des_div's word-clock path), beside the
*              NOR's input and the feedback's drains
*   vdd vss    1.8 V +-5% (1.71 .. 1.89 V); nfet bodies on vss, pfet bodies on vdd
*
* Node voltages: every node is full-swing CMOS in both clock levels, reset or not; no bias node.
* Branch currents: no static path (the NAND and the NOR are complementary, each clocked inverter has its
*   clock devices in series with its data devices).
*
* Sizes (L = 0.15 um everywhere; one finger each; ad = as = 0.29*W, pd = ps = 2*(W + 0.29))
*   - TG1 and the four clocked feedback inverters: dff_ms's sizes and reasons.
*   - NAND (xm1*, xm2*): nfets of 1.26 um in series (0.63 um of one, half again dff_ms's 0.42 um inverter
*     nfet), pfets of 0.84 um in parallel, each dff_ms's pull-up; m's nfet at mn (m is the late input: rb
*     stands still while the flip-flop counts).
*   - TG2 1.0 / 2.0 um (dff_ms's 0.64 / 1.26 um, about 1.6 times): with the NAND's stronger pull-down it
*     takes qb down about 30 ps sooner into the load that qb carries in des_div (an inverter of 1.5 / 3.6
*     um): from clk_e's fall to des8's wck 394 ps at tt_025C_1v80, against 430 ps with dff_ms's TG2 and a
*     NAND of 0.84 um nfets (a run-folder deck of des_div with the byte's word-clock load, not kept).
*   - NOR (xs1*, xs2*): nfets of 0.64 um in parallel, each the pull-down of dff_ms's xs1; pfets of 2.52
*     um in series, twice dff_ms's 1.26 um, the same pull-up, qb's pfet at q (qb is the late input).
* Figures: des_div's header (this cell is tested there, in its five places).
*
.subckt dff_msr d ckp ckn r rb q qb vdd vss
* master, transparent while ckp is low: m = d through TG1, mn = nand(m, rb); clocked feedback mn -> m while ckp is high
xt1n m ckn d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p m ckp d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm1n mn m mx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm2n mx rb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1p mn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p mn rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfm1p fmp mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm2p m ckn fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm2n m ckp fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm1n fmn mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while ckp is high: qb = mn through TG2, q = nor(qb, r); clocked feedback q -> qb while ckp is low
xt2n qb ckp mn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p qb ckn mn vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs2n q r vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs2p sx r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xs1p q qb sx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfs1p fsp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2p qb ckp fsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2n qb ckn fsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs1n fsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dff_msr
