CELSI strobe delay trim: stb_trim's delay from in to out at each setting 0..3 and code 0..31, in its own strobe path
* ---------------------------------------------------------------------------------------------------
* What it measures (rows trim_step, trim_range, trim_monotonic, judged at the slow corner on settings 0 and 1)
*   For each setting (s1 s0) and code 0..31 (t0 the LSB), the delay from stb_trim's in to its out at
*   50 % of vdd, rising edge, after the fourth rise of in (the first three 1 GHz periods settle the
*   path), and the strobe-only stages' delay from the preamp's fourth rising zero crossing to clk_e's
*   rising 50 % point. The trim's delay passes one period on the long chain at the slow corner, so it is
*   read in hops of less than a period (in to a2 or l3, to a4, to out, each the first crossing after
*   the one before). Each code prints one line "trim_setting S code K delay_ps D path_ps P", or
*   "trim_setting S code K lost" where a hop does not come (out stops toggling). The trim bench
*   (python3 -m celsi.trim --bench, a signoff command) runs this deck's 32 codes of settings 0 and 1, the
*   settings on which the training can end at the slow corner (celsi.trim.SLOW_SETTINGS: 0, the
*   training's first, which it keeps where neither end code passes its touch test, and 1, the slow
*   corner's own), as two parts a setting, codes 0..15 and 16..31 (its lines "let setting", "let code",
*   "while code" set to its part, signoff's header and cells included after this title); it prints each
*   setting's step_max_ps, range_ps, reversals and lost codes (s0_..., s1_...) and the rows' figures
*   step_max_ps, range_ps and reversals, the worst of the two. A design run of every setting, one part a setting (`make trim-settings`: python3 -m
*   celsi.trim --bench --all-settings on the bench's header and cells), prints each setting's s<S>_...
* The trim in its own path, every neighbour the real block of the lane
*   pad:    a driver-like source (0 to vdd, 60 ps edges, the edges of sstl_drv's legs) behind the
*           driver's 300 ohm, its near-end ubump_pad, chan_3mm with its two neighbours quiet (held low
*           behind 300 ohm and terminated like the victim), the far-end ubump_pad and rx_term to vtt:
*           the strobe's 1 GHz 1010 pattern as the lane's line delivers it (about vtt +- 0.2 V).
*   preamp: the strobe's receiver as the lane builds it (lane/rx_strobe.spice): the drawn rx_fe (extracted,
*           a listed cell) against vtt on rx_bias, its slicers clocked on clk_e and clk_o, its preamp's
*           outputs pre_p pre_n (sp sn here) into stb_buf behind the 3 fF route estimate a side.
*   stb_buf drives stb_trim; stb_trim drives clk_buf, whose clk_e and clk_o each carry the byte's
*           clock loads: eight rx_sa clock inputs, eight des8 clock inputs (each a kit clkbuf_2, extracted,
*           with the gates of des8's first phase inverter, driving a lumped capacitor for the rest of its
*           clock load) and, on clk_e, des_div itself; clk_buf carries the 100 fF byte-wide wire estimates.
*   code:   t0..t4 from the rails through 1 kohm (CMOS levels from the register block), held static.
* Run: signoff sim signoff/celsi.toml trim --corner ss_125C_1v71
* ---------------------------------------------------------------------------------------------------

*** include: the channel model (the bench includes signoff's header and cells in each part's deck)
.include channel/chan_3mm.spice
* the byte's slicer clock loads below: the schematic rx_sa, which is not listed on its own (it is drawn
* inside the listed rx_fe)
.include cells/rx_sa.spice

*** options
.options reltol=1e-4

*** parameters: the code bits and the setting's bits q0 (s0) and q1 (s1), set in the control loop
.param b0=0 b1=0 b2=0 b3=0 b4=0 q0=0 q1=0

*** supplies: one vdd for the receiver, the clock loads on their own
vdd   vdd 0 {vdd}
vddl  vdd_l 0 {vdd}
vtts  vtt 0 {vtt}

*** pad: driver-like source behind 300 ohm, the line, both pads, the termination
vdrv  drv 0 pulse(0 {vdd} 1n 60p 60p {0.5n-60p} 1n)
rdrv  drv near 300
xpn   near vdd 0 ubump_pad
vqa   qa 0 0
rqa   qa a_in 300
vqb   qb 0 0
rqb   qb b_in 300
xch   a_in near b_in a_out pad b_out 0 chan_3mm
xpa   a_out vdd 0 ubump_pad
xta   a_out vtt rx_term
xpb   b_out vdd 0 ubump_pad
xtb   b_out vtt rx_term
xpf   pad vdd 0 ubump_pad
xtf   pad vtt rx_term

*** the strobe receiver: the drawn front end, stb_buf, stb_trim, clk_buf
xbias nbias vdd 0 rx_bias
xfe   pad vtt clk_e clk_o nbias sq_e sq_o sp sn vdd 0 rx_fe
* estimated wire load: the route from rx_fe's pre_p pre_n to stb_buf (lane/rx_strobe.spice)
cw_sp sp 0 3f
* estimated wire load
cw_sn sn 0 3f
xbuf  sp sn stb vdd 0 stb_buf
vt0 t0s 0 {vdd*b0}
vt1 t1s 0 {vdd*b1}
vt2 t2s 0 {vdd*b2}
vt3 t3s 0 {vdd*b3}
vt4 t4s 0 {vdd*b4}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
vs0 s0s 0 {vdd*q0}
vs1 s1s 0 {vdd*q1}
rs0 s0s s0 1k
rs1 s1s s1 1k
xtrim stb t0 t1 t2 t3 t4 stbd s0 s1 vdd 0 stb_trim
xclk  stbd clk_e clk_o vdd 0 clk_buf

*** the byte's clock loads on clk_e and clk_o
* eight rx_sa clock inputs each; their inputs sit at the preamp's common mode, 10 mV apart
vlp lsp 0 {vdd-0.4+0.01}
vln lsn 0 {vdd-0.4-0.01}
xlse1 lsp lsn clk_e lsep1 lsen1 vdd_l 0 rx_sa
xlse2 lsp lsn clk_e lsep2 lsen2 vdd_l 0 rx_sa
xlse3 lsp lsn clk_e lsep3 lsen3 vdd_l 0 rx_sa
xlse4 lsp lsn clk_e lsep4 lsen4 vdd_l 0 rx_sa
xlse5 lsp lsn clk_e lsep5 lsen5 vdd_l 0 rx_sa
xlse6 lsp lsn clk_e lsep6 lsen6 vdd_l 0 rx_sa
xlse7 lsp lsn clk_e lsep7 lsen7 vdd_l 0 rx_sa
xlse8 lsp lsn clk_e lsep8 lsen8 vdd_l 0 rx_sa
xlso1 lsp lsn clk_o lsop1 lson1 vdd_l 0 rx_sa
xlso2 lsp lsn clk_o lsop2 lson2 vdd_l 0 rx_sa
xlso3 lsp lsn clk_o lsop3 lson3 vdd_l 0 rx_sa
xlso4 lsp lsn clk_o lsop4 lson4 vdd_l 0 rx_sa
xlso5 lsp lsn clk_o lsop5 lson5 vdd_l 0 rx_sa
xlso6 lsp lsn clk_o lsop6 lson6 vdd_l 0 rx_sa
xlso7 lsp lsn clk_o lsop7 lson7 vdd_l 0 rx_sa
xlso8 lsp lsn clk_o lsop8 lson8 vdd_l 0 rx_sa
* eight des8 clock inputs each (the kit's clkbuf_2, extracted, into a capacitor for the rest of its clock
* load: 18 fF on clk_e's, 12 fF on clk_o's). des8's pins drive its own phase buffers (cells/des8.spice),
* whose first inverter has a clkbuf_2's input gates; with des8_clocks of benches/loads/des8_clocks.spice in
* place of these sixteen loads (and des_div's then clkbuf_2 in place of des_div), the bench at ss_125C_1v71
* gave step_max_ps 17.256 and range_ps 505.36 against 17.26 and 505.4 with these (stb_trim's out is before
* clk_buf, which isolates it from them), and took two to three times as long; these loads stay.
xlde1 clk_e 0 0 vdd_l vdd_l lde1 sky130_fd_sc_hd__clkbuf_2
xlde2 clk_e 0 0 vdd_l vdd_l lde2 sky130_fd_sc_hd__clkbuf_2
xlde3 clk_e 0 0 vdd_l vdd_l lde3 sky130_fd_sc_hd__clkbuf_2
xlde4 clk_e 0 0 vdd_l vdd_l lde4 sky130_fd_sc_hd__clkbuf_2
xlde5 clk_e 0 0 vdd_l vdd_l lde5 sky130_fd_sc_hd__clkbuf_2
xlde6 clk_e 0 0 vdd_l vdd_l lde6 sky130_fd_sc_hd__clkbuf_2
xlde7 clk_e 0 0 vdd_l vdd_l lde7 sky130_fd_sc_hd__clkbuf_2
xlde8 clk_e 0 0 vdd_l vdd_l lde8 sky130_fd_sc_hd__clkbuf_2
xldo1 clk_o 0 0 vdd_l vdd_l ldo1 sky130_fd_sc_hd__clkbuf_2
xldo2 clk_o 0 0 vdd_l vdd_l ldo2 sky130_fd_sc_hd__clkbuf_2
xldo3 clk_o 0 0 vdd_l vdd_l ldo3 sky130_fd_sc_hd__clkbuf_2
xldo4 clk_o 0 0 vdd_l vdd_l ldo4 sky130_fd_sc_hd__clkbuf_2
xldo5 clk_o 0 0 vdd_l vdd_l ldo5 sky130_fd_sc_hd__clkbuf_2
xldo6 clk_o 0 0 vdd_l vdd_l ldo6 sky130_fd_sc_hd__clkbuf_2
xldo7 clk_o 0 0 vdd_l vdd_l ldo7 sky130_fd_sc_hd__clkbuf_2
xldo8 clk_o 0 0 vdd_l vdd_l ldo8 sky130_fd_sc_hd__clkbuf_2
clde1 lde1 0 18f
clde2 lde2 0 18f
clde3 lde3 0 18f
clde4 lde4 0 18f
clde5 lde5 0 18f
clde6 lde6 0 18f
clde7 lde7 0 18f
clde8 lde8 0 18f
cldo1 ldo1 0 12f
cldo2 ldo2 0 12f
cldo3 ldo3 0 12f
cldo4 ldo4 0 12f
cldo5 ldo5 0 12f
cldo6 ldo6 0 12f
cldo7 ldo7 0 12f
cldo8 ldo8 0 12f
* des_div on clk_e (the listed cell: its reset low, so that it divides; its wclk output on its own wire
* estimate only)
xldv clk_e 0 ldvw vdd_l 0 des_div

.control
set num_threads=1
* the part's setting (s1 s0 = 0..3) and its codes: celsi.trim sets these three lines for each part
let setting = 0
let code = 0
while code < 32
  let c = code
  let x0 = c - 2*floor(c/2)
  let c = floor(c/2)
  let x1 = c - 2*floor(c/2)
  let c = floor(c/2)
  let x2 = c - 2*floor(c/2)
  let c = floor(c/2)
  let x3 = c - 2*floor(c/2)
  let c = floor(c/2)
  let x4 = c - 2*floor(c/2)
  let y0 = setting - 2*floor(setting/2)
  let y1 = floor(setting/2)
  alterparam b0 = $&x0
  alterparam b1 = $&x1
  alterparam b2 = $&x2
  alterparam b3 = $&x3
  alterparam b4 = $&x4
  alterparam q0 = $&y0
  alterparam q1 = $&y1
  reset
* 5 ps at most a time step: the same delays as a 1 ps limit within 0.9 ps (ss, all 32 codes of the
* five-bit trim: largest step 17.244 against 17.267 ps, range 504.7 against 505.5 ps) in a third of the time
  tran 1p 6n 0 5p
  let vh = v(vdd)[0]/2
  let vd = v(sp) - v(sn)
* each measure starts from zero, so that one that fails (a code that loses the clock) is seen
  let t_pre = 0
  let t_in = 0
  let t_hop = 0
  let t_mid = 0
  let t_out = 0
  let t_e = 0
  meas tran t_pre when vd=0 rise=4
  meas tran t_in when v(stb)=$&vh rise=1 td=$&t_pre
* the trim's delay can pass one strobe period (the long chain at the slow corner), so it is read in
* hops of less than a period each: in to a2 (rising) or l3 (falling), to a4 (rising, where the two
* chains merge), to out (rising)
* a hop is measured only where its node crosses the half supply after the hop before (a measure that
* finds no crossing is an ngspice error, which fails the run): a code that loses the clock prints as lost
  if setting = 0
    meas tran g_hi max v(xtrim.a2) from=$&t_in to=6n
    meas tran g_lo min v(xtrim.a2) from=$&t_in to=6n
    if g_hi > vh and g_lo < vh
      meas tran t_hop when v(xtrim.a2)=$&vh rise=1 td=$&t_in
    end
  else
    meas tran g_hi max v(xtrim.l3) from=$&t_in to=6n
    meas tran g_lo min v(xtrim.l3) from=$&t_in to=6n
    if g_hi > vh and g_lo < vh
      meas tran t_hop when v(xtrim.l3)=$&vh fall=1 td=$&t_in
    end
  end
  if t_hop > t_in
    meas tran g_hi max v(xtrim.a4) from=$&t_hop to=6n
    meas tran g_lo min v(xtrim.a4) from=$&t_hop to=6n
    if g_hi > vh and g_lo < vh
      meas tran t_mid when v(xtrim.a4)=$&vh rise=1 td=$&t_hop
    end
  end
  if t_mid > t_hop
    meas tran g_hi max v(stbd) from=$&t_mid to=6n
    meas tran g_lo min v(stbd) from=$&t_mid to=6n
    if g_hi > vh and g_lo < vh
      meas tran t_out when v(stbd)=$&vh rise=1 td=$&t_mid
    end
  end
  if t_out > t_mid
    meas tran g_hi max v(clk_e) from=$&t_out to=6n
    meas tran g_lo min v(clk_e) from=$&t_out to=6n
    if g_hi > vh and g_lo < vh
      meas tran t_e when v(clk_e)=$&vh rise=1 td=$&t_out
    end
  end
  if t_pre > 0 and t_in > t_pre and t_hop > t_in and t_mid > t_hop and t_out > t_mid and t_e > t_out
    let d_ps = (t_out - t_in)*1e12
    let p_ps = (t_e - t_pre)*1e12
    echo "trim_setting $&setting code $&code delay_ps $&d_ps path_ps $&p_ps"
  else
    echo "trim_setting $&setting code $&code lost"
  end
  destroy all
  let code = code + 1
end
.endc
.end
