des8 bench: 1:8 deserialiser on the byte's word clock (des_div), PRBS7 words read at mid wclk period
* ---- include ------------------------------------------------------------------------------------
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/dff_ms.spice
.include cells/des8.spice
.include cells/des_div.spice
.include cells/dff_msr.spice

* ---- parameters -----------------------------------------------------------------------------------
* tde, tdo: time from the slicer's clock edge (clk_e for q_e, clk_o for q_o, 50 % points) to the
* 50 % point of the latch output's change; the lane plan puts it at 150..250 ps.
.param tde=200p tdo=200p
* tc0: the clk_e source's pulse delay; its first 50 % rising point is at tc0 + 20 ps.
.param tc0=2n

* ---- supplies -------------------------------------------------------------------------------------
vdes vdd_des 0 {vdd}
* des_div on its own supply, so that i(vdes) is des8's alone and i(vdiv) the divider's
vdiv vdd_div 0 {vdd}
* the next stages (the logic's flip-flops, the other seven des8 word-clock inputs) on their own supply
vlog vdd_log 0 {vdd}

* ---- the logic's reset: high until 1.5 ns (50 ps edges), behind 1 kohm ---------------------------------
vrst srst 0 PWL(0 {vdd} 1.475n {vdd} 1.525n 0)
rrst srst rst 1k

* ---- clocks: 1 GHz complementary, 40 ps edges, behind 50 ohm ---------------------------------------
vcke cke_src 0 PULSE(0 {vdd} {tc0} 40p 40p 460p 1n)
rcke cke_src clk_e 50
vcko cko_src 0 PULSE({vdd} 0 {tc0} 40p 40p 460p 1n)
rcko cko_src clk_o 50

* ---- data: PRBS7 (x^7 + x^6 + 1, register seeded with ones), bit n sliced at clock edge
* T(n) = tc0 + 20 ps + n * 500 ps (even n on clk_e, odd n on clk_o); q_e carries the even bits and
* q_o the odd ones, each changing (50 ps ramp) at T(n) + tde or T(n) + tdo, behind 1 kohm.
* The PWL points are written 1 ns early and td = 1 ns + tde puts them back, so tde may go negative.
vqe qe_src 0 PWL(
+ 0.000n 0 0.995n 0 1.045n {vdd} 4.995n {vdd} 5.045n 0 10.995n 0
+ 11.045n {vdd} 11.995n {vdd} 12.045n 0 16.995n 0 17.045n {vdd} 18.995n {vdd}
+ 19.045n 0 22.995n 0 23.045n {vdd} 23.995n {vdd} 24.045n 0 24.995n 0
+ 25.045n {vdd} 25.995n {vdd} 26.045n 0 28.995n 0 29.045n {vdd} 32.995n {vdd}
+ 33.045n 0 34.995n 0 35.045n {vdd} 35.995n {vdd} 36.045n 0 38.995n 0
+ 39.045n {vdd} 39.995n {vdd} 40.045n 0 40.995n 0 41.045n {vdd} 42.995n {vdd}
+ 43.045n 0 44.995n 0 45.045n {vdd} 47.995n {vdd} 48.045n 0 48.995n 0
+ 49.045n {vdd} 49.995n {vdd} 50.045n 0 50.995n 0 51.045n {vdd} 51.995n {vdd}
+ 52.045n 0 53.995n 0 54.045n {vdd} 58.995n {vdd} 59.045n 0 59.995n 0
+ 60.045n {vdd} 60.995n {vdd} 61.045n 0 64.995n 0 65.045n {vdd} 67.995n {vdd}
+ 68.045n 0 70.995n 0 71.045n {vdd} 71.995n {vdd} 72.045n 0 73.995n 0
+ 74.045n {vdd} 74.995n {vdd} 75.045n 0 76.995n 0 77.045n {vdd} 78.995n {vdd}
+ 79.045n 0 79.995n 0 80.045n {vdd}
+ ) td={1n+tde}
rqe qe_src q_e 1k
vqo qo_src 0 PWL(
+ 0.000n 0 1.495n 0 1.545n {vdd} 4.495n {vdd} 4.545n 0 7.495n 0
+ 7.545n {vdd} 8.495n {vdd} 8.545n 0 10.495n 0 10.545n {vdd} 11.495n {vdd}
+ 11.545n 0 13.495n 0 13.545n {vdd} 15.495n {vdd} 15.545n 0 16.495n 0
+ 16.545n {vdd} 18.495n {vdd} 18.545n 0 19.495n 0 19.545n {vdd} 20.495n {vdd}
+ 20.545n 0 21.495n 0 21.545n {vdd} 23.495n {vdd} 23.545n 0 24.495n 0
+ 24.545n {vdd} 28.495n {vdd} 28.545n 0 29.495n 0 29.545n {vdd} 31.495n {vdd}
+ 31.545n 0 34.495n 0 34.545n {vdd} 36.495n {vdd} 36.545n 0 37.495n 0
+ 37.545n {vdd} 38.495n {vdd} 38.545n 0 40.495n 0 40.545n {vdd} 41.495n {vdd}
+ 41.545n 0 42.495n 0 42.545n {vdd} 45.495n {vdd} 45.545n 0 46.495n 0
+ 46.545n {vdd} 49.495n {vdd} 49.545n 0 51.495n 0 51.545n {vdd} 53.495n {vdd}
+ 53.545n 0 55.495n 0 55.545n {vdd} 56.495n {vdd} 56.545n 0 57.495n 0
+ 57.545n {vdd} 58.495n {vdd} 58.545n 0 59.495n 0 59.545n {vdd} 60.495n {vdd}
+ 60.545n 0 61.495n 0 61.545n {vdd} 68.495n {vdd} 68.545n 0 74.495n 0
+ 74.545n {vdd} 75.495n {vdd} 75.545n 0 80.495n 0 80.545n {vdd}
+ ) td={1n+tdo}
rqo qo_src q_o 1k

* ---- DUT: the byte's divider and one des8 ---------------------------------------------------------
xdiv clk_e rst wclk vdd_div 0 des_div
xdes q_e q_o clk_e clk_o dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd_des 0 des8

* ---- load: the logic's capture flip-flops, one kit dfxtp D input on each dout, clocked by wclk (the kit's
* plain netlists here; the bench des loads dout with the kit's extracted cell) ------
xl0 wclk dout0 0 0 vdd_log vdd_log ql0 sky130_fd_sc_hd__dfxtp_1
xl1 wclk dout1 0 0 vdd_log vdd_log ql1 sky130_fd_sc_hd__dfxtp_1
xl2 wclk dout2 0 0 vdd_log vdd_log ql2 sky130_fd_sc_hd__dfxtp_1
xl3 wclk dout3 0 0 vdd_log vdd_log ql3 sky130_fd_sc_hd__dfxtp_1
xl4 wclk dout4 0 0 vdd_log vdd_log ql4 sky130_fd_sc_hd__dfxtp_1
xl5 wclk dout5 0 0 vdd_log vdd_log ql5 sky130_fd_sc_hd__dfxtp_1
xl6 wclk dout6 0 0 vdd_log vdd_log ql6 sky130_fd_sc_hd__dfxtp_1
xl7 wclk dout7 0 0 vdd_log vdd_log ql7 sky130_fd_sc_hd__dfxtp_1
* the rest of wclk's load: the other seven bits' 56 capture flip-flops of the logic (D held low) ...
.include benches/blocks/des_wclk_load.spice

.control
* ---- checks ---------------------------------------------------------------------------------------
* A word is loaded after clk_e edge k (T_k = 2.02 ns + k ns) when des_div's dv1 goes high in the strobe
* period after it (after the clk_e fall that follows that edge);
* it must hold bits n = 2k-8 .. 2k-1 on dout0 .. dout7 (dout0 the oldest). Each dout is read at 1 ns,
* 2 ns (the middle of the wclk period) and 3.8 ns after wclk rises, against the sent bits.
* Printed: words_checked, word_errors, bit_errors; i_vdd_ua (des8's average supply current over 14
* whole wclk periods); i_op_ua (its supply current at the operating point, t = 0); tclk_wclk (clk_e
* edge to wclk, 50 % points), twclk_dout (wclk to each dout that changes), tclk_dout_max;
* word_setup_skew (wck rise after the last change of the O register or the retimed E register, both
* on clk_e) and word_hold_skew (their next change after wck rise); cin_* (charge into a pin over one
* edge over the swing; cin_wclk_ff is des8's wclk pin); cke_rise, cko_rise, wck_rise, wclk_rise
* (10-90 % rising edges) and tclk_cke (clk_e -> cke, 50 % points); i_div_ua (des_div's average supply
* current); retime_setup_skew (clk_e's buffered edge cke after the E register's last change) and
* retime_hold_skew (the E register's next change after cke).
* only the vectors the checks below read are kept
save v(vdd_des) v(wclk) v(xdes.wck) v(xdiv.dv0) v(xdiv.dv1) v(dout0) v(dout1) v(dout2) v(dout3)
save v(dout4) v(dout5) v(dout6) v(dout7) i(vdes) i(vdiv) i(vcke) i(vcko) i(vqe) v(clk_e) v(xdes.cke) v(xdes.cko)
save v(xdes.re0) v(xdes.re1) v(xdes.re2) v(xdes.re3) i(vlog)
save v(xdes.so0) v(xdes.so1) v(xdes.so2) v(xdes.so3) v(xdes.se0) v(xdes.se1) v(xdes.se2) v(xdes.se3)
* 40 ps largest step: the 40 ps edges and PWL corners are breakpoints, the flip-flops' own edges
* are held by the local truncation error
tran 20p 84n 0 40p
* sent bits, n = 0..159
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let vh = 0.5*v(vdd_des)[0]
echo "divider state at the operating point (t = 0):"
print v(xdiv.dv0)[0] v(xdiv.dv1)[0] v(xdes.wck)[0]
let i_op_ua = -1e6*i(vdes)[0]
print i_op_ua
let nwords = 0
let nerr = 0
let nbiterr = 0
let dmax = 0
let dmin = 1
let wmax = 0
let wmin = 1
* word-load window: su = wck rise - last change of so*/re* (the new bits must be there),
* ho = next change of so*/re* - wck rise (the word's bits must still be there)
let sumin = 1
let homin = 1
let rsumin = 1
let rhomin = 1
let k = 4
while k < 78
  let tk = 2.02e-9 + k*1e-9
  let tb = tk - 0.1e-9
  let ta = tk + 0.9e-9
  meas tran dvb find v(xdiv.dv1) at=$&tb
  meas tran dva find v(xdiv.dv1) at=$&ta
  if (dvb < vh) & (dva > vh)
    let tw1 = tk + 1e-9
    let tk2 = tk + 0.1e-9
    meas tran tw when v(wclk)=$&vh rise=1 from=$&tk2 to=$&tw1
    let dw = tw - tk
    if dw > wmax
      let wmax = dw
    end
    if dw < wmin
      let wmin = dw
    end
    let t0r = tw
    let t1r = tw + 1e-9
    let t2r = tw + 2e-9
    let t3r = tw + 3.8e-9
    let t4r = tw + 2e-9
    meas tran twk when v(xdes.wck)=$&vh rise=1 from=$&tk to=$&tw1
    let tka = tk + 0.95e-9
    let tkb = tk + 1.95e-9
    foreach r so re
      foreach j 0 1 2 3
        meas tran y0 find v(xdes.$r$j) at=$&tk
        meas tran y1 find v(xdes.$r$j) at=$&tka
        if (y0 > vh) ne (y1 > vh)
          meas tran ty when v(xdes.$r$j)=$&vh cross=1 from=$&tk to=$&tka
          if (twk - ty) < sumin
            let sumin = twk - ty
          end
        end
        meas tran y2 find v(xdes.$r$j) at=$&tkb
        if (y1 > vh) ne (y2 > vh)
          meas tran ty when v(xdes.$r$j)=$&vh cross=1 from=$&tka to=$&tkb
          if (ty - twk) < homin
            let homin = ty - twk
          end
        end
      end
    end
    * retime: cke edge k takes se*, which changed after clk_o's edge at T_k - 0.5 ns and changes
    * again after the one at T_k + 0.5 ns
    let tkm = tk - 0.5e-9
    let tkp = tk + 0.5e-9
    let tkq = tk + 0.95e-9
    meas tran tcke when v(xdes.cke)=$&vh rise=1 from=$&tkm to=$&tkp
    foreach j 0 1 2 3
      meas tran y0 find v(xdes.se$j) at=$&tkm
      meas tran y1 find v(xdes.se$j) at=$&tk
      if (y0 > vh) ne (y1 > vh)
        meas tran ty when v(xdes.se$j)=$&vh cross=1 from=$&tkm to=$&tk
        if (tcke - ty) < rsumin
          let rsumin = tcke - ty
        end
      end
      meas tran y2 find v(xdes.se$j) at=$&tkq
      if (y1 > vh) ne (y2 > vh)
        meas tran ty when v(xdes.se$j)=$&vh cross=1 from=$&tk to=$&tkq
        if (ty - tcke) < rhomin
          let rhomin = ty - tcke
        end
      end
    end
    let bad = 0
    foreach j 0 1 2 3 4 5 6 7
      let n = 2*k - 8 + $j
      let e = bits[n]
      meas tran x0 find v(dout$j) at=$&t0r
      meas tran x1 find v(dout$j) at=$&t1r
      meas tran x2 find v(dout$j) at=$&t2r
      meas tran x3 find v(dout$j) at=$&t3r
      if ((x1 > vh) ne e) | ((x2 > vh) ne e) | ((x3 > vh) ne e)
        let bad = bad + 1
      end
      if (x0 > vh) ne (x2 > vh)
        meas tran tx when v(dout$j)=$&vh cross=1 from=$&t0r to=$&t4r
        let dd = tx - tw
        if dd > dmax
          let dmax = dd
        end
        if dd < dmin
          let dmin = dd
        end
      end
    end
    let nwords = nwords + 1
    let nbiterr = nbiterr + bad
    if bad > 0
      let nerr = nerr + 1
      echo "word error at load edge k = $&k"
    end
  end
  let k = k + 1
end
meas tran ides avg i(vdes) from=18.02n to=74.02n
let i_vdd_ua = -1e6*ides
let tclk_wclk_ps = 1e12*wmin
let tclk_wclk_max_ps = 1e12*wmax
let twclk_dout_min_ps = 1e12*dmin
let twclk_dout_max_ps = 1e12*dmax
let tclk_dout_max_ps = 1e12*(wmax + dmax)
let word_setup_skew_ps = 1e12*sumin
let word_hold_skew_ps = 1e12*homin
let retime_setup_skew_ps = 1e12*rsumin
let retime_hold_skew_ps = 1e12*rhomin
meas tran idiv avg i(vdiv) from=18.02n to=74.02n
let i_div_ua = -1e6*idiv
* input capacitance: charge drawn through a pin over one full edge, divided by the swing
meas tran qce integ i(vcke) from=11.97n to=12.32n
meas tran qco integ i(vcko) from=12.47n to=12.82n
meas tran qqe integ i(vqe) from=12.0n to=12.45n
let cin_clk_e_ff = -1e15*qce/(2*vh)
let cin_clk_o_ff = -1e15*qco/(2*vh)
let cin_q_e_ff = -1e15*qqe/(2*vh)
* des8's wclk pin: the charge that des_div's buffer delivers into it is not separable from the rest of
* wclk's load; its input is one inverter, xcw1 (0.42 / 1.0 um; cells/des8.spice gives its charge alone)
* internal clock edges (10-90 %, the 20th clk_e edge and the 5th wck edge) and the clk_e -> cke delay
let v10 = 0.1*v(vdd_des)[0]
let v90 = 0.9*v(vdd_des)[0]
meas tran ta1 when v(xdes.cke)=$&v10 rise=20
meas tran ta2 when v(xdes.cke)=$&v90 rise=20
meas tran tb1 when v(xdes.cko)=$&v10 rise=20
meas tran tb2 when v(xdes.cko)=$&v90 rise=20
meas tran tc1 when v(xdes.wck)=$&v10 rise=5
meas tran tc2 when v(xdes.wck)=$&v90 rise=5
meas tran td1 when v(wclk)=$&v10 rise=5
meas tran td2 when v(wclk)=$&v90 rise=5
meas tran te1 when v(clk_e)=$&vh rise=20
meas tran te2 when v(xdes.cke)=$&vh rise=20
let cke_rise_ps = 1e12*(ta2 - ta1)
let cko_rise_ps = 1e12*(tb2 - tb1)
let wck_rise_ps = 1e12*(tc2 - tc1)
let wclk_rise_ps = 1e12*(td2 - td1)
let tclk_cke_ps = 1e12*(te2 - te1)
echo "words_checked = $&nwords"
echo "word_errors = $&nerr"
echo "bit_errors = $&nbiterr"
print i_vdd_ua tclk_wclk_ps tclk_wclk_max_ps twclk_dout_min_ps twclk_dout_max_ps tclk_dout_max_ps
print word_setup_skew_ps word_hold_skew_ps retime_setup_skew_ps retime_hold_skew_ps i_div_ua
print cin_clk_e_ff cin_clk_o_ff cin_q_e_ff
print cke_rise_ps cko_rise_ps wck_rise_ps wclk_rise_ps tclk_cke_ps
.endc
.end
