rx_sa hysteresis and regeneration: the threshold after a -200 mV and after a +200 mV decision, and tau
* What it shows: the slicer's memory of its last decision. Each transient clocks the slicer four times
*   (clk rises at 1, 2, 3 and 4 ns): cycle 1 decides -200 mV, cycle 2 a test input va, cycle 3 +200 mV,
*   cycle 4 a test input vb (differential inp - inn at the slicer's input, switched mid-reset at 0.7 ns
*   after each rise of clk). Bisection on va and on vb side by side, 14 transient runs from [-10, +10] mV
*   (20 mV / 2^14 = 1.2 uV), each decision read from rx_sr's q at 0.45 ns after the rise of clk (1 for
*   inp above inn). thr_after_low_v is va's threshold (after the -200 mV decision), thr_after_high_v is
*   vb's (after +200 mV); hysteresis_v = thr_after_low_v - thr_after_high_v (positive: the slicer
*   favours repeating its last decision). A search whose ends give the same decision prints no threshold
*   and the bench fails (search_ok = 0).
*   Then one transient for the regeneration time constant: cycles of -200 mV, +20 mV, -200 mV, +2 mV;
*   tau_s: in the +2 mV decision, the time that the regenerating nodes' difference xp - xn takes to grow
*   from 50 mV to 400 mV, divided by ln(8) (the growth exp(t / tau) of the cross-coupled pair);
*   tau_dec_s = (t2 - t20) / ln(10), with t20 and t2 the clk 50 % -> falling regenerating node (xn) 50 %
*   delays of the +20 mV and +2 mV decisions, the same constant read from the decision times.
* Input: the preamp's contracted output common mode, VDD - 0.4 V, each side through 3.3 kohm (the preamp's
*   load resistor, its output impedance), 50 ps edges. Clock: 1 GHz, 40 ps edges behind 50 ohm; its
*   complement for the load's register clock. Load: rx_sr (s = outn, r = outp), its q loaded by des8's
*   input stage (benches/loads/des8_input.spice: des8's input inverter and its first flip-flop, clocked
*   as des8 clocks the E register: ckp = the complement of the slicer's clock, ckn = the clock) and by
*   rx_fe's route estimate from the latch to des8 (10 fF, rx_fe's cw_q_e).
* Run from the project root:
*   python3 -m celsi.ngspice benches/blocks/rx_sa_hyst.spice --header HEADER --out build/runs/sa_hyst/CORNER
* Prints search_ok, thr_after_low_v, thr_after_high_v, hysteresis_v, search_step_v, tau_s, tau_dec_s,
*   t_dec20_s, t_dec2_s, t_clk_q20_s, t_clk_q2_s.

.include header.spice
.include cells/rx_sa.spice
.include cells/rx_sr.spice
.include cells/dff_ms.spice
.include benches/loads/des8_input.spice
.options method=gear reltol=1e-4
.param cm={vdd-0.4} tr=40p

vsa vdd_sa 0 {vdd}
vl  vdd_l 0 {vdd}
* the two inputs: bench pwl sources (rewritten each run) through 3.3 kohm each
vinp inp_s 0 pwl(0 {cm})
vinn inn_s 0 pwl(0 {cm})
rinp inp_s inp 3.3k
rinn inn_s inn 3.3k
* clock and its complement: 1 GHz, 50 % points at k ns, 40 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} {1n-tr/2} {tr} {tr} {0.5n-tr} 1n)
vclkb clkb_s 0 pulse({vdd} 0 {1n-tr/2} {tr} {tr} {0.5n-tr} 1n)
rclk clk_s clk 50
rclkb clkb_s clkb 50
* DUT and its next stages
xdut inp inn clk outp outn vdd_sa 0 rx_sa
xsr outn outp q qb vdd_l 0 rx_sr
xld q clkb clk se0 vdd_l 0 des8_input
cq q 0 10f

.control
set num_threads=1
op
let cm0 = v(vdd_sa) - 0.4
set cms = "$&cm0"
destroy all
* runs 0 and 1 check the search's ends (-10 mV must decide 0 and +10 mV 1 in both test cycles);
* runs 2 .. 15 bisect va and vb
let lo_a = -0.01
let hi_a = 0.01
let lo_b = -0.01
let hi_b = 0.01
set okv = 1
let k = 0
while k < 16
  let va = (lo_a + hi_a)/2
  let vb = (lo_b + hi_b)/2
  if k = 0
    let va = lo_a
    let vb = hi_b
  end
  if k = 1
    let va = hi_a
    let vb = lo_b
  end
  let h0 = $cms - 0.1
  let h1 = $cms + 0.1
  let pa = $cms + va/2
  let pb = $cms + vb/2
  let na = $cms - va/2
  let nb = $cms - vb/2
  alter @vinp[pwl] = [ 0 $&h0 1.7e-9 $&h0 1.75e-9 $&pa 2.7e-9 $&pa 2.75e-9 $&h1 3.7e-9 $&h1 3.75e-9 $&pb 5e-9 $&pb ]
  alter @vinn[pwl] = [ 0 $&h1 1.7e-9 $&h1 1.75e-9 $&na 2.7e-9 $&na 2.75e-9 $&h0 3.7e-9 $&h0 3.75e-9 $&nb 5e-9 $&nb ]
  tran 1p 4.6n 0 5p
  let vh = v(vdd_l)[0]/2
  meas tran q1 find v(q) at=1.45n
  meas tran qa find v(q) at=2.45n
  meas tran q3 find v(q) at=3.45n
  meas tran qb4 find v(q) at=4.45n
  set da = 0
  set db = 0
  if qa gt vh
    set da = 1
  end
  if qb4 gt vh
    set db = 1
  end
  if q1 gt vh
    set okv = 0
  end
  if q3 lt vh
    set okv = 0
  end
  destroy all
  if k = 0
    if $da = 1
      set okv = 0
    end
    if $db = 0
      set okv = 0
    end
  end
  if k = 1
    if $da = 0
      set okv = 0
    end
    if $db = 1
      set okv = 0
    end
  end
  if k > 1
    if $da = 1
      let hi_a = va
    else
      let lo_a = va
    end
    if $db = 1
      let hi_b = vb
    else
      let lo_b = vb
    end
  end
  let k = k + 1
end
let thr_a = (lo_a + hi_a)/2
let thr_b = (lo_b + hi_b)/2
let hys = thr_a - thr_b
let res = hi_a - lo_a
echo "search_ok = $okv"
if $okv = 1
  echo "thr_after_low_v = $&thr_a"
  echo "thr_after_high_v = $&thr_b"
  echo "hysteresis_v = $&hys"
  echo "search_step_v = $&res"
end
* regeneration: -200 mV, +20 mV, -200 mV, +2 mV
let h0 = $cms - 0.1
let h1 = $cms + 0.1
let p20 = $cms + 0.01
let n20 = $cms - 0.01
let p2 = $cms + 0.001
let n2 = $cms - 0.001
alter @vinp[pwl] = [ 0 $&h0 1.7e-9 $&h0 1.75e-9 $&p20 2.7e-9 $&p20 2.75e-9 $&h0 3.7e-9 $&h0 3.75e-9 $&p2 5e-9 $&p2 ]
alter @vinn[pwl] = [ 0 $&h1 1.7e-9 $&h1 1.75e-9 $&n20 2.7e-9 $&n20 2.75e-9 $&h1 3.7e-9 $&h1 3.75e-9 $&n2 5e-9 $&n2 ]
tran 1p 4.6n 0 5p
let vh = v(vdd_sa)[0]/2
meas tran t_dec20 trig v(clk) val=$&vh rise=2 targ v(xdut.xn) val=$&vh fall=1 td=2n
meas tran t_dec2 trig v(clk) val=$&vh rise=4 targ v(xdut.xn) val=$&vh fall=1 td=4n
let tau_dec = (t_dec2 - t_dec20)/ln(10)
echo "t_dec20_s = $&t_dec20"
echo "t_dec2_s = $&t_dec2"
echo "tau_dec_s = $&tau_dec"
* the regenerating pair's own time constant: the +2 mV decision's node difference xp - xn grows from
* 50 mV to 400 mV as exp(t / tau)
let vdx = v(xdut.xp) - v(xdut.xn)
meas tran t_x50 when vdx=0.05 rise=1 td=4n
meas tran t_x400 when vdx=0.4 rise=1 td=4n
let tau = (t_x400 - t_x50)/ln(8)
echo "tau_s = $&tau"
meas tran t_q20 trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh rise=1 td=2n
meas tran t_q2 trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh rise=1 td=4n
echo "t_clk_q20_s = $&t_q20"
echo "t_clk_q2_s = $&t_q2"
quit
.endc
.end
