stb_path: the strobe path after its preamp (stb_buf, stb_trim, clk_buf) at 32 codes, duty error and supply sensitivity
* ---------------------------------------------------------------------------------------------------
* What it prints (schematic, one corner a run)
*   For each code 0..31 (t0 the LSB), one line
*     path_code K pre_rise_ps A pre_fall_ps B buf_rise_ps C buf_fall_ps D trim_rise_ps E trim_fall_ps F
*       path_e_ps G path_o_ps H duty_ps J
*   pre_*:  the pad's 50 % crossing (vtt) to the preamp's differential zero crossing, strobe rising and
*           falling; buf_*, trim_*: each block's input to output at 50 % of vdd;
*   path_e_ps: the preamp's rising zero crossing to clk_e's rising 50 % point (stb_buf + stb_trim +
*           clk_buf); path_o_ps: the preamp's falling zero crossing to clk_o's rising 50 % point;
*   duty_ps: clk_o's rise less clk_e's rise less one UI (500 ps); the pad's strobe is an exact 50 %
*           clock, so this is the whole receiver's duty error (preamp included), in sampling time:
*           clk_o's slicer samples duty_ps later in its eye than clk_e's.
*   and "trim_code K delay_ps E" (python3 -m celsi.trim reads these: step_max_ps, range_ps, reversals),
*   "current_code K i_buf_ma .. i_trim_ma .. i_clk_ma .." (each block's mean supply current, 3..5 ns;
*   clk_buf's includes the charge of its loads and its wire).
*   Supply sensitivity: at codes 0, 16 and 31 the path's supply (stb_buf, stb_trim, clk_buf and the clock
*   loads; the preamp stays on vdd) is set 20 mV below and above vdd; one line each
*     supply_code K dv_mv M path_low_ps P path_high_ps Q
*   (python3 -m celsi.trim --path LOG prints the figures of the path from these lines, setting 0's).
*   Every run, settings 1, 2 and 3 too (stb_trim's range setting s1 s0), also prints
*     setting_code S K path_e_ps G path_o_ps H duty_ps J trim_rise_ps E i_trim_ma I dv_mv M
*   op_balance: stb_buf's node voltages and supply current at balance, behind a second rx_preamp
*   whose two inputs sit on vtt (V, uA).
* Sources and loads: every neighbour the real block of the lane, as in benches/trim.spice: the strobe's
*   1 GHz pattern from a driver-like source (0 to vdd, 60 ps edges) behind 300 ohm through both pads
*   and chan_3mm into rx_term; rx_preamp on rx_bias loaded by stb_buf and two rx_sa with rx_sr (as in
*   lane/rx_strobe.spice); on clk_e and clk_o each eight rx_sa clock inputs and eight des8 clock
*   inputs (des8_clocks of benches/loads/des8_clocks.spice: des8's own four-inverter phase buffers with
*   its dff_ms flip-flops' clock gates, the load of benches/trim.spice and of the model's strobe runs),
*   and on clk_e des_div itself (cells/des_div.spice, rst low so that it divides, wclk unloaded), all
*   on the load supply vdd_s; no ideal capacitor stands in for a load; clk_buf carries the wire.
* Run from the project root (a design run; signoff's header serves the same way):
*   python3 -m celsi.ngspice benches/blocks/stb_path.spice --header HEADER
*   (134 runs; with the five-bit trim's 38 runs and ngspice's default 1 ps step limit it took 53 to 56
*   minutes a corner, the three corners side by side on a shared host; this deck's 5 ps limit and 134 runs
*   were not timed in full)
* ---------------------------------------------------------------------------------------------------

* ---- include ------------------------------------------------------------------------------------
.include header.spice
.include cells/ubump_pad.spice
.include cells/rx_term.spice
.include cells/rx_bias.spice
.include cells/rx_preamp.spice
.include cells/rx_sa.spice
.include cells/rx_sr.spice
.include cells/stb_buf.spice
.include cells/stb_trim.spice
.include cells/clk_buf.spice
.include cells/des_div.spice
.include cells/dff_msr.spice
.include channel/chan_3mm.spice
.include benches/loads/des8_clocks.spice
.include benches/loads/byte_clock_load.spice

* ---- options ------------------------------------------------------------------------------------
.options reltol=1e-4

* ---- parameters ---------------------------------------------------------------------------------
* b0..b4: the code; q0, q1: the setting's bits (s0, s1); dvs: the path supply's offset from vdd (V), for
* the supply sensitivity
.param b0=0 b1=0 b2=0 b3=0 b4=0 q0=0 q1=0 dvs=0

* ---- force --------------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
* the path's blocks and the clock loads on their own sources (currents), all at vdd + dvs
vbuf  vdd_b 0 {vdd+dvs}
vtrim vdd_t 0 {vdd+dvs}
vclk  vdd_c 0 {vdd+dvs}
vdds  vdd_s 0 {vdd+dvs}
vtts  vtt 0 {vtt}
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

* ---- DUT ----------------------------------------------------------------------------------------
xbias nbias vdd 0 rx_bias
xpre  pad vtt nbias sp sn vdd 0 rx_preamp
xsae  sp sn clk_e sae_p sae_n vdd 0 rx_sa
xsao  sp sn clk_o sao_p sao_n vdd 0 rx_sa
xsre  sae_n sae_p sre_q sre_qb vdd 0 rx_sr
xsro  sao_n sao_p sro_q sro_qb vdd 0 rx_sr
xbuf  sp sn stb vdd_b 0 stb_buf
xtrim stb t0 t1 t2 t3 t4 stbd s0 s1 vdd_t 0 stb_trim
xclk  stbd clk_e clk_o vdd_c 0 clk_buf

* ---- balance: a second preamp and stb_buf with pad = vref = vtt, for the operating point (op_balance)
xbpre vtt vtt nbias bsp bsn vdd 0 rx_preamp
vbbal vdd_bal 0 {vdd}
xbbuf bsp bsn bstb vdd_bal 0 stb_buf

* ---- loads: the byte's clock inputs ----------------------------------------------------------------
xbyte clk_e clk_o vdd_s 0 byte_clock_load

.control
set num_threads=1
* operating point of stb_buf at balance (its own preamp with both inputs on vtt)
op
let i_bal_ua = -i(vbbal)*1e6
echo "op_balance inp $&v(bsp) inn $&v(bsn) nbias_50u $&v(xbbuf.nbias_50u) tail1 $&v(xbbuf.tail1) o1p $&v(xbbuf.o1p) o1n $&v(xbbuf.o1n) tail2 $&v(xbbuf.tail2) mir $&v(xbbuf.mir) out $&v(bstb) i_buf_ua $&i_bal_ua"
destroy all
* setting 0's codes 0..31 at the nominal supply, then its codes 0, 16, 31 at vdd - 20 mV and vdd + 20 mV,
* then settings 1, 2, 3, codes 0..31 each at the nominal supply (a design run may cut first_run and runs)
let first_run = 0
let runs = 134
let run = first_run
while run < runs
  let setting = 0
  let dv = 0
  if run < 32
    let code = run
  end
  if run >= 32
    if run < 38
      let k = floor((run - 32)/2)
      let code = 16*k - floor(k/2)
      let dv = 0.02*(2*(run - 32 - 2*k) - 1)
    else
      let setting = 1 + floor((run - 38)/32)
      let code = run - 38 - 32*(setting - 1)
    end
  end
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
  alterparam dvs = $&dv
  reset
* 5 ps at most a time step (as benches/trim.spice; ngspice's default limit here is the 1 ps print step)
  tran 1p 6n 0 5p
  let vh = v(vdd_c)[0]/2
  let vt = v(vtt)[0]
  let vd = v(sp) - v(sn)
* the fourth strobe period (from 4 ns) is measured; the first three settle the path. The trim's delay can
* pass one strobe period (the long chain at the slow corner): it is read in hops of less than a period,
* through a2 (the short chain, setting 0) or l3 (the long chain), and a4 where the chains merge.
  meas tran tpr when v(pad)=$&vt rise=4
  meas tran tpf when v(pad)=$&vt fall=4
  meas tran tar when vd=0 rise=4
  meas tran taf when vd=0 fall=4
  meas tran tbr when v(stb)=$&vh rise=1 td=$&tar
  meas tran tbf when v(stb)=$&vh fall=1 td=$&taf
  if setting = 0
    meas tran thr when v(xtrim.a2)=$&vh rise=1 td=$&tbr
    meas tran thf when v(xtrim.a2)=$&vh fall=1 td=$&tbf
  else
    meas tran thr when v(xtrim.l3)=$&vh fall=1 td=$&tbr
    meas tran thf when v(xtrim.l3)=$&vh rise=1 td=$&tbf
  end
  meas tran tmr when v(xtrim.a4)=$&vh rise=1 td=$&thr
  meas tran tmf when v(xtrim.a4)=$&vh fall=1 td=$&thf
  meas tran ttr when v(stbd)=$&vh rise=1 td=$&tmr
  meas tran ttf when v(stbd)=$&vh fall=1 td=$&tmf
  meas tran ter when v(clk_e)=$&vh rise=1 td=$&ttr
  meas tran tor when v(clk_o)=$&vh rise=1 td=$&ttf
  let pre_r = (tar - tpr)*1e12
  let pre_f = (taf - tpf)*1e12
  let buf_r = (tbr - tar)*1e12
  let buf_f = (tbf - taf)*1e12
  let trim_r = (ttr - tbr)*1e12
  let trim_f = (ttf - tbf)*1e12
  let path_e = (ter - tar)*1e12
  let path_o = (tor - taf)*1e12
  let duty = (tor - ter)*1e12 - 500
  let dv_mv = dv*1e3
  meas tran i_b avg i(vbuf) from=3n to=5n
  meas tran i_t avg i(vtrim) from=3n to=5n
  meas tran i_c avg i(vclk) from=3n to=5n
  let ib = -i_b*1e3
  let it = -i_t*1e3
  let ic = -i_c*1e3
  if run < 32
    echo "path_code $&code pre_rise_ps $&pre_r pre_fall_ps $&pre_f buf_rise_ps $&buf_r buf_fall_ps $&buf_f trim_rise_ps $&trim_r trim_fall_ps $&trim_f path_e_ps $&path_e path_o_ps $&path_o duty_ps $&duty"
    echo "trim_code $&code delay_ps $&trim_r"
    echo "current_code $&code i_buf_ma $&ib i_trim_ma $&it i_clk_ma $&ic"
  end
  if run >= 32
    if run < 38
      let dv_abs = abs(dv_mv)
      if dv < 0
        set p_low = "$&path_e"
      else
        echo "supply_code $&code dv_mv $&dv_abs path_low_ps $p_low path_high_ps $&path_e"
      end
    end
  end
  echo "setting_code $&setting $&code path_e_ps $&path_e path_o_ps $&path_o duty_ps $&duty trim_rise_ps $&trim_r i_trim_ma $&it dv_mv $&dv_mv"
  destroy all
  let run = run + 1
end
.endc
.end
