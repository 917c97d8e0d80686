* dff_ms: positive-edge D flip-flop on two shared clock phases, static master-slave (CELSI, SKY130, ngspice)
*
* Function
*   q takes the value of d at each rising edge of ckp (ckn falling) and holds it until the next one,
*   however long the clocks stay still: every internal node is driven, by its transmission gate from d
*   or from the master, or by its latch's clocked feedback, in both clock levels. Non-inverting. No
*   reset. The flip-flop of des8 (20 a bit), whose strobe clocks stop whenever the strobe does: clk_e
*   and clk_o are complementary, so a stopped strobe parks one register on a low clock and the other on
*   a high one. It is benches/loads/dff_st.spice's core without dff_st's four clock inverters, its input
*   inverter and its output inverter (24 -> 16 MOSFETs): the clock phases come from a buffer shared by
*   a register (des8 makes them), d must be a static CMOS output (another dff_ms q or an inverter) and
*   q is the slave inverter itself. The dynamic cells/dff_tspc.spice lost stored bits while its clock
*   stood still (failure note dff_tspc-stopped-clock).
*
* Topology (transmission-gate master-slave with clocked feedback, 16 MOSFETs)
*   master latch, transparent while ckp is low (ckn high): TG1 (nfet on ckn, pfet on ckp) passes d
*                 to m; mn = not m (xm1); while ckp is high a clocked inverter (xfm*) drives m = not mn
*   slave latch, transparent while ckp is high: TG2 (nfet on ckp, pfet on ckn) passes mn to s;
*                 q = not s (xs1); while ckp is low a clocked inverter (xfs*) drives s = not q
*   q = not s = mn = not m = ... = d. Each clocked feedback inverter is off while its latch is
*   transparent, so no device fights a transmission gate's write (no ratio to hold at any corner).
*
* Ports (in order): d ckp ckn q vdd vss
*   d     in   CMOS data from a static output; TG1's source (nfet 0.42, pfet 0.64 um) and, while the
*              master is transparent, node m: 3.6 .. 3.9 fF (charge over one edge through 5 kohm,
*              dff_ms_tb). Not a gate: a floating or dynamic driver would share charge with m.
*   ckp   in   clock phase, rising edge active; gates of xt1p, xt2n, xfm2n, xfs2p: nfet 1.06 um, pfet
*              1.06 um (about 2.8 fF at 1.3 fF/um)
*   ckn   in   its complement; gates of xt1n, xt2p, xfm2p, xfs2n: nfet 0.84 um, pfet 1.68 um (about
*              3.3 fF). ckp and ckn must be complementary when the clock stops: with both at one level
*              both latches would be half open and neither feedback on.
*   q     out  CMOS, static; xs1 (0.64 / 1.26 um) drives the flip-flop's own feedback gates (0.84 um)
*              and up to two dff_ms d inputs with 2 fF of wire, or one inverter input (des8's dout
*              stage, 2.25 um of gate)
*   vdd vss    1.8 V +-5% (1.71 .. 1.89 V); nfet bodies on vss, pfet bodies on vdd
*
* Node voltages: every node is full-swing CMOS (0 or vdd) in both clock levels; no bias node.
* Branch currents: no static path (each inverter's devices share an input; each clocked inverter has
*   its clock devices in series with its data devices). Dynamic: the latches and q when the data
*   changes, and the clock gates (charged by the shared buffer, counted there). Measured (dff_ms_tb,
*   1 GHz clock, PRBS data, q on two dff_ms d inputs): 7.7 / 7.8 / 7.7 uA (tt / ss / ff) in the
*   flip-flop; the two phase buffers with the twelve flip-flops' clock gates of des8 draw 263 / 256 /
*   273 uA, 22 / 21 / 23 uA a flip-flop (dff_st with its own clock: 29.1 / 28.5 / 30.1 uA).
*
* Sizes (dff_st's core, kept: its figures held at every corner; L = 0.15 um everywhere; one finger
*   each; ad = as = 0.29*W, pd = ps = 2*(W + 0.29))
*   Current per um at |Vgs| = |Vds| = vdd (dc check of the kit models): nfet 477 / 318 / 661 uA,
*   pfet 183 / 154 / 204 uA (tt / ss / ff); nfet : pfet about 2.6 : 1 at tt.
*   - TG1 0.42 / 0.64 um: drives m (xm1's 1.26 um of gate and the drains, about 2.5 fF) from d;
*     sets the setup time. TG2 0.64 / 1.26 um: drives s (xs1's 1.9 um and the feedback drains,
*     about 4 fF) from xm1 and sets most of the clock-to-q.
*   - xm1 0.42 / 0.84 um: small, for TG1's load.
*   - xs1 0.64 / 1.26 um: now the output, into up to two d inputs (3.6 .. 3.9 fF each while their
*     masters are transparent) and 2 fF of wire: R_p ~ 0.75 * 1.71 V / (1.26 um * 154 uA/um)
*     ~ 6.6 kohm, about 60 ps into 13 fF at ss; measured clock-to-q from the phase cp below.
*   - Feedback inverters 0.42 um, all four devices: they only hold a node while its TG is off.
*
* Figures (deck benches/blocks/dff_ms_tb.spice, schematic, run at each corner as
*   python3 -m celsi.ngspice benches/blocks/dff_ms_tb.spice --header HEADER: clk and its complement clkb
*   at 1 GHz with 40 ps edges behind 50 ohm, each through des8's four-inverter phase buffer, the phase
*   nets loaded as des8's; 40 bits on d (0, then 39 of PRBS7) behind 5 kohm; q into nx (same phases)
*   and nr (opposite phases), as des8's se0 into se1 and re0; times from the clk pin, 50 % points;
*   setup and hold by bisection on d's offset from the clk pin, to 6 ps)
*                                      tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
*   bits taken wrongly, 1 GHz (DUT,        0 of 114       0 of 114       0 of 114
*     nx, nr)
*   clk pin -> phase cp (50 %)             233            301            180       ps
*   cp rise / fall (10-90 %)              74 / 62        92 / 86        62 / 49    ps
*   clock-to-q rise / fall, from clk pin  326 / 319      425 / 421      255 / 251  ps
*     (of which the flip-flop, from cp)   93 / 86        124 / 120      75 / 71    ps
*   setup / hold, 40 ps clock edges     -127 / 166     -168 / 219     -104 / 125   ps
*   setup / hold, 200 ps clock edges    -162 / 201     -203 / 254     -133 / 154   ps
*     (a negative setup: d may change that long after the clk pin's edge; the aperture,
*     setup + hold, is 39 / 51 / 21 ps and 39 / 51 / 21 ps)
*   largest move of q / of s on an      17 / 81        34 / 77        11 / 85     mV
*     edge that keeps q
*   errors: 300 ps edges at 1 GHz;           0              0              0
*           1 ns edges at 250 MHz;           0              0              0
*           100 ns period (50 ns phases)     0              0              0
*   race limit: clkb late / early       241 / 341      291 / 297      156 / 378   ps
*     against clk (phases overlapping
*     by about that), no error in DUT,
*     nx or nr
*   stopped clock, 10 us (clk low: 0, 1;  held 4 of 4    held 4 of 4    held 4 of 4
*     high: 0, 1), largest move of q     0.018          0.051          0.013     mV
*   clk pin, charge over one edge        1.80           1.82           1.81      fF
*   With clkb late the first error is in nx at tt and ff (the DUT's new bit through nx's master
*   before it closes: a race), in nr at ss; with clkb early it is in nr (its half-period path) and
*   then in all three. The strobe's skew at des8's pins is a few ps
*   (cells/clk_buf.spice). Against dff_st (its own header, same kind of deck; its times from its
*   own clk pin, through two inverters): this flip-flop's share of the clock path is now des8's
*   buffer, so only the flip-flop's own clock-to-q compares: 93 / 86 ps from cp at tt against
*   dff_st's 176 / 179 ps (3 fF, from its clk pin, including its two clock inverters and its output
*   inverter); stopped-clock hold as dff_st's.
*   What des8 needs from it: the registers' and the word-load windows in cells/des8.spice,
*   benches/blocks/des_words.spice, des_start.spice and des_margin.spice.
*
.subckt dff_ms d ckp ckn q vdd vss
* master, transparent while ckp is low: m = d through TG1, mn = not m; clocked feedback mn -> m while ckp is high
xt1n m ckn d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p m ckp d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm1n mn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p mn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfm1p fmp mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm2p m ckn fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm2n m ckp fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm1n fmn mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while ckp is high: s = mn through TG2, q = not s; clocked feedback q -> s while ckp is low
xt2n s ckp mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xt2p s ckn mn vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs1n q s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs1p q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfs1p fsp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2p s ckp fsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2n s ckn fsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs1n fsn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dff_ms
