sa_offset: systematic input offset of each slicer path of rx_fe (pad - vref at which its decision flips)
* The procedure of benches/blocks/rx_fe_offset.spice (bisection over 12 transient runs in one
* session, +-40 mV start, 0.02 mV resolution), on the cells netlist of the run: the pad holds
* vref + vin_e until 1.5 ns and vref + vin_o after it; clk_e decides at 0.3 and 1.3 ns, clk_o at
* 0.8, 1.8 and 2.8 ns; q_e is read at 1.75 ns and q_o at 3.25 ns. With the corner's models and no
* mismatch the figure is the systematic offset. The pad's 120 fF is a kit MIM capacitor, for the
* reason that deck gives (the diodes' junction model stalls the gear integrator at -40 C).
* Prints sa_offset_e_v and sa_offset_o_v (signed, referred to the pad).
.include header.spice
.include cells.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)
.options method=gear reltol=1e-4
.param tr=40p
vfe   vdd_fe 0 {vdd}
vb    vdd_b 0 {vdd}
xbias nbias vdd_b 0 rx_bias
rdv1 vdd_b vdiv 10k
rdv2 vdiv 0 10k
rvref vdiv vref 1k
rdp1 vdd_b pdiv 10k
rdp2 pdiv 0 10k
vstep pstep pdiv pwl(0 0 1.5n 0 1.52n 0)
rsrc pstep pad 75
xcpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
vcke cke_s 0 pulse(0 {vdd} {0.3n-tr/2} {tr} {tr} {0.5n-tr} 1n)
vcko cko_s 0 pulse(0 {vdd} {0.8n-tr/2} {tr} {tr} {0.5n-tr} 1n)
rcke cke_s clk_e 50
rcko cko_s clk_o 50
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xdut.pa_p) and v(xdut.pa_n) name them
xdut pad vref clk_e clk_o nbias q_e q_o xdut.pa_p xdut.pa_n vdd_fe 0 rx_fe
.ic v(q_e)=0 v(q_o)=0

.control
set num_threads=1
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
let off_e = (lo_e + hi_e)/2
let off_o = (lo_o + hi_o)/2
echo "sa_offset_e_v = $&off_e"
echo "sa_offset_o_v = $&off_o"
quit
.endc
.end
