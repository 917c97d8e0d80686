des8 margin bench: setup and hold of q_e and q_o, by bisection on the data delay
* ---- include ------------------------------------------------------------------------------------
.include header.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/dff_ms.spice
.include cells/des8.spice
.include cells/des_div.spice
.include cells/dff_msr.spice

* ---- parameters -----------------------------------------------------------------------------------
* tde, tdo: time from the slicer's clock edge (clk_e for q_e, clk_o for q_o, 50 % points) to the 50 %
* point of the latch output's change. The lane plan puts it at 150..250 ps. The control block below
* moves both at once and judges q_e (sampled into des8's E register) and q_o (O register) apart:
*   setup limit = the largest delay at which every bit is still taken in its own slot,
*   hold limit  = the smallest (most negative) such delay;
*   setup margin = setup limit - 250 ps, hold margin = 150 ps - hold limit.
.param tde=200p tdo=200p

* ---- supplies -------------------------------------------------------------------------------------
vdes vdd_des 0 {vdd}
vlog vdd_log 0 {vdd}
vdiv vdd_div 0 {vdd}

* ---- the logic's reset: high until 1.5 ns, behind 1 kohm ---------------------------------------------
vrst srst 0 PWL(0 {vdd} 1.475n {vdd} 1.525n 0)
rrst srst rst 1k

* ---- clocks: 1 GHz complementary, 40 ps edges, behind 50 ohm; clk_e 50 % rising at 2.02 ns + k ns --
vcke cke_src 0 PULSE(0 {vdd} 2n 40p 40p 460p 1n)
rcke cke_src clk_e 50
vcko cko_src 0 PULSE({vdd} 0 2n 40p 40p 460p 1n)
rcko cko_src clk_o 50

* ---- data: the first 44 bits of PRBS7 (x^7 + x^6 + 1, register seeded with ones); bit n sliced at
* T(n) = 2.02 ns + n * 500 ps (even n on clk_e, odd n on clk_o); q_e carries the even bits, q_o the
* odd ones, each changing (50 ps ramp) at T(n) + tde or T(n) + tdo, behind 1 kohm. The PWL points
* are written 1 ns early and td = 1 ns + tde puts them back, so that tde may go negative.
vqe qe_src 0 PWL(
+ 0.000n 0 0.995n 0 1.045n {vdd} 4.995n {vdd} 5.045n 0 10.995n 0
+ 11.045n {vdd} 11.995n {vdd} 12.045n 0 16.995n 0 17.045n {vdd} 18.995n {vdd}
+ 19.045n 0
+ ) td={1n+tde}
rqe qe_src q_e 1k
vqo qo_src 0 PWL(
+ 0.000n 0 1.495n 0 1.545n {vdd} 4.495n {vdd} 4.545n 0 7.495n 0
+ 7.545n {vdd} 8.495n {vdd} 8.545n 0 10.495n 0 10.545n {vdd} 11.495n {vdd}
+ 11.545n 0 13.495n 0 13.545n {vdd} 15.495n {vdd} 15.545n 0 16.495n 0
+ 16.545n {vdd} 18.495n {vdd} 18.545n 0 19.495n 0 19.545n {vdd} 20.495n {vdd}
+ 20.545n 0 21.495n 0 21.545n {vdd}
+ ) td={1n+tdo}
rqo qo_src q_o 1k

* ---- DUT: one des8 on the byte's divider -----------------------------------------------------------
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
.include benches/blocks/des_wclk_load.spice

.control
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1
* bisection brackets (s): [pass, fail] for the setup side, [fail, pass] for the hold side
let se_lo = 200e-12
let se_hi = 950e-12
let so_lo = 200e-12
let so_hi = 950e-12
let he_lo = -850e-12
let he_hi = 200e-12
let ho_lo = -850e-12
let ho_hi = 200e-12
let side = 1
while side <= 2
  let it = 0
  while it < 6
    if side = 1
      let tde_try = (se_lo + se_hi)/2
      let tdo_try = (so_lo + so_hi)/2
    else
      let tde_try = (he_lo + he_hi)/2
      let tdo_try = (ho_lo + ho_hi)/2
    end
    alterparam tde = $&tde_try
    alterparam tdo = $&tdo_try
    reset
    save v(vdd_des) v(xdes.se0) v(xdes.so0)
    tran 20p 25n 0 40p
    let vh = 0.5*v(vdd_des)[0]
    * bit n is in se0 (even n) or so0 (odd n) from its sampling edge T(n) + 0.5 ns until the next one;
    * des8's registers hold the complement of each bit (des8's input inverters), so se0 or so0 is low for a 1
    let bad_e = 0
    let bad_o = 0
    let n = 2
    while n < 42
      let ts = 2.02e-9 + n*0.5e-9 + 1.4e-9
      if n - 2*floor(n/2) = 0
        meas tran z find v(xdes.se0) at=$&ts
        if (z < vh) ne bits[n]
          let bad_e = bad_e + 1
        end
      else
        meas tran z find v(xdes.so0) at=$&ts
        if (z < vh) ne bits[n]
          let bad_o = bad_o + 1
        end
      end
      let n = n + 1
    end
    echo "side $&side tde $&tde_try bad_e $&bad_e tdo $&tdo_try bad_o $&bad_o"
    if side = 1
      if bad_e = 0
        let se_lo = tde_try
      else
        let se_hi = tde_try
      end
      if bad_o = 0
        let so_lo = tdo_try
      else
        let so_hi = tdo_try
      end
    else
      if bad_e = 0
        let he_hi = tde_try
      else
        let he_lo = tde_try
      end
      if bad_o = 0
        let ho_hi = tdo_try
      else
        let ho_lo = tdo_try
      end
    end
    let it = it + 1
  end
  let side = side + 1
end
* the passing end of each bracket, within 12 ps of the limit
let q_e_setup_limit_ps = 1e12*se_lo
let q_o_setup_limit_ps = 1e12*so_lo
let q_e_hold_limit_ps = 1e12*he_hi
let q_o_hold_limit_ps = 1e12*ho_hi
let q_e_setup_margin_ps = 1e12*(se_lo - 250e-12)
let q_o_setup_margin_ps = 1e12*(so_lo - 250e-12)
let q_e_hold_margin_ps = 1e12*(150e-12 - he_hi)
let q_o_hold_margin_ps = 1e12*(150e-12 - ho_hi)
print q_e_setup_limit_ps q_o_setup_limit_ps q_e_hold_limit_ps q_o_hold_limit_ps
print q_e_setup_margin_ps q_o_setup_margin_ps q_e_hold_margin_ps q_o_hold_margin_ps
.endc
.end
