sa_aperture: each slicer's decision instant after its clock's 50 % point, in rx_fe
* What it runs: rx_fe (rx_preamp, both rx_sa, both rx_sr) biased by rx_bias, vref at vdd/2 from a
*   divider through 1 kohm, the pad behind 75 ohm on a 120 fF kit MIM capacitor (as sa_offset),
*   driven from a stiff vdd/2 plus a step of vref - 100 mV to vref + 100 mV (50 ps edge) at t_e and back at t_o. clk_e's 50 %
*   points are at 0.3, 1.3 and 2.3 ns, clk_o's at 0.8, 1.8 and 2.8 ns (40 ps edges behind 50 ohm).
*   Slicer E's decision at 1.3 ns is 1 if the step came before its decision instant; slicer O's at
*   2.8 ns is 0 if the step back came before its own. Bisection on t_e in [0.9, 1.6] ns and on t_o in
*   [2.4, 3.1] ns over 11 runs (0.34 ps), then one run at the found steps: the decision instant is
*   where the preamp's differential output crosses 0 V on that run, and the aperture is that time
*   less the clock's 50 % crossing.
* Prints sa_aperture_e_s and sa_aperture_o_s.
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
vpdiv pdiv 0 {vdd/2}
vstep pstep pdiv pwl(0 -0.1 1.2n -0.1 1.25n 0.1 2.7n 0.1 2.75n -0.1)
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
let lo_e = 0.9e-9
let hi_e = 1.6e-9
let lo_o = 2.4e-9
let hi_o = 3.1e-9
let k = 0
while k < 12
  let mid_e = (lo_e + hi_e)/2
  let mid_o = (lo_o + hi_o)/2
  let e0 = mid_e - 25e-12
  let e1 = mid_e + 25e-12
  let o0 = mid_o - 25e-12
  let o1 = mid_o + 25e-12
  alter @vstep[pwl] = [ 0 -0.1 $&e0 -0.1 $&e1 0.1 $&o0 0.1 $&o1 -0.1 4e-9 -0.1 ]
  tran 1p 3.3n 0 5p
  if k = 11
    let vh = v(vdd_fe)[0]/2
    let vd = v(xdut.pa_p) - v(xdut.pa_n)
    meas tran tce when v(clk_e)=vh rise=2
    meas tran tco when v(clk_o)=vh rise=3
    meas tran tde when vd=0 rise=1 td=0.8n
    meas tran tdo when vd=0 fall=1 td=2.3n
    let ap_e = tde - tce
    let ap_o = tdo - tco
    echo "sa_aperture_e_s = $&ap_e"
    echo "sa_aperture_o_s = $&ap_o"
    echo "sa_step_e_s = $&mid_e"
    echo "sa_step_o_s = $&mid_o"
  end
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
    let lo_e = mid_e
  else
    let hi_e = mid_e
  end
  if $dec_o eq 0
    let lo_o = mid_o
  else
    let hi_o = mid_o
  end
  let k = k + 1
end
quit
.endc
.end
