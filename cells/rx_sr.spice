* rx_sr: SR latch that holds a slicer's decision for a strobe period; q driven by one stage
*
* Function
*   Active-low set and reset (lane plan, section Receiver): s low sets q = 1, r low resets q = 0,
*   both high (the slicer in reset) hold. In rx_fe, s = the slicer's outn and r = its outp, so
*   q = 1 when the pad was above vref at the clock edge. The slicer's buffered outputs are never both
*   low and swing from rail to rail.
*
* Topology
*   Input inverter: ri = not r (0.7 / 5.0 um), on r only.
*   q's driver: pfet xqp (gate s) from vdd to q, nfet xqn (gate ri) from q to vss.
*   Keeper: two minimum inverters, q -> qb and qb -> q, which hold q and qb while s and r are both high
*   (both drivers off) and give way to a driver that is on. qb is the keeper's own output: it follows
*   q one minimum inverter later and drives nothing outside the cell.
*   Both edges of q come from q's own driver, not through qb: a set turns on xqp from s itself; a reset
*   turns on xqn from ri, one inverter after r. That inverter is the least the port contract allows:
*   s and r fall on a decision (active low, as the slicer's reset-high outputs give them), so a pull-up
*   pfet can take s as it is, but a pull-down nfet needs a signal that rises, one inversion away. The
*   first cell (two cross-coupled NAND gates) made q's fall through qb, two stages in series and 345 ps
*   from clk at ss.
*   qb has no driver of its own: the cell before this one drove qb like q (a 6 um pfet from r, a 3 um
*   nfet from an inverted copy of s), which put 8.4 um of gate on each input; without qb's drivers
*   clk -> q's fall at ss went from 289 to 275 ps (exploratory runs of rx_sa_tb behind the slicer
*   before its present buffer, not kept). The slicer's buffer keeps each input's
*   load off the regenerating nodes, so the two inputs need not see the same gates: s sees one 6 um
*   pfet gate, r an inverter of 5.7 um of gate.
*
* Ports (order of the block list): s r q qb vdd vss
*   s      from rx_sa's outn; input load: xqp's gate, 6 um x 0.15 um (about 9 fF; gate area, not measured).
*   r      from rx_sa's outp; input load: the inverter's gates, 0.7 + 5.0 um x 0.15 um (about 9 fF).
*   q      to des8 (its input inverter, 0.42 / 0.64 um, then its first flip-flop: the benches load it
*          with that stage, benches/loads/des8_input.spice) and its route; qb is the complement, loaded
*          only by the latch.
*   vdd    1.71 .. 1.89 V; vss ground. No static current: in hold both drivers are off and the keeper
*          holds a full-swing state.
*
* Sizes and the reason for each (l = 0.15 um everywhere)
*   xqp: pfet 6 um: q's load is about 24 fF (own drains, the keeper, des8's input inverter, 6.7 fF
*        of wiring inside the drawn rx_fe (extracted; 3 fF was estimated before the layout) and the
*        10 fF route to des8, estimated in lane/rx_bit.spice): 0.69 * (1.71 V / (6 um * 150 uA/um))
*        * 24 fF = 31 ps at ss. In exploratory runs at ss (rx_sa_tb behind the slicer before its
*        resize, this netlist with one size changed, not kept), 4.5 um took the rise 5 ps longer; 8 um
*        took it 2 ps shorter and the fall 1 ps longer.
*   xqn: nfet 5 um: with the wide pfet of the inverter ahead it sets the fall; 4 um took it 1 ps
*        longer at ss in the same exploratory runs, and 5.3 um gained nothing.
*   Input inverter on r: pfet 5.0 um, nfet 0.7 um: ri's rise (r falling) sets the reset path's speed, so
*        the pfet is wide and the threshold high (r is caught early on its fall). The nfet brings ri back
*        to 0 in the next reset half period, once r is back above the inverter's high threshold: with
*        0.42 um, ri was still at 0.74 V 30 ps before the next clock edge at ss, with 0.7 um at 0.08 V
*        (exploratory runs, the same netlist with that size changed; failure note
*        rx_sa-skewed-buffer-reset). A 3 um pfet took q's fall 4 ps longer at ss (exploratory).
*   Keeper inverters: 0.42 um nfet and pfet: a 6 um pfet or a 5 um nfet overrides them by a ratio of
*        7 or more at every corner.
*   Junction areas (lane plan): one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
*   No estimated wire load: the latch is drawn inside rx_fe (layout/rx_fe.py), whose extraction
*   carries its wiring (3 fF on q and 1 fF on qb were estimated before the layout).
*
* Measured (schematic, the devices alone: no wire estimate is left in this cell or in rx_sa;
* `python3 -m celsi.ngspice BENCH --header build/hdr/CORNER.spice --out build/runs/sa_CORNER`,
* signoff's corner header at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89)
*   benches/blocks/rx_sa_tb.spice (slicer input +-10 mV through 3.3 kohm, q loaded by des8's input
*   stage and 10 fF, q starting at 0), behind rx_sa as it stands (resized for the drawn rx_fe's
*   wiring), clk 50% -> q 50%:
*   corner  rise (cycles 1, 3)   fall (cycles 2, 4)   behind the slicer    the cell before   the first cell
*                                                     before its resize    (qb driven)
*   tt      180.1, 175.7 ps      180.6, 180.6 ps      188, 183 / 186 ps    213 / 222 ps      243 / 259 ps
*   ss      229.5, 224.4 ps      233.8, 233.8 ps      241, 235 / 242 ps    273 / 289 ps      298 / 345 ps
*   ff      125.6, 123.1 ps      124.2, 124.2 ps      140, 137 / 137 ps    160 / 168 ps      199 / 204 ps
*   (the slicer before its resize with the estimated wires of both cells; the cell before and the
*   first cell behind the slicers of their time.)
*   The cell's goal, at most 250 ps at ss with 10 mV at the slicer, both edges, is met on the schematic
*   (the columns above, with the bench's 40 ps clock edges) and not with the drawn wiring (below). Of
*   the fall at ss (schematic), 115 ps is the
*   slicer's decision (clk to xp at 50 %), 75 ps its two buffer inverters (clk to outp at 50 %: 190 ps),
*   44 ps this cell's input inverter and q's driver (ri at 50 % at 212 ps; a copy of rx_sa_tb that
*   also probes ri, not kept). The drawn front end's decision_time row (rx_fe.limits.toml: 350 ps,
*   10 mV around vref at the pad, the preamp's gain ahead) is a different measure: 207.1 ps at ss on
*   the schematic (before rx_fe's ports pre_p, pre_n), 332.1 ps on the extracted layout.
*   Clock to q with the drawn wiring: benches/decide.spice on the extracted rx_fe (`signoff sim
*   signoff/rx_fe.toml decide --corner CORNER`, the cell with its ports pre_p and pre_n, commit
*   0b749fc): clk_e or clk_o 50 % (clk_buf's own edges, stb_trim at code 31, the byte's clock load) to
*   q_e or q_o 50 %, q loaded by des8's input stage and its 10 fF route, 10 mV at the pad (about 43 mV
*   at the slicer at ss, the preamp's fitted gain 4.27 there), 16 decisions a corner, each flipping
*   its latch: slicer E rise / fall, slicer O rise / fall
*     tt   243.1 / 244.7, 241.5 / 240.7 ps
*     ss   326.8 / 332.1, 324.7 / 324.5 ps
*     ff   185.1 / 182.5, 183.7 / 180.6 ps
*   The slicer's wiring (about 11.5 fF on each of xn and xp, 10 fF on outn) and the latch's (6.7 fF on
*   q, 3.1 fF on qb, 3.5 fF on ri; rx_fe's header) take the difference from the schematic.
*   In the front end, with the preamp's swing at the slicer, clk -> q is 100 .. 111 ps (tt),
*   133 .. 149 ps (ss) and 71 .. 78 ps (ff) (benches/blocks/rx_fe_tb.spice, --out build/runs/fe_CORNER;
*   q carries no route there: its 10 fF estimate moved to lane/rx_bit.spice. The cells before the
*   slicer's resize, with their wire estimates and that route: 121 .. 126, 158 .. 169, 92 .. 93 ps;
*   the cells before those (qb driven, the wide-tail preamp): 144 .. 160, 187 .. 214, 110 .. 121 ps;
*   the first cell 142 .. 162, 182 .. 220, 113 .. 122 ps).

.subckt rx_sr s r q qb vdd vss
* input inverter: ri = not r (the active-high copy of r for q's pull-down; skewed: switches high)
xir_n ri r vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xir_p ri r vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* q's driver: pull-up from s, pull-down from ri
xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqn q ri vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* keeper: two minimum inverters, q -> qb and qb -> q (holds q while s and r are both high; qb is
* driven by the keeper alone)
xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rx_sr
