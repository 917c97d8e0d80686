sa_aperture: each slicer's impulse sensitivity in rx_fe and its centroid after the clock's 50 % point
* What it runs: rx_fe (extracted where signoff's cells.spice holds it so; its schematic under
*   --schematic) with the lane's own clock edges: a bench 1 GHz strobe (40 ps edges behind 50 ohm,
*   standing for stb_buf's output) into the real stb_trim at code 16 (t4 high; setting 0), then the
*   real clk_buf, loaded as in the lane (benches/decide.spice): this rx_fe's two slicers, the byte's
*   other clock inputs (benches/loads/byte_clock_load.spice) and the other seven drawn front ends'
*   clock wiring (92 fF a side). q_e and q_o drive des8's input stage and 10 fF of route.
* The slicers' input: rx_fe's inner nets pa_p and pa_n (the preamp's outputs, which the slicers' input
*   gates sit on) are forced through 1 ohm from bench sources at the preamp's own operating-point common
*   mode, plus pin_v and the pulses of sa_aperture_pulses.spice (celsi.aperture.sources_text, written
*   by celsi.blockruns into the run's folder): pa_p - pa_n = pin_v + pe(t) + po(t). The preamp itself
*   stays in the cell (pad and vref at vdd/2); its output current goes into the sources. rx_fe brings
*   pa_p and pa_n out as its ports pre_p and pre_n: the instance line names those nodes xdut.pa_p and
*   xdut.pa_n.
* First pass: an operating point with the forcing open (1e12 ohm) gives the preamp's common mode, and a
*   short transient the clocks' rises that anchor the pulses: t_e, clk_e's second rise, and t_o,
*   clk_o's first rise after it. Then the forcing closes and the main transient (largest step 2 ps,
*   celsi.aperture's doc says why) runs the cycles of celsi.aperture.schedule(part): celsi.blockruns
*   runs this deck as the block runs sa_aperture_0 and sa_aperture_1 side by side, each with its own
*   pulses (every other offset).
* sa_aperture_probes.spice (celsi.aperture.probes_text, written beside it) copies each slicer's inner
*   nets xp and xn (Magic's flat names where rx_fe is extracted, the schematic's hierarchy else) onto
*   the bench nodes sa_xp_e sa_xn_e sa_xp_o sa_xn_o (unloaded behavioural sources).
* Writes sa_aperture.dat (clk_e, clk_o at rx_fe's pins, each slicer's xp and xn) and prints
*   sa_anchor_e_s, sa_anchor_o_s, sa_cm_v, sa_part; celsi.aperture reads them (the lag of each slicer).
* Figures (lag = impulse-sensitivity centroid after the clock's 50 % point at rx_fe's pin; readout = where
*   (xp + xn) / 2 falls through vdd / 2, after that point), rx_fe extracted, both parts:
*   corner          lag E (ps)  lag O (ps)  readout (ps)  a part's run (one thread)
*   tt_025C_1v80      41.65       41.93        124.5       2 min 13 s (signoff sim ... blocks --corner tt_025C_1v80)
*   ss_125C_1v71      59.99       60.84        197.0       2 min 9 s .. 2 min 22 s (by hand, see below)
*   ff_n40C_1v89      29.17       29.02         83.7       2 min 42 s .. 2 min 43 s (by hand)
*   At ss and ff the two parts ran by hand in a folder each with signoff's cells.spice of the tt blocks
*   run and a header.spice written for the corner as signoff writes tt's (its corner files, .temp, vdd,
*   vtt), not from signoff's own runs at those corners. On the same tt netlist with 2 mV pulses and a
*   5 ps largest step the lags read 39.7 / 43.1 ps, and ff failed the baseline check (0.86 mV spread
*   against 4.7 mV of pulse response): hence 5 mV and 2 ps. With 2.5 mV pulses (2 ps, the same tt
*   netlist, by hand) the lags read 41.71 / 41.99 ps, 0.06 ps from 5 mV's: the read is linear. On rx_fe's
*   schematic (the same tt run by hand with cells/rx_fe.spice in the extracted cell's place) 27.14 /
*   27.15 ps, each pulse there moving the imbalance by up to 73 % of its 41 mV baseline.
.include header.spice
.include cells.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)
.include cells/rx_sa.spice
.include benches/loads/des8_clocks.spice
.include benches/loads/byte_clock_load.spice
.include benches/loads/des8_input.spice
.include sa_aperture_pulses.spice
.include sa_aperture_probes.spice
.options method=gear reltol=1e-4
.param rf=1e12 vcm=0.9 trs=40p t_e=2n t_o=2.5n
vfe   vdd_fe 0 {vdd}
vb    vdd_b 0 {vdd}
vc    vdd_c 0 {vdd}
xbias nbias vdd_b 0 rx_bias
vpad pad 0 {vdd/2}
vvref vref 0 {vdd/2}

*** clocks: the strobe into stb_trim at code 16 (t4 high), setting 0, then clk_buf and the byte's load
vstb stb_s 0 pulse(0 {vdd} {0.5n-trs/2} {trs} {trs} {0.5n-trs} 1n)
rstb stb_s stb 50
xtrim stb 0 0 0 0 vdd_c stbd 0 0 vdd_c 0 stb_trim
xclk stbd clk_e clk_o vdd_c 0 clk_buf
xbyte clk_e clk_o vdd_c 0 byte_clock_load
cw_fe_clk_e clk_e 0 92f
cw_fe_clk_o clk_o 0 92f

*** DUT
* rx_fe's preamp outputs pre_p, pre_n carry the names of those outputs inside the cell (pa_p, pa_n), so
* that xdut.pa_p and xdut.pa_n name them: the forcing below lands on them
xdut pad vref clk_e clk_o nbias q_e q_o xdut.pa_p xdut.pa_n vdd_fe 0 rx_fe
cw_q_e_route q_e 0 10f
cw_q_o_route q_o 0 10f
xff_e q_e clk_o clk_e ff_e vdd_b 0 des8_input
xff_o q_o clk_e clk_o ff_o vdd_b 0 des8_input

*** the slicers' input, forced: common mode vcm, difference pin_v + pe + po
bfp fp 0 v={vcm} + 0.5*({pin_v} + v(pe) + v(po))
bfn fn 0 v={vcm} - 0.5*({pin_v} + v(pe) + v(po))
rfp fp xdut.pa_p {rf}
rfn fn xdut.pa_n {rf}
.ic v(q_e)=0 v(q_o)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm = (v(xdut.pa_p) + v(xdut.pa_n))/2
echo "sa_cm_v = $&cm"
* the part that sa_aperture_pulses.spice is of (its .csparam)
echo "sa_part = $&sa_part"
set cm_s = "$&cm"
alterparam vcm = $cm_s
reset
tran 1p 3.1n 0 5p
let vh = v(vdd_c)[0]/2
meas tran te when v(clk_e)=$&vh rise=2
meas tran to_all when v(clk_o)=$&vh rise=1 from=$&te
echo "sa_anchor_e_s = $&te"
echo "sa_anchor_o_s = $&to_all"
set te_s = "$&te"
set to_s = "$&to_all"
* celsi.aperture.RUN_S: a part's cycles and 1.3 ns
let tend = te + 13.3e-9
set tend_s = "$&tend"
destroy all
alterparam t_e = $te_s
alterparam t_o = $to_s
alterparam rf = 1
reset
tran 1p $tend_s 0 2p
wrdata sa_aperture.dat v(clk_e) v(clk_o) v(sa_xp_e) v(sa_xn_e) v(sa_xp_o) v(sa_xn_o)
.endc
.end
