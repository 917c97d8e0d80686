rx_fe bench: 2 Gb/s PRBS7 at the pad, both slicers and latches, decisions checked bit by bit
* What it shows: q_e (strobe-rise slicer) and q_o (strobe-fall slicer) against the bits sent,
* sampled as the deserialiser samples them (q_e at clk_o rising, q_o at clk_e rising), and the
* bits captured by des8's input stage (its input inverter and first flip-flop, benches/loads/des8_input.spice)
* clocked the same way; clk -> q 50% delays; supply currents
* of the front end and of rx_bias; the preamp's differential output swing in the front end.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/rx_fe_tb.spice --header HEADER --out build/run/rx/fe_CORNER
* Prints bit_errors (latch outputs) and flop_errors (captured bits) over 40 bits.

*** include
.include header.spice
.include cells/dff_ms.spice
.include benches/loads/des8_input.spice
.include cells/rx_bias.spice
.include cells/rx_preamp.spice
.include cells/rx_sa.spice
.include cells/rx_sr.spice
.include cells/rx_fe.spice

*** options
.options method=gear reltol=1e-4

*** parameters: pad levels (VTT +- 225 mV), clock edge, first bit start t0
.param vhi={vtt+0.225} vlo={vtt-0.225} tr=40p t0=2n

*** supplies: the DUT on vdd_fe, rx_bias on vdd_bias (both measured), other loads on vdd_b
vfe   vdd_fe 0 {vdd}
vbias vdd_bias 0 {vdd}
vb    vdd_b 0 {vdd}
vtts  vtt 0 {vtt}

*** bias: rx_bias with its real load, the DUT's preamp tail and eight more preamp tails
xbias nbias vdd_bias 0 rx_bias
xd1 vtt vtt nbias d1p d1n vdd_b 0 rx_preamp
xd2 vtt vtt nbias d2p d2n vdd_b 0 rx_preamp
xd3 vtt vtt nbias d3p d3n vdd_b 0 rx_preamp
xd4 vtt vtt nbias d4p d4n vdd_b 0 rx_preamp
xd5 vtt vtt nbias d5p d5n vdd_b 0 rx_preamp
xd6 vtt vtt nbias d6p d6n vdd_b 0 rx_preamp
xd7 vtt vtt nbias d7p d7n vdd_b 0 rx_preamp
xd8 vtt vtt nbias d8p d8n vdd_b 0 rx_preamp

*** pad: bench source (the Thevenin of the 300 ohm driver and 100 ohm termination) through
* 75 ohm onto the pad's capacitance; PRBS7 (x^7 + x^6 + 1, seed all ones), first 40 bits
* 1111111000000100000110000101000111100100, bit k from t0 + k*500 ps, 80 ps linear edges
vsrc src 0 pwl(
+ 0.000n {vhi} 5.460n {vhi} 5.540n {vlo} 8.460n {vlo} 8.540n {vhi} 8.960n {vhi} 9.040n {vlo}
+ 11.460n {vlo} 11.540n {vhi} 12.460n {vhi} 12.540n {vlo} 14.460n {vlo} 14.540n {vhi} 14.960n {vhi}
+ 15.040n {vlo} 15.460n {vlo} 15.540n {vhi} 15.960n {vhi} 16.040n {vlo} 17.460n {vlo} 17.540n {vhi}
+ 19.460n {vhi} 19.540n {vlo} 20.460n {vlo} 20.540n {vhi} 20.960n {vhi} 21.040n {vlo} )
rsrc src pad 75
* the pad's 120 fF as a kit MIM capacitor (2 fF/um2 over (w + 0.15) x (l + 0.15): w = l = 7.6 um);
* the project's ubump_pad, diodes included, made the gear integrator's step collapse at -40 C
* (about 25 iterations a time point on a quiet circuit), and the trapezoidal integrator stopped
* with "timestep too small" on a clock edge at 25 C
xcpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

*** vref: bench divider (vdd/2) through 1 kohm
rdv1 vdd_b vdiv 10k
rdv2 vdiv 0 10k
rvref vdiv vref 1k

*** clocks: complementary 1 GHz, 40 ps edges, through 50 ohm; clk_e rises mid-bit of even bits.
* clk_o is clk_e's pulse inverted, so that both share their breakpoints exactly (two pulses whose
* edge times differ by rounding stopped a run with "timestep too small"). Slicer O evaluates from
* t = 0: its outputs start from a decided state (.ic below), not from the balanced operating point.
vcke cke_s 0 pulse(0 {vdd} {t0+0.25n-tr/2} {tr} {tr} {0.5n-tr} 1n)
vcko cko_s 0 pulse({vdd} 0 {t0+0.25n-tr/2} {tr} {tr} {0.5n-tr} 1n)
rcke cke_s clk_e 50
rcko cko_s clk_o 50

*** DUT
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xdut.pa_p) and v(xdut.pa_n) name them
xdut pad vref clk_e clk_o nbias q_e q_o xdut.pa_p xdut.pa_n vdd_fe 0 rx_fe

*** load: des8's input stage on each latch output (its input inverter and the first flip-flop of the
* register, which holds the complement of the bit), clocked on the edges des8 samples on: q_e on clk_o
* rising (ckp = clk_o, ckn = clk_e), q_o on clk_e rising (des8 makes its phases with its own buffers;
* these take the bench clocks directly)
xff_e q_e clk_o clk_e ff_e vdd_b 0 des8_input
xff_o q_o clk_e clk_o ff_o vdd_b 0 des8_input

*** initial state of the two latches and of slicer O (released at t = 0; breaks the balanced op)
.ic v(q_e)=0 v(q_o)=0 v(xdut.xsa_o.xp)={vdd} v(xdut.xsa_o.xn)=0

.control
tran 1p 22.8n
let vh = v(vdd_fe)[0]/2
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let t0 = 2e-9
let m = 0
let errs = 0
let ferrs = 0
let dmax_e = 0
let dmax_o = 0
while m < 20
  let ke = 2*m
  let ko = 2*m + 1
  let te = t0 + 0.75e-9 + m*1e-9
  let to = t0 + 1.25e-9 + m*1e-9
  let tfe = te + 0.45e-9
  let tfo = to + 0.45e-9
  meas tran q_e_v find v(q_e) at=$&te
  meas tran q_o_v find v(q_o) at=$&to
  meas tran ff_e_v find v(ff_e) at=$&tfe
  meas tran ff_o_v find v(ff_o) at=$&tfo
  let we = bits[ke]
  let wo = bits[ko]
  let got_e = q_e_v gt vh
  let got_o = q_o_v gt vh
  let got_fe = ff_e_v lt vh
  let got_fo = ff_o_v lt vh
  if got_e ne we
    let errs = errs + 1
    echo "error: q_e bit $&ke"
  end
  if got_o ne wo
    let errs = errs + 1
    echo "error: q_o bit $&ko"
  end
  if got_fe ne we
    let ferrs = ferrs + 1
    echo "flop error: bit $&ke"
  end
  if got_fo ne wo
    let ferrs = ferrs + 1
    echo "flop error: bit $&ko"
  end
  let m = m + 1
end
echo "bit_errors = $&errs of 40"
echo "flop_errors = $&ferrs of 40"
* clk -> q 50%: q_e falls after bit 8's clk_e edge (t0 + 4.25 ns), rises after bit 20's
* (t0 + 10.25 ns); q_o falls after bit 7's clk_o edge (t0 + 3.75 ns), rises after bit 13's (t0 + 6.75 ns)
meas tran d_qe_rise trig v(clk_e) val=$&vh rise=11 targ v(q_e) val=$&vh rise=1 td=12.1n
meas tran d_qe_fall trig v(clk_e) val=$&vh rise=5 targ v(q_e) val=$&vh fall=1 td=6.1n
meas tran d_qo_fall trig v(clk_o) val=$&vh rise=4 td=2.1n targ v(q_o) val=$&vh fall=1 td=5.6n
meas tran d_qo_rise trig v(clk_o) val=$&vh rise=7 td=2.1n targ v(q_o) val=$&vh rise=1 td=8.6n
* preamp differential output inside the front end
let vpa = v(xdut.pa_p) - v(xdut.pa_n)
meas tran vpa_max max vpa from=4n to=22.5n
meas tran vpa_min min vpa from=4n to=22.5n
meas tran pa_cm avg v(xdut.pa_p) from=4n to=22n
* supply currents over 20 whole strobe periods (2.5 ns .. 22.5 ns)
meas tran i_fe_avg avg i(vfe) from=2.5n to=22.5n
meas tran i_bias_avg avg i(vbias) from=2.5n to=22.5n
.endc
.end
