dff_st bench: the reference flip-flop of the benches (benches/loads/dff_st.spice, no cell of the IP), PRBS data at swept offsets from the clock edge, self-checked
* What it checks, one run a line of the run list in the control block:
*   run 1        1 GHz clock, 40 ps edges; d changes mid-way between edges: every bit taken, clock-to-q
*                rise and fall, the largest move of q and of the slave node s on an edge that keeps q,
*                average supply current, charge into clk and d over one edge
*   runs 2..8    setup limit: bisection on the data offset, the new bit must be taken at its edge
*   runs 9..15   hold limit: bisection on the data offset, the old bit must be kept at the edge
*   run 16       clock edges of 300 ps (0 to 100 %) at 1 GHz
*   run 17       clock edges of 1 ns at 250 MHz
*   run 18       a 100 ns clock period (50 ns in each phase: dynamic storage), 10 bits
*   run 19       as run 1 with 3 fF on q in place of 20 fF (the lightest load in the blocks: one d input
*                and no wire), where a disturbance on an edge moves q most
*   runs 20..33  setup and hold limits as runs 2..15 with clock edges of 200 ps (the slowest clock edge in
*                the blocks, des8's buffered clk_e: 138..174 ps, 10-90 %)
*   run 34       stopped clock: four more flip-flops take a 0 or a 1 on a clock edge at 2 ns, then the
*                clock stands low (two of them) or high (two) for 10 us while d holds the opposite
*                value: stop_held counts the four that keep their bit, stop_*_move_mv the largest move
*                of each q from its stored level
* Offsets: toff = time of d's 50 % point minus the clock source's 50 % rising point (the 50 ohm and the
*   pin load add under 1 ps). The bench prints setup_ps = -toff at the setup limit and hold_ps = toff at
*   the hold limit, each the passing end of its bisection bracket, within 6 ps of the limit.
* Stimulus: clk from 0 to vdd behind 50 ohm (the lane plan's bench clocks); d: 40 bits (0, then the first
*   39 of PRBS7, x^7 + x^6 + 1 seeded with ones), 40 ps ramps behind 500 ohm; bit k is taken on the
*   clock edge at t0 + k * tper when toff < 0.
* Load: 20 fF on q (the largest load in the blocks: a ser_mux4 NAND3 input and 5 fF of wire); 3 fF in run 19.
* Run from the project root:
*   python3 -m celsi.ngspice benches/loads/dff_st_tb.spice --header HEADER --out build/run/flop/dff_tb/CORNER
* Prints: one line a run (errors), then the figures (err_* count bits taken wrongly; q_glitch_*: the largest
*   move of q, mV, on the edges that keep its value; s_move_*: the largest move of the slave node s from
*   the level it keeps on those edges, mV; stop_*: run 34).

*** include
.include header.spice
.include benches/loads/dff_st.spice

*** options
.options method=gear reltol=1e-4

*** parameters
.param t0=2n tper=1n tedge=40p toff=-0.5n nchk=40 cl=20f

*** supply (the flop's alone)
vsup vdd 0 {vdd}

*** clock behind 50 ohm, 50 % rising points at t0 + k * tper
vck ck_s 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rck ck_s clk 50

*** data behind 500 ohm, bit k from t0 + k * tper + toff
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
rd d_s d 500

*** DUT and load
xdut d clk q vdd 0 dff_st
cl q 0 {cl}

*** stopped clock (run 34): four more flip-flops, each 20 fF on q. Clock "l" takes its last bit at 2 ns
* and stops low at 2.5 ns; clock "h" takes its last bit at 2 ns and stops high. d holds the bit to be
* stored until 2.3 ns and then the opposite one (the next flip-flop of a shift register sees this),
* so that every dynamic or floating node would be pulled away from its stored level. Both clocks and
* data behind the same source resistances as above; the flip-flops run along in runs 1..33 unread.
vckl ckl_s 0 PWL(0 0 0.98n 0 1.02n {vdd} 1.48n {vdd} 1.52n 0 1.98n 0 2.02n {vdd} 2.48n {vdd} 2.52n 0)
vckh ckh_s 0 PWL(0 0 0.98n 0 1.02n {vdd} 1.48n {vdd} 1.52n 0 1.98n 0 2.02n {vdd})
rckl ckl_s ckl 50
rckh ckh_s ckh 50
vds0 ds0_s 0 PWL(0 0 2.28n 0 2.32n {vdd})
vds1 ds1_s 0 PWL(0 {vdd} 2.28n {vdd} 2.32n 0)
rds0 ds0_s ds0 500
rds1 ds1_s ds1 500
xsl0 ds0 ckl qsl0 vdd 0 dff_st
xsl1 ds1 ckl qsl1 vdd 0 dff_st
xsh0 ds0 ckh qsh0 vdd 0 dff_st
xsh1 ds1 ckh qsh1 vdd 0 dff_st
csl0 qsl0 0 20f
csl1 qsl1 0 20f
csh0 qsh0 0 20f
csh1 qsh1 0 20f

.control
compose bits values 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
* bisection brackets (s): setup [pass, fail], hold [fail, pass]
let su_pass = -0.5e-9
let su_fail = 0.25e-9
let ho_fail = -0.25e-9
let ho_pass = 0.5e-9
let su2_pass = -0.5e-9
let su2_fail = 0.25e-9
let ho2_fail = -0.25e-9
let ho2_pass = 0.5e-9
* results, made here so that they outlive each run's plot
let err_1ghz = -1
let tcq_rise_min_ps = 0
let tcq_rise_max_ps = 0
let tcq_fall_min_ps = 0
let tcq_fall_max_ps = 0
let q_glitch_mv = 0
let s_move_mv = 0
let s_move_3ff_mv = 0
let i_vdd_ua = 0
let cin_clk_ff = 0
let cin_d_ff = 0
let err_edge300p = -1
let err_edge1n_250mhz = -1
let err_phase50n = -1
let q_glitch_phase50n_mv = 0
let err_3ff = -1
let tcq_rise_3ff_ps = 0
let tcq_fall_3ff_ps = 0
let q_glitch_3ff_mv = 0
let timed = 0
let run = 1
while run <= 33
  * ---- this run's settings
  let tp = 1e-9
  let te = 40e-12
  let n = 40
  let off = -0.5e-9
  let new = 1
  * clock-to-q and the move of q are read on the runs that must pass (1, 16..18)
  let timed = (run = 1) | ((run >= 16) & (run <= 19))
  let c = 20e-15
  if run = 19
    let c = 3e-15
  end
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
  if run >= 20
    let te = 200e-12
    if run <= 26
      let off = (su2_pass + su2_fail)/2
    else
      let off = (ho2_fail + ho2_pass)/2
      let new = 0
    end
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
  alterparam tper = $&tp
  alterparam tedge = $&te
  alterparam toff = $&off
  alterparam cl = $&c
  reset
  save v(clk) v(d) v(q) v(vdd) v(xdut.s) i(vsup) i(vck) i(vd)
  let tstop = 2e-9 + (n + 1)*tp
  let tmax = tp/100
  if tmax > 20e-12
    let tmax = 20e-12
  end
  tran 2p $&tstop 0 $&tmax
  let vs = v(vdd)[0]
  let vh = 0.5*vs
  * ---- check every edge k = 2 .. n-1: q 0.8 tper after edge k against the bit expected there
  let err = 0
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
        * the slave node s (q = s) on the same edge: its largest move from the level it keeps
        meas tran smax max v(xdut.s) from=$&ta to=$&ts
        meas tran smin min v(xdut.s) from=$&ta to=$&ts
        if e = 1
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
  echo "run $&run: tper $&tp tedge $&te toff_ps $&off_ps errors $&err"
  * ---- bookkeeping
  if run = 1
    let err_1ghz = err
    let tcq_rise_min_ps = 1e12*tcq_r_min
    let tcq_rise_max_ps = 1e12*tcq_r_max
    let tcq_fall_min_ps = 1e12*tcq_f_min
    let tcq_fall_max_ps = 1e12*tcq_f_max
    let q_glitch_mv = 1e3*glitch
    let s_move_mv = 1e3*qndip
    meas tran iavg avg i(vsup) from=10e-9 to=42e-9
    let i_vdd_ua = -1e6*iavg
    * charge through the clock pin over a rising edge, and through d over its rising edge at bit 14
    meas tran qck integ i(vck) from=11.9e-9 to=12.2e-9
    meas tran qd integ i(vd) from=15.4e-9 to=15.9e-9
    let cin_clk_ff = -1e15*qck/vs
    let cin_d_ff = -1e15*qd/vs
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
    let err_edge300p = err
  end
  if run = 17
    let err_edge1n_250mhz = err
  end
  if run = 18
    let err_phase50n = err
    let q_glitch_phase50n_mv = 1e3*glitch
  end
  if run >= 20
    if run <= 26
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
  if run = 19
    let err_3ff = err
    let tcq_rise_3ff_ps = 1e12*tcq_r_max
    let tcq_fall_3ff_ps = 1e12*tcq_f_max
    let q_glitch_3ff_mv = 1e3*glitch
    let s_move_3ff_mv = 1e3*qndip
  end
  let run = run + 1
end
* ---- run 34: stopped clock, 10 us after the last edge; the main flip-flop's clock slowed to 20 us
alterparam tper = 20e-6
alterparam toff = -10e-6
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
echo "run 34: stopped clock, 10 us; stored values held $&stop_held of 4"
let setup_ps = -1e12*su_pass
let hold_ps = 1e12*ho_pass
let setup_edge200p_ps = -1e12*su2_pass
let hold_edge200p_ps = 1e12*ho2_pass
print err_1ghz tcq_rise_min_ps tcq_rise_max_ps tcq_fall_min_ps tcq_fall_max_ps q_glitch_mv s_move_mv
print i_vdd_ua cin_clk_ff cin_d_ff
print setup_ps hold_ps setup_edge200p_ps hold_edge200p_ps
print err_edge300p err_edge1n_250mhz err_phase50n q_glitch_phase50n_mv
print err_3ff tcq_rise_3ff_ps tcq_fall_3ff_ps q_glitch_3ff_mv s_move_3ff_mv
print stop_held stop_low_0_move_mv stop_low_1_move_mv stop_high_0_move_mv stop_high_1_move_mv
.endc
.end
