* rx_sa: StrongARM slicer (clocked comparator), resets while clk is low
*
* Function
*   While clk is low, both outputs are reset to vdd. On clk rising the slicer compares inp with inn
*   and one output falls: outn falls when inp > inn (outp stays high), outp falls when inp < inn.
*   The decision holds until clk falls. The outputs drive rx_sr directly (s = outn, r = outp).
*
* Topology (StrongARM latch)
*   xm0: clocked tail nfet (gate clk) from node ts to vss.
*   xm1 (gate inp) from ts to sn, xm2 (gate inn) from ts to sp: input pair.
*   xm3 (gate outp) from sn to outn, xm4 (gate outn) from sp to outp: cross-coupled nfets.
*   xm5 (gate outp) and xm6 (gate outn): cross-coupled pfets from vdd to outn and outp.
*   xm7, xm8 (gate clk): reset pfets on outn and outp; xm9, xm10 (gate clk): on sn and sp, so that
*   no charge of the last decision is left on the internal nodes (no memory from cycle to cycle).
*   When inp > inn, xm1 discharges sn first, xm3 then pulls outn down first, and the cross-coupled
*   pair regenerates: outn to 0, outp back to vdd.
*
* Ports (order of the block list): inp inn clk outp outn vdd vss
*   inp, inn  from rx_preamp's outp and outn, common mode about VDD - 0.4 V (1.28 .. 1.47 V).
*   clk       1 GHz, 50% duty, from the byte-wide clock buffer; input about 9 fF (budget 15 fF).
*   outp, outn  to rx_sr; each carries the estimated wire load cw_<net>.
*   vdd       1.71 .. 1.89 V; vss ground. nfet bodies on vss, pfet bodies on vdd.
*
* Currents and node voltages: no static current. Reset: outp = outn = sn = sp = vdd, ts at about
*   VDD - 0.4 - Vt. Average supply current at 1 GHz with a 10 mV input: 70 uA (tt), 70 uA (ss),
*   72 uA (ff) (benches/blocks/rx_sa_tb.spice).
*
* Sizes and the reason for each (hand figures; the bench measures the real ones)
*   xm1, xm2: nfet_01v8, w = 4 um, l = 0.15 um. The input common mode (1.28 V or more) leaves
*        Vgs - Vt of about 0.8 V at the start of evaluation, so a standard-Vt pair is fast enough.
*        Offset: sigma(dVth) = sqrt(2) * 3.356 mV*um * (0.064/l + 0.992) * (0.245/w + 0.965)
*        / sqrt(w*l) = sqrt(2)*3.356*1.419*1.026/0.775 = 8.9 mV at the slicer's input, 1.9 mV at the
*        pad after the preamp's gain of 4.7 (the kit's length and width factors, tt_mm section).
*        Load on the preamp: about 6 fF an input, 12 fF a side for the two slicers of an rx_fe
*        (budget 20 fF a side).
*   xm0: nfet_01v8, w = 4 um, l = 0.15 um: as wide as one input device, so that the tail does not
*        limit the first phase's discharge; with the four reset pfets it sets the clock load.
*   xm3, xm4: nfet_01v8, w = 2 um; xm5, xm6: pfet_01v8, w = 2 um (l = 0.15 um): regeneration time
*        constant C/gm with C about 10 fF an output node (own drains, rx_sr input, wire).
*   xm7, xm8: pfet_01v8, w = 1 um; xm9, xm10: w = 0.5 um (l = 0.15 um): reset of about 10 fF and
*        5 fF in well under the 500 ps reset half period (R about 4 kohm*um / w).
*   Clock load: xm0 (4 um) + reset pfets (3 um in all) at L = 0.15 um: about 9 fF; measured as the
*        charge into clk over one rising edge and its evaluation, divided by vdd: 8.9 fF (tt),
*        8.9 fF (ss), 9.1 fF (ff).
*   Junction areas (lane plan): one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
*   cw_outp, cw_outn: estimated wire load of the route to rx_sr, 2 fF each.
*
* Measured (benches/blocks/rx_sa_tb.spice: +-10 mV differential at VDD - 0.4 V common mode,
* through 3.3 kohm, rx_sr and a dff_st d input (des8's) plus 10 fF on q, q starting at 0; four cycles)
*   corner  clk 50% -> falling output 50%   losing output's lowest point   clk -> q (rise / fall)
*   tt       96 .. 97 ps                    0.96 V                         243 / 259 ps
*   ss      140 .. 144 ps                   0.96 V                         298 / 345 ps
*   ff       64 .. 66 ps                    0.93 V                         199 / 204 ps
*   The losing output dips to about half of vdd before it is pulled back; rx_sr's inputs see the
*   dip on both sides (it sets nothing in the runs above: the latch changes only on the winner).

.subckt rx_sa inp inn clk outp outn vdd vss
* clocked tail
xm0 ts clk vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair
xm1 sn inp ts vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 sp inn ts vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross-coupled nfets (regeneration)
xm3 xn xp sn vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 xp xn sp vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled pfets (regeneration, restore of the losing node)
xm5 xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset pfets: regenerating nodes and the pair's drains
xm7 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm9 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equalisers, on while clk is low: xn to xp and sn to sp (no memory of the last decision)
xm11 xn clk xp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 sn clk sp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffer, side n: bn = not xn (skewed: switches at about 0.9 V), outn = not bn
xb1n bn xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p bn xn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n outn bn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xb2p outn bn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* output buffer, side p: bp = not xp, outp = not bp
xc1n bp xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p bp xp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2n outp bp vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc2p outp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* estimated wire load
cw_xn xn vss 1f
* estimated wire load
cw_xp xp vss 1f
* estimated wire load
cw_outp outp vss 2f
* estimated wire load
cw_outn outn vss 2f
.ends rx_sa
