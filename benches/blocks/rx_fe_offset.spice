rx_fe offset bench: input offset of each slicer path (pad - vref at which its decision flips)
* What it shows: for slicer E (clk_e) and slicer O (clk_o) of one rx_fe, the differential DC input
* pad - vref at which the latched decision flips, found by bisection over transient runs inside
* one ngspice session (the circuit, and with it any mismatch draw, stays the same for every run).
* With the kit's tt section the figure is the systematic offset; with a header that loads tt_mm
* and sets .option seed=N, it is one mismatch sample.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/rx_fe_offset.spice --header HEADER --out build/run/rx/off_CORNER
* Prints offset_e_mv and offset_o_mv (signed) and their magnitudes.
*
* Procedure of one run: the pad holds vref + vin_e until 1.5 ns and vref + vin_o after it; clk_e
* decides at 0.3 ns and 1.3 ns, clk_o at 0.8 ns, 1.8 ns and 2.8 ns (1.3 ns after the step, more
* than 8 preamp time constants); q_e is read at 1.75 ns (the 1.3 ns decision) and q_o at 3.25 ns
* (the 2.8 ns decision). Each of the 12 runs halves both search intervals, which start at
* +-40 mV: resolution 80 mV / 2^12 = 0.02 mV.

*** include
.include header.spice
.include cells/rx_bias.spice
.include cells/rx_preamp.spice
.include cells/rx_sa.spice
.include cells/rx_sr.spice
.include cells/rx_fe.spice

*** options
.options method=gear reltol=1e-4

*** parameters: clock edge
.param tr=40p

*** supplies
vfe   vdd_fe 0 {vdd}
vb    vdd_b 0 {vdd}

*** bias: rx_bias and this preamp's tail (the DC offset does not depend on the other tails)
xbias nbias vdd_b 0 rx_bias

*** vref: bench divider (vdd/2) through 1 kohm
rdv1 vdd_b vdiv 10k
rdv2 vdiv 0 10k
rvref vdiv vref 1k

*** pad: vdd/2 from a divider like vref's, plus the step source vstep (vin_e, then vin_o),
* through 75 ohm onto the pad's capacitance; vin_e and vin_o are the sources' pwl levels, set by alter
rdp1 vdd_b pdiv 10k
rdp2 pdiv 0 10k
vstep pstep pdiv pwl(0 0 1.5n 0 1.52n 0)
rsrc pstep pad 75
* the pad's 120 fF as a kit MIM capacitor (2 fF/um2 over (w + 0.15) x (l + 0.15): w = l = 7.6 um);
* the project's ubump_pad, diodes included, made the gear integrator's step collapse at -40 C
* (about 25 iterations a time point on a quiet circuit), and the trapezoidal integrator stopped
* with "timestep too small" on a clock edge at 25 C
xcpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

*** clocks: 1 GHz, 40 ps edges, through 50 ohm; clk_e rises at 0.3 ns, clk_o at 0.8 ns
vcke cke_s 0 pulse(0 {vdd} {0.3n-tr/2} {tr} {tr} {0.5n-tr} 1n)
vcko cko_s 0 pulse(0 {vdd} {0.8n-tr/2} {tr} {tr} {0.5n-tr} 1n)
rcke cke_s clk_e 50
rcko cko_s clk_o 50

*** DUT
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xdut.pa_p) and v(xdut.pa_n) name them
xdut pad vref clk_e clk_o nbias q_e q_o xdut.pa_p xdut.pa_n vdd_fe 0 rx_fe

*** latches start at q = 0 (released at t = 0)
.ic v(q_e)=0 v(q_o)=0

.control
let lo_e = -0.04
let hi_e = 0.04
let lo_o = -0.04
let hi_o = 0.04
let k = 0
while k < 12
  let mid_e = (lo_e + hi_e)/2
  let mid_o = (lo_o + hi_o)/2
  alter @vstep[pwl] = [ 0 $&mid_e 1.5e-9 $&mid_e 1.52e-9 $&mid_o 4e-9 $&mid_o ]
  tran 2p 3.3n
  let vh = v(vdd_fe)[0]/2
  meas tran qe_end find v(q_e) at=1.75n
  meas tran qo_end find v(q_o) at=3.25n
  if qe_end gt vh
    set dec_e = 1
  else
    set dec_e = 0
  end
  if qo_end gt vh
    set dec_o = 1
  else
    set dec_o = 0
  end
  destroy all
  if $dec_e eq 1
    let hi_e = mid_e
  else
    let lo_e = mid_e
  end
  if $dec_o eq 1
    let hi_o = mid_o
  else
    let lo_o = mid_o
  end
  let k = k + 1
end
let offset_e_mv = 1000*(lo_e + hi_e)/2
let offset_o_mv = 1000*(lo_o + hi_o)/2
let abs_e = abs(offset_e_mv)
let abs_o = abs(offset_o_mv)
echo "offset_e_mv = $&offset_e_mv"
echo "offset_o_mv = $&offset_o_mv"
echo "abs_offset_e_mv = $&abs_e"
echo "abs_offset_o_mv = $&abs_o"
.endc
.end
