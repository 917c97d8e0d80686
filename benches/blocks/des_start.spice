des_div start-up bench: the word clock under the logic's reset, its release, and a supply ramp
* ---- include ------------------------------------------------------------------------------------
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/dff_ms.spice
.include cells/des8.spice
.include cells/des_div.spice
.include cells/dff_msr.spice

* ---- parameters -----------------------------------------------------------------------------------
* trel: instant of rst's fall (50 % point, 50 ps edges); clk_e's 50 % rising points are at 2.02 ns + k ns.
* Runs 1..5: vdd steady, rst released at trel = 5.1, 5.3, 5.5, 5.7, 5.9 ns (across one strobe period);
*   wclk must stay low while rst is high and rise first after the 4th clk_e edge after the release
*   (edge k = 3, 4, 5, ...: T_k is the first clk_e edge after trel + the synchroniser's recovery).
* Run 6: vdd ramps from 0 over tramp = 10 ns with the clocks running and rst high until trel = 15.1 ns.
* Run 7: vdd steady, rst released at 5.1 ns and raised again at 20.1 ns: wclk must fall and stay low.
.param trel=5.1n vstart={vdd} tramp=10n tre=200n

* ---- supplies -------------------------------------------------------------------------------------
vdiv vdd_div 0 PWL(0 {vstart} {tramp} {vdd})
vdes vdd_des 0 {vdd}
vlog vdd_log 0 {vdd}

* ---- clocks: 1 GHz complementary, 40 ps edges, behind 50 ohm ---------------------------------------
vcke cke_src 0 PULSE(0 {vdd} 2n 40p 40p 460p 1n)
rcke cke_src clk_e 50
vcko cko_src 0 PULSE({vdd} 0 2n 40p 40p 460p 1n)
rcko cko_src clk_o 50

* ---- the logic's reset, behind 1 kohm: high from t = 0, falls at trel, rises again at tre -----------
vrst srst 0 PWL(0 {vdd} {trel-25p} {vdd} {trel+25p} 0 {tre-25p} 0 {tre+25p} {vdd})
rrst srst rst 1k

* ---- data: held low behind 1 kohm (the divider does not see the data) -----------------------------
vqe qe_src 0 0
rqe qe_src q_e 1k
vqo qo_src 0 0
rqo qo_src q_o 1k

* ---- DUT: the byte's divider with one des8 and the rest of the byte's word-clock load ----------------
xdiv clk_e rst wclk vdd_div 0 des_div
xdes q_e q_o clk_e clk_o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd_des 0 des8
xl0 wclk dout0 0 0 vdd_log vdd_log ql0 sky130_fd_sc_hd__dfxtp_1
xl1 wclk dout1 0 0 vdd_log vdd_log ql1 sky130_fd_sc_hd__dfxtp_1
xl2 wclk dout2 0 0 vdd_log vdd_log ql2 sky130_fd_sc_hd__dfxtp_1
xl3 wclk dout3 0 0 vdd_log vdd_log ql3 sky130_fd_sc_hd__dfxtp_1
xl4 wclk dout4 0 0 vdd_log vdd_log ql4 sky130_fd_sc_hd__dfxtp_1
xl5 wclk dout5 0 0 vdd_log vdd_log ql5 sky130_fd_sc_hd__dfxtp_1
xl6 wclk dout6 0 0 vdd_log vdd_log ql6 sky130_fd_sc_hd__dfxtp_1
xl7 wclk dout7 0 0 vdd_log vdd_log ql7 sky130_fd_sc_hd__dfxtp_1
.include benches/blocks/des_wclk_load.spice

.control
set num_threads=1
save v(vdd_des) v(vdd_div) v(wclk) v(rst) v(xdiv.dv0) v(xdiv.dv1) v(xdiv.run)
let run = 1
let bad = 0
while run <= 7
  if run <= 5
    let tr = 5.1e-9 + (run - 1)*0.2e-9
    alterparam trel = $&tr
  end
  if run = 6
    alterparam trel = 15.1e-9
    alterparam vstart = 0
  end
  if run = 7
    let vfull = v(vdd_des)[0]
    alterparam trel = 5.1e-9
    alterparam vstart = $&vfull
    alterparam tre = 20.1e-9
  end
  reset
  tran 20p 40n 0 40p
  let vh = 0.5*v(vdd_des)[0]
  meas tran trl when v(rst)=$&vh fall=1
  * wclk must stay low until the release
  meas tran wpre max v(wclk) from=1n to=$&trl
  * first wclk rise after the release, counted in clk_e periods after the first clk_e edge after it
  meas tran tw1 when v(wclk)=$&vh rise=1 from=$&trl
  meas tran tk1 when v(clk_e)=$&vh rise=1 from=$&trl
  let edges_to_wclk = floor((tw1 - tk1)/1e-9) + 1
  let wclk_after_edge_ps = 1e12*((tw1 - tk1) - floor((tw1 - tk1)/1e-9)*1e-9)
  if run = 7
    * rst raised at 20.1 ns: wclk low from 22 ns on
    meas tran wpost max v(wclk) from=22n to=40n
    echo "run 7: wclk highest after rst rose again: $&wpost V"
    if wpost > vh
      let bad = bad + 1
    end
  else
    meas tran tw2 when v(wclk)=$&vh rise=2 from=$&trl
    meas tran tw4 when v(wclk)=$&vh rise=4 from=$&trl
    meas tran tf1 when v(wclk)=$&vh fall=1 from=$&tw1
    let period_ns = 1e9*(tw4 - tw2)/2
    let high_ns = 1e9*(tf1 - tw1)
    echo "run $&run: release at $&trl s; wclk highest before it $&wpre V; first rise after clk_e edge $&edges_to_wclk of the release, $&wclk_after_edge_ps ps after it; period_ns = $&period_ns high_ns = $&high_ns"
    if wpre > vh
      let bad = bad + 1
    end
    if abs(period_ns - 4) > 0.01
      let bad = bad + 1
    end
  end
  let run = run + 1
end
echo "start_failures = $&bad"
.endc
.end
