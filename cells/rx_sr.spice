* rx_sr: SR latch that holds a slicer's decision for a strobe period; q driven by one stage
*
* Function
*   Active-low set and reset (lane plan, section Receiver): s low sets q = 1, r low resets q = 0,
*   both high (the slicer in reset) hold. In rx_fe, s = the slicer's outn and r = its outp, so
*   q = 1 when the pad was above vref at the clock edge. The slicer's buffered outputs are never both
*   low and swing from rail to rail.
*
* Topology
*   Input inverters: si = not s, ri = not r (0.42 / 2.0 um each: both inputs see the same gates, one
*   inverter and one pfet, in either latch state).
*   q's driver: pfet xqp (gate s) from vdd to q, nfet xqn (gate ri) from q to vss.
*   qb's driver: pfet xbp (gate r) from vdd to qb, nfet xbn (gate si) from qb to vss.
*   Keeper: two minimum inverters, q -> qb and qb -> q, which hold q and qb while s and r are both high
*   (both drivers off) and give way to a driver that is on.
*   Both edges of q come from q's own driver, not through qb: a set turns on xqp from s itself; a reset
*   turns on xqn from ri, one inverter after r. That inverter is the least the port contract allows:
*   s and r fall on a decision (active low, as the slicer's reset-high outputs give them), so a pull-up
*   pfet can take s as it is, but a pull-down nfet needs a signal that rises, one inversion away. The
*   first cell (two cross-coupled NAND gates) made q's fall through qb, two stages in series and 345 ps
*   from clk at ss.
*
* Ports (order of the block list): s r q qb vdd vss
*   s, r   from rx_sa's outn and outp; input load: an inverter (0.42 / 2.0 um) and a 6 um pfet gate,
*          about 12 fF each (gate area; not measured).
*   q      to des8 (its input inverter, 0.42 / 0.64 um, then its first flip-flop: the benches load it
*          with that stage, benches/loads/des8_input.spice) and its route; qb is the complement, loaded
*          only by the latch.
*   vdd    1.71 .. 1.89 V; vss ground. No static current: in hold both drivers are off and the keeper
*          holds a full-swing state.
*
* Sizes and the reason for each (l = 0.15 um everywhere)
*   xqp, xbp: pfet 6 um: q's load is about 20 fF (own drains, the keeper, des8's input inverter,
*        3 fF here and rx_fe's 10 fF route): 0.69 * (1.71 V / (6 um * 150 uA/um)) * 20 fF = 26 ps at ss.
*   xqn, xbn: nfet 3 um, the same pull-down strength as the 6 um pull-up.
*   Input inverters: nfet 0.42 um, pfet 2.0 um: ri's rise (r falling) sets the reset path's speed, so
*        the pfet is wide and the threshold high (r is caught early on its fall); the nfet only resets ri
*        to 0 in the next reset half period.
*   Keeper inverters: 0.42 um nfet and pfet: a 6 um pfet or a 3 um nfet overrides them by a ratio of
*        7 or more at every corner.
*   In exploratory runs at ss_125C_1v71 (variants of this cell behind the slicer, +-20 mV, not kept),
*        drivers of 4 / 2 um with input inverters of 0.42 / 1.2 um took q's fall 10 ps longer.
*   Junction areas (lane plan): one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
*   cw_q, cw_qb: estimated wire load inside the latch, 3 fF on q, 1 fF on qb.
*
* Measured (schematic; `python3 -m celsi.ngspice BENCH --header build/hdr/CORNER.spice`, signoff's corner
* header at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89)
*   benches/blocks/rx_sa_tb.spice (slicer input +-10 mV through 3.3 kohm, q loaded by des8's input
*   stage and 10 fF, q starting at 0), clk 50% -> q 50%:
*   corner  rise (cycles 1, 3)   fall (cycles 2, 4)   the first cell (NAND latch, dff_st d load)
*   tt      213, 207 ps          222, 222 ps          243 / 259 ps
*   ss      273, 267 ps          289, 289 ps          298 / 345 ps
*   ff      160, 157 ps          168, 168 ps          199 / 204 ps
*   Not met: at most 250 ps at ss with 10 mV at the slicer (273 ps rise, 289 ps fall). Of the fall at
*   ss, 113 ps is the slicer's decision (clk to xp at 50 %), 110 ps its two buffer inverters, 66 ps
*   rx_sr's input inverter and q's driver. The drawn front end's decision_time row (rx_fe.limits.toml:
*   350 ps, 10 mV around vref at the pad, the preamp's gain ahead) is a different measure.
*   In the front end, with the preamp's swing at the slicer, clk -> q is 144 .. 160 ps (tt),
*   187 .. 214 ps (ss) and 110 .. 121 ps (ff) (benches/blocks/rx_fe_tb.spice; the first cell
*   142 .. 162, 182 .. 220, 113 .. 122 ps).

.subckt rx_sr s r q qb vdd vss
* input inverters: si = not s, ri = not r (the active-high copies for the pull-downs)
xis_n si s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis_p si s vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir_n ri r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xir_p ri r vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* q's driver: pull-up from s, pull-down from ri
xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqn q ri vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* qb's driver: pull-up from r, pull-down from si
xbp qb r vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbn qb si vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* keeper: two minimum inverters, q -> qb and qb -> q (holds q while s and r are both high)
xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load
cw_q q vss 3f
* estimated wire load
cw_qb qb vss 1f
.ends rx_sr
