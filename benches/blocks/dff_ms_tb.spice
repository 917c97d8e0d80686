dff_ms bench: one flip-flop on des8's strobe-register clock phases, PRBS data at swept offsets, self-checked
* The flip-flop (cells/dff_ms.spice) has no clock stage of its own: here, as in des8's E register, its
* ckp and ckn come from two four-inverter buffers of des8's sizes (0.42 / 1.0, 0.6 / 1.4 at l = 0.3,
* 1.2 / 2.8, 3.0 / 7.2 um), one on clk and one on its complement clkb (des8's clk_o and clk_e), and
* each phase net carries the clock gates of des8's twelve strobe-clocked flip-flops: three real ones
* here (the DUT, nx and nr) and the other nine as one nfet and one pfet of their total gate width a net
* (source, drain and body on their rail). The DUT's q drives the d inputs of nx (same phases: the next stage of a shift register)
* and nr (opposite phases: the E retime), as se0 drives se1 and re0 in des8.
* What it checks, one run a line of the run list in the control block:
*   run 1        1 GHz clock, 40 ps edges; d changes mid-way between edges: every bit taken by the DUT,
*                by nx (one edge later: no race through the DUT into nx) and by nr (half a period
*                later, read 1.3 periods after the DUT's edge); clock-to-q rise and
*                fall (from the clk pin, 50 % points), the largest move of q and of the slave node s on an
*                edge that keeps q, the DUT's supply current (without the clock buffers) and the clock
*                buffers' and loads' (the twelve flip-flops' phases), charge into clk and d over one edge
*   runs 2..8    setup limit: bisection on the data offset, the new bit must be taken at its edge
*   runs 9..15   hold limit: bisection on the data offset, the old bit must be kept at the edge
*   run 16       clock edges of 300 ps (0 to 100 %) at both pins, 1 GHz
*   run 17       clock edges of 1 ns at 250 MHz
*   run 18       a 100 ns clock period (50 ns in each phase), 10 bits
*   runs 19..25  race limit, clkb late: bisection on clkb's delay against clk (0 .. 400 ps), every bit of
*                the DUT, nx and nr right; the two phases overlap by about that delay at every edge
*   runs 26..32  race limit, clkb early: the same with clkb advanced
*   runs 33..46  setup and hold limits as runs 2..15 with clock edges of 200 ps at both pins
*   run 47       stopped clock: four more flip-flops take a 0 or a 1 on a clock edge at 2 ns, then the
*                clock pair stands with clk low (two of them) or high (two) for 10 us while d holds the
*                opposite value: stop_held counts the four that keep their bit, stop_*_move_mv the largest
*                move of each q from its stored level
* Offsets: toff = time of d's 50 % point at its source minus the clk source's 50 % rising point. The
*   bench prints setup_ps = -toff at the setup limit and hold_ps = toff at the hold limit, each the passing
*   end of its bisection bracket, within 6 ps of the limit; race_late_ps and race_early_ps likewise.
* Stimulus: clk from 0 to vdd and clkb from vdd to 0 behind 50 ohm each (the lane plan's bench clocks);
*   d: 40 bits (0, then the first 39 of PRBS7, x^7 + x^6 + 1 seeded with ones), 40 ps ramps behind
*   5 kohm (about the output resistance of a dff_ms q, xs1 of 0.64 / 1.26 um, at ss: des8's flip-flops
*   are driven by another flip-flop's q or by des8's input inverter); bit k is taken on the clock edge at
*   t0 + k * tper when toff < 0.
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/dff_ms_tb.spice --header HEADER --out build/run/flop/dff_ms_tb/CORNER
* Prints: one line a run (errors of the DUT, of nx and of nr), then the figures (err_*: bits taken wrongly by
*   the DUT, nx and nr together; q_glitch_mv: the largest move of q, mV, on the edges that keep its value;
*   s_move_mv: the largest move of the slave node s from the level it keeps on those edges; stop_*: run 47).

*** include
.include header.spice
.include cells/dff_ms.spice

*** options
.options method=gear reltol=1e-4

*** parameters
.param t0=2n tper=1n tedge=40p toff=-0.5n tsk=0

*** supplies: the DUT's alone, the clock buffers and phase loads', the rest
vdut vdd_dut 0 {vdd}
vck vdd_ck 0 {vdd}
vsup vdd 0 {vdd}

*** clocks behind 50 ohm: clk's 50 % rising points at t0 + k * tper, clkb its complement, tsk late
vclk ck_s 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rclk ck_s clk 50
vclkb ckb_s 0 PULSE({vdd} 0 {t0-tedge/2+tsk} {tedge} {tedge} {tper/2-tedge} {tper})
rclkb ckb_s clkb 50

*** des8's phase buffers: clk -> pb1 -> pb2 -> pb3 -> cp (the DUT's ckp), clkb -> nb1 .. nb3 -> cn (its ckn)
xbp1n pb1 clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1p pb1 clk vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2n pb2 pb1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbp2p pb2 pb1 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbp3n pb3 pb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp3p pb3 pb2 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xbp4n cp pb3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbp4p cp pb3 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xbn1n nb1 clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1p nb1 clkb vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2n nb2 nb1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbn2p nb2 nb1 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbn3n nb3 nb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbn3p nb3 nb2 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xbn4n cn nb3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn4p cn nb3 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
* estimated wire load (des8's cw_cke, cw_cko)
cwcp cp 0 6f
cwcn cn 0 6f
* the clock gates of des8's nine other strobe-clocked flip-flops on each phase net (cp as des8's cko:
* ckp of four flip-flops and ckn of eight; cn as cke: ckp of eight and ckn of four; less the three here)
xlpn 0 cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpp vdd_ck cp vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=13.88 l=0.15 ad=4.0252 as=4.0252 pd=28.34 ps=28.34
xlnn 0 cn 0 0 sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=2.639 pd=18.78 ps=18.78
xlnp vdd_ck cn vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=10.78 l=0.15 ad=3.1262 as=3.1262 pd=22.14 ps=22.14

*** data behind 5 kohm, bit k from t0 + k * tper + toff
vd d_s 0 PWL(
+ 0 0 {t0+1*tper+toff-20p} 0 {t0+1*tper+toff+20p} {vdd}
+ {t0+8*tper+toff-20p} {vdd} {t0+8*tper+toff+20p} 0
+ {t0+14*tper+toff-20p} 0 {t0+14*tper+toff+20p} {vdd}
+ {t0+15*tper+toff-20p} {vdd} {t0+15*tper+toff+20p} 0
+ {t0+20*tper+toff-20p} 0 {t0+20*tper+toff+20p} {vdd}
+ {t0+22*tper+toff-20p} {vdd} {t0+22*tper+toff+20p} 0
+ {t0+26*tper+toff-20p} 0 {t0+26*tper+toff+20p} {vdd}
+ {t0+27*tper+toff-20p} {vdd} {t0+27*tper+toff+20p} 0
+ {t0+28*tper+toff-20p} 0 {t0+28*tper+toff+20p} {vdd}
+ {t0+29*tper+toff-20p} {vdd} {t0+29*tper+toff+20p} 0
+ {t0+32*tper+toff-20p} 0 {t0+32*tper+toff+20p} {vdd}
+ {t0+36*tper+toff-20p} {vdd} {t0+36*tper+toff+20p} 0
+ {t0+38*tper+toff-20p} 0 {t0+38*tper+toff+20p} {vdd}
+ {t0+39*tper+toff-20p} {vdd} {t0+39*tper+toff+20p} 0
+ )
rd d_s d 5k

*** DUT and its next stages
xdut d cp cn q vdd_dut 0 dff_ms
xnx q cp cn q2 vdd 0 dff_ms
xnr q cn cp q3 vdd 0 dff_ms
* estimated wire load on q (to two flip-flops' d)
cwq q 0 2f

*** stopped clock (run 47): four more flip-flops. Pair "l" (ckl, cklb) takes its last bit at 2 ns and
* stops with ckl low at 2.5 ns; pair "h" (ckh, ckhb) takes its last bit at 2 ns and stops with ckh high.
* d holds the bit to be stored until 2.3 ns and then the opposite one (the next flip-flop of a shift
* register sees this), so that every dynamic or floating node would be pulled away from its stored
* level. Each pair through des8's phase buffers; clocks and data behind the same source resistances as
* above; the flip-flops run along in runs 1..46 unread.
vckl ckl_s 0 PWL(0 0 0.98n 0 1.02n {vdd} 1.48n {vdd} 1.52n 0 1.98n 0 2.02n {vdd} 2.48n {vdd} 2.52n 0)
vcklb cklb_s 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 1.48n 0 1.52n {vdd} 1.98n {vdd} 2.02n 0 2.48n 0 2.52n {vdd})
vckh ckh_s 0 PWL(0 0 0.98n 0 1.02n {vdd} 1.48n {vdd} 1.52n 0 1.98n 0 2.02n {vdd})
vckhb ckhb_s 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 1.48n 0 1.52n {vdd} 1.98n {vdd} 2.02n 0)
rckl ckl_s ckl 50
rcklb cklb_s cklb 50
rckh ckh_s ckh 50
rckhb ckhb_s ckhb 50
xbl1n lb1 ckl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbl1p lb1 ckl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl2n lb2 lb1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbl2p lb2 lb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbl3n lb3 lb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbl3p lb3 lb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xbl4n clp lb3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbl4p clp lb3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xblb1n lbb1 cklb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblb1p lbb1 cklb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb2n lbb2 lbb1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xblb2p lbb2 lbb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xblb3n lbb3 lbb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xblb3p lbb3 lbb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xblb4n cln lbb3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xblb4p cln lbb3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xbh1n hb1 ckh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbh1p hb1 ckh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbh2n hb2 hb1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbh2p hb2 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbh3n hb3 hb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbh3p hb3 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xbh4n chp hb3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbh4p chp hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xbhb1n hbb1 ckhb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbhb1p hbb1 ckhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbhb2n hbb2 hbb1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbhb2p hbb2 hbb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbhb3n hbb3 hbb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbhb3p hbb3 hbb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xbhb4n chn hbb3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbhb4p chn hbb3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
vds0 ds0_s 0 PWL(0 0 2.28n 0 2.32n {vdd})
vds1 ds1_s 0 PWL(0 {vdd} 2.28n {vdd} 2.32n 0)
rds0 ds0_s ds0 5k
rds1 ds1_s ds1 5k
xsl0 ds0 clp cln qsl0 vdd 0 dff_ms
xsl1 ds1 clp cln qsl1 vdd 0 dff_ms
xsh0 ds0 chp chn qsh0 vdd 0 dff_ms
xsh1 ds1 chp chn qsh1 vdd 0 dff_ms
* each q loaded as the DUT's: two flip-flops' d (as lumped here: 5 fF) and 2 fF of wire
csl0 qsl0 0 7f
csl1 qsl1 0 7f
csh0 qsh0 0 7f
csh1 qsh1 0 7f

.control
compose bits values 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
* bisection brackets (s): setup [pass, fail], hold [fail, pass], race [pass, fail]
let su_pass = -0.5e-9
let su_fail = 0.25e-9
let ho_fail = -0.25e-9
let ho_pass = 0.5e-9
let su2_pass = -0.5e-9
let su2_fail = 0.25e-9
let ho2_fail = -0.25e-9
let ho2_pass = 0.5e-9
let rl_pass = 0
let rl_fail = 400e-12
let re_pass = 0
let re_fail = 400e-12
* results, made here so that they outlive each run's plot
let err_1ghz = -1
let tcq_rise_min_ps = 0
let tcq_rise_max_ps = 0
let tcq_fall_min_ps = 0
let tcq_fall_max_ps = 0
let tcp_rise_ps = 0
let q_glitch_mv = 0
let s_move_mv = 0
let i_vdd_ua = 0
let i_clock_ua = 0
let cin_clk_ff = 0
let cin_d_ff = 0
let cp_rise_ps = 0
let cp_fall_ps = 0
let err_edge300p = -1
let err_edge1n_250mhz = -1
let err_phase50n = -1
let q_glitch_phase50n_mv = 0
let timed = 0
let run = 1
while run <= 46
  * ---- this run's settings
  let tp = 1e-9
  let te = 40e-12
  let n = 40
  let off = -0.5e-9
  let sk = 0
  let new = 1
  let timed = (run = 1) | ((run >= 16) & (run <= 18))
  if run >= 2
    if run <= 8
      let off = (su_pass + su_fail)/2
    end
  end
  if run >= 9
    if run <= 15
      let off = (ho_fail + ho_pass)/2
      let new = 0
    end
  end
  if run = 16
    let te = 300e-12
  end
  if run = 17
    let tp = 4e-9
    let te = 1e-9
    let off = -2e-9
  end
  if run = 18
    let tp = 100e-9
    let n = 10
    let off = -50e-9
  end
  if run >= 19
    if run <= 25
      let sk = (rl_pass + rl_fail)/2
    end
  end
  if run >= 26
    if run <= 32
      let sk = -(re_pass + re_fail)/2
    end
  end
  if run >= 33
    let te = 200e-12
    if run <= 39
      let off = (su2_pass + su2_fail)/2
    else
      let off = (ho2_fail + ho2_pass)/2
      let new = 0
    end
  end
  alterparam tper = $&tp
  alterparam tedge = $&te
  alterparam toff = $&off
  alterparam tsk = $&sk
  reset
  save v(clk) v(d) v(q) v(q2) v(q3) v(cp) v(vdd) v(xdut.s) i(vdut) i(vck) i(vclk) i(vd)
  let tstop = 2e-9 + (n + 1)*tp
  let tmax = tp/100
  if tmax > 20e-12
    let tmax = 20e-12
  end
  tran 2p $&tstop 0 $&tmax
  let vs = v(vdd)[0]
  let vh = 0.5*vs
  * ---- check every edge k = 2 .. n-1: q 0.8 tper after edge k against the bit expected there; nx's q2
  * there against the DUT's bit of edge k-1; nr's q3 (taken at edge k + 1/2, kept until edge k + 3/2,
  * both moved by clkb's delay sk) 1.3 tper + sk after edge k against the DUT's bit of edge k
  let err = 0
  let errx = 0
  let errr = 0
  let glitch = 0
  let qndip = 0
  let tcq_r_max = 0
  let tcq_f_max = 0
  let tcq_r_min = 1
  let tcq_f_min = 1
  let k = 2
  while k < n
    let te0 = 2e-9 + k*tp
    let ts = te0 + 0.8*tp
    let tr = te0 + 1.3*tp + sk
    if new = 1
      let e = bits[k]
      let ep = bits[k-1]
    else
      let e = bits[k-1]
      let ep = bits[k-2]
    end
    meas tran qs find v(q) at=$&ts
    if (qs > vh) ne e
      let err = err + 1
    end
    meas tran qs2 find v(q2) at=$&ts
    if (qs2 > vh) ne ep
      let errx = errx + 1
    end
    meas tran qs3 find v(q3) at=$&tr
    if (qs3 > vh) ne e
      let errr = errr + 1
    end
    let ta = te0 - 0.05*tp
    if timed = 1
      if e = ep
        meas tran qmax max v(q) from=$&ta to=$&ts
        meas tran qmin min v(q) from=$&ta to=$&ts
        if e = 1
          let dv = vs - qmin
        else
          let dv = qmax
        end
        if dv > glitch
          let glitch = dv
        end
        * the slave node s (s = not q) on the same edge: its largest move from the level it keeps
        meas tran smax max v(xdut.s) from=$&ta to=$&ts
        meas tran smin min v(xdut.s) from=$&ta to=$&ts
        if e = 0
          let ds = vs - smin
        else
          let ds = smax
        end
        if ds > qndip
          let qndip = ds
        end
      else
        let tb = te0 + 0.3*tp
        meas tran tc when v(clk)=$&vh rise=1 from=$&ta to=$&tb
        meas tran tq when v(q)=$&vh cross=1 from=$&ta to=$&ts
        let dt = tq - tc
        if e = 1
          if dt > tcq_r_max
            let tcq_r_max = dt
          end
          if dt < tcq_r_min
            let tcq_r_min = dt
          end
        else
          if dt > tcq_f_max
            let tcq_f_max = dt
          end
          if dt < tcq_f_min
            let tcq_f_min = dt
          end
        end
      end
    end
    let k = k + 1
  end
  let off_ps = 1e12*off
  let sk_ps = 1e12*sk
  echo "run $&run: tper $&tp tedge $&te toff_ps $&off_ps skew_ps $&sk_ps errors $&err nx errors $&errx nr errors $&errr"
  * ---- bookkeeping
  if run = 1
    let err_1ghz = err + errx + errr
    let tcq_rise_min_ps = 1e12*tcq_r_min
    let tcq_rise_max_ps = 1e12*tcq_r_max
    let tcq_fall_min_ps = 1e12*tcq_f_min
    let tcq_fall_max_ps = 1e12*tcq_f_max
    let q_glitch_mv = 1e3*glitch
    let s_move_mv = 1e3*qndip
    meas tran iavg avg i(vdut) from=10e-9 to=42e-9
    let i_vdd_ua = -1e6*iavg
    meas tran icavg avg i(vck) from=10e-9 to=42e-9
    let i_clock_ua = -1e6*icavg
    * charge through the clk pin over a rising edge, and through d over its rising edge at bit 14
    meas tran qck integ i(vclk) from=11.9e-9 to=12.2e-9
    meas tran qd integ i(vd) from=15.4e-9 to=15.9e-9
    let cin_clk_ff = -1e15*qck/vs
    let cin_d_ff = -1e15*qd/vs
    * the phase cp: clk pin -> cp delay, cp's 10-90 % edges (the 12th edge)
    let v10 = 0.1*vs
    let v90 = 0.9*vs
    meas tran tp1 when v(clk)=$&vh rise=12
    meas tran tp2 when v(cp)=$&vh rise=12
    meas tran tr1 when v(cp)=$&v10 rise=12
    meas tran tr2 when v(cp)=$&v90 rise=12
    meas tran tf1 when v(cp)=$&v90 fall=12
    meas tran tf2 when v(cp)=$&v10 fall=12
    let tcp_rise_ps = 1e12*(tp2 - tp1)
    let cp_rise_ps = 1e12*(tr2 - tr1)
    let cp_fall_ps = 1e12*(tf2 - tf1)
  end
  if run >= 2
    if run <= 8
      if err = 0
        let su_pass = off
      else
        let su_fail = off
      end
    end
  end
  if run >= 9
    if run <= 15
      if err = 0
        let ho_pass = off
      else
        let ho_fail = off
      end
    end
  end
  if run = 16
    let err_edge300p = err + errx + errr
  end
  if run = 17
    let err_edge1n_250mhz = err + errx + errr
  end
  if run = 18
    let err_phase50n = err + errx + errr
    let q_glitch_phase50n_mv = 1e3*glitch
  end
  if run >= 19
    if run <= 25
      if (err + errx + errr) = 0
        let rl_pass = sk
      else
        let rl_fail = sk
      end
    end
  end
  if run >= 26
    if run <= 32
      if (err + errx + errr) = 0
        let re_pass = -sk
      else
        let re_fail = -sk
      end
    end
  end
  if run >= 33
    if run <= 39
      if err = 0
        let su2_pass = off
      else
        let su2_fail = off
      end
    else
      if err = 0
        let ho2_pass = off
      else
        let ho2_fail = off
      end
    end
  end
  let run = run + 1
end
* ---- run 47: stopped clock, 10 us after the last edge; the main flip-flop's clock slowed to 20 us
alterparam tper = 20e-6
alterparam toff = -10e-6
alterparam tedge = 40e-12
alterparam tsk = 0
reset
save v(vdd) v(qsl0) v(qsl1) v(qsh0) v(qsh1)
tran 1n 10.003u 0 5n
let vs = v(vdd)[0]
* the largest move of each q from its stored level (0 or vdd) from 3 ns to 10.003 us, mV; and the
* count of the four that hold (q on the stored side of vdd/2 throughout)
meas tran a0 max v(qsl0) from=3n to=10.003u
meas tran a1 min v(qsl1) from=3n to=10.003u
meas tran a2 max v(qsh0) from=3n to=10.003u
meas tran a3 min v(qsh1) from=3n to=10.003u
let stop_low_0_move_mv = 1e3*a0
let stop_low_1_move_mv = 1e3*(vs - a1)
let stop_high_0_move_mv = 1e3*a2
let stop_high_1_move_mv = 1e3*(vs - a3)
let stop_held = (a0 lt vs/2) + (a1 gt vs/2) + (a2 lt vs/2) + (a3 gt vs/2)
echo "run 47: stopped clock, 10 us; stored values held $&stop_held of 4"
let setup_ps = -1e12*su_pass
let hold_ps = 1e12*ho_pass
let setup_edge200p_ps = -1e12*su2_pass
let hold_edge200p_ps = 1e12*ho2_pass
let race_late_ps = 1e12*rl_pass
let race_early_ps = 1e12*re_pass
print err_1ghz tcq_rise_min_ps tcq_rise_max_ps tcq_fall_min_ps tcq_fall_max_ps q_glitch_mv s_move_mv
print i_vdd_ua i_clock_ua cin_clk_ff cin_d_ff tcp_rise_ps cp_rise_ps cp_fall_ps
print setup_ps hold_ps setup_edge200p_ps hold_edge200p_ps race_late_ps race_early_ps
print err_edge300p err_edge1n_250mhz err_phase50n q_glitch_phase50n_mv
print stop_held stop_low_0_move_mv stop_low_1_move_mv stop_high_0_move_mv stop_high_1_move_mv
.endc
.end
