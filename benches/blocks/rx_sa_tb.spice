rx_sa bench: decision time for a small input, clock input capacitance, with its rx_sr load
* What it shows: clk 50% -> falling output 50% (the decision, at the buffered output port and at the
* regenerating node inside) for +vid and -vid, alternating on successive clock cycles, the losing side's
* lowest point (regenerating node and output port), the slicer's clock input charge and capacitance,
* and clk -> q of the rx_sr latch that the slicer drives (both edges). Input common mode is the preamp's contracted output common
* mode, VDD - 0.4 V, fed through 3.3 kohm (the preamp's load resistance, its output impedance).
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/rx_sa_tb.spice --header HEADER --out build/run/rx/sa_CORNER

*** include
.include header.spice
.include cells/rx_sa.spice
.include cells/rx_sr.spice
.include cells/dff_ms.spice
.include benches/loads/des8_input.spice

*** options
.options method=gear reltol=1e-4

*** parameters: differential input vid, common mode, clock edge, first clock rise
.param vid=10m cm={vdd-0.4} tr=40p t1=1n

*** supplies: the slicer on vdd_sa (its current is measured), the latch and loads on vdd_l
vsa vdd_sa 0 {vdd}
vl  vdd_l 0 {vdd}

*** inputs: +vid in cycles 1 and 3, -vid in cycles 2 and 4, switched mid-reset (clk low)
vinp inp_s 0 pwl(0 {cm+vid/2} 1.70n {cm+vid/2} 1.75n {cm-vid/2} 2.70n {cm-vid/2} 2.75n {cm+vid/2}
+ 3.70n {cm+vid/2} 3.75n {cm-vid/2})
vinn inn_s 0 pwl(0 {cm-vid/2} 1.70n {cm-vid/2} 1.75n {cm+vid/2} 2.70n {cm+vid/2} 2.75n {cm-vid/2}
+ 3.70n {cm-vid/2} 3.75n {cm+vid/2})
rinp inp_s inp 3.3k
rinn inn_s inn 3.3k

*** clock: 1 GHz, 50% duty, 40 ps edges, through 50 ohm; a 0 V ammeter into the clk pin
vclk clk_s 0 pulse(0 {vdd} {t1-tr/2} {tr} {tr} {0.5n-tr} 1n)
rclk clk_s clk_r 50
vic clk_r clk 0

*** DUT and its next stage: rx_sr (s = outn, r = outp), q loaded by des8's input stage (its input
* inverter and first flip-flop, benches/loads/des8_input.spice, clocked as des8 clocks its E register:
* ckp = the complement of the slicer's clock, ckn = the clock, each from a bench source through 50 ohm)
* and 10 fF standing for rx_fe's route from the latch to the deserialiser (its cw_q_e)
xdut inp inn clk outp outn vdd_sa 0 rx_sa
xsr outn outp q qb vdd_l 0 rx_sr
vclkb clkb_s 0 pulse({vdd} 0 {t1-tr/2} {tr} {tr} {0.5n-tr} 1n)
rclkb clkb_s clkb 50
vclkl clkl_s 0 pulse(0 {vdd} {t1-tr/2} {tr} {tr} {0.5n-tr} 1n)
rclkl clkl_s clkl 50
xld q clkb clkl se0 vdd_l 0 des8_input
cq q 0 10f

*** the latch starts at q = 0 (released at t = 0), so that cycle 1 (+vid) sets it: from a balanced
* operating point the latch may start at either level (at ff it started high, and cycle 1 made no rise)
.ic v(q)=0 v(qb)={vdd}

.control
tran 1p 5n

let vh = v(vdd_sa)[0]/2
* decisions: cycle 1 (+vid: outn falls), cycle 2 (-vid: outp falls), cycles 3 and 4 likewise
meas tran t_dec1 trig v(clk) val=$&vh rise=1 targ v(outn) val=$&vh fall=1 td=1n
meas tran t_dec2 trig v(clk) val=$&vh rise=2 targ v(outp) val=$&vh fall=1 td=2n
meas tran t_dec3 trig v(clk) val=$&vh rise=3 targ v(outn) val=$&vh fall=1 td=3n
meas tran t_dec4 trig v(clk) val=$&vh rise=4 targ v(outp) val=$&vh fall=1 td=4n
* the same at the regenerating nodes inside (xn falls when inp > inn)
meas tran t_x1 trig v(clk) val=$&vh rise=1 targ v(xdut.xn) val=$&vh fall=1 td=1n
meas tran t_x2 trig v(clk) val=$&vh rise=2 targ v(xdut.xp) val=$&vh fall=1 td=2n
* the losing side's lowest dip during each decision: output port (it must stay high) and regenerating node
meas tran outp_min1 min v(outp) from=1n to=1.5n
meas tran outn_min2 min v(outn) from=2n to=2.5n
meas tran xp_min1 min v(xdut.xp) from=1n to=1.5n
meas tran xn_min2 min v(xdut.xn) from=2n to=2.5n
* latch: clk -> q rises (cycle 1) and falls (cycle 2)
meas tran t_clk_q_rise trig v(clk) val=$&vh rise=1 targ v(q) val=$&vh rise=1 td=1n
meas tran t_clk_q_fall trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh fall=1 td=2n
meas tran t_clk_q_rise3 trig v(clk) val=$&vh rise=3 targ v(q) val=$&vh rise=1 td=3n
meas tran t_clk_q_fall4 trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh fall=1 td=4n
* clk pin: charge over one rising edge and the evaluation that follows, divided by vdd
meas tran q_clk integ i(vic) from=2.9n to=3.2n
let c_clk = q_clk / v(vdd_sa)[0]
echo "c_clk_f = $&c_clk"
* slicer supply current averaged over the four cycles (1 GHz)
meas tran i_sa_avg avg i(vsa) from=1n to=5n
.endc
.end
