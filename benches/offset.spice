CELSI receiver input offset before trim: each slicer of one rx_fe, on the real Vref DAC and line source
* ---------------------------------------------------------------------------------------------------
* What it measures
*   For slicer E (clk_e) and slicer O (clk_o) of one rx_fe, the pad - vref difference at which the
*   latched decision flips, found by bisection over transient runs inside one ngspice session (the
*   circuit, and with it a mismatch draw, stays the same for every run). Run by signoff once for each
*   mismatch sample (row rx_offset), it prints offset_mv twice, slicer E then slicer O, each the
*   absolute value (the row is absolute); offset_e_mv and offset_o_mv are the signed figures
*   (positive: the pad must stand above vref for the decision to flip to 1).
* Sources, each the real block of the lane
*   vref: vref_dac6 at code 32 (b5 high, b0 .. b4 low, held static from the rails as the register
*         block holds them), with its 1.82 pF hold capacitor and its string's output resistance.
*   pad:  the real sstl_drv held static high (in tied to vdd), its pad and the far-end pad joined
*         (two ubump_pad: the line's DC resistance, a few ohm, is left out), rx_term to the vtt
*         return, in which the search step sits: vtt_ret = vtt - 0.3 V + vstep. The pad then stands
*         at about (vdd * 100 + vtt_ret * 300) / 400, i.e. vtt + 0.75 * vstep at tt, behind the
*         driver's 300 ohm in parallel with the 100 ohm termination (75 ohm, the line's Thevenin
*         source), and the pad's 240 fF.
*   nbias: rx_bias with this preamp's tail (the DC offset does not depend on the other tails).
* Procedure of one run (3.3 ns): vstep holds the E level until 1.5 ns and the O level after it;
*   clk_e rises at 0.3 ns and 1.3 ns, clk_o at 0.8, 1.8 and 2.8 ns (1 GHz, 40 ps edges behind 50 ohm);
*   q_e is read at 1.75 ns (the 1.3 ns decision), q_o at 3.25 ns (the 2.8 ns decision). pad - vref is
*   read 50 ps before each of those clock edges (the held levels before that edge's kickback). Each
*   of the 10 runs halves both search intervals of vstep, which start at -40 .. +40 mV (pad - vref
*   about -30 .. +30 mV about the 2.2 mV by which code 32 stands above VDD/2): resolution
*   80 mV * 0.75 / 2^10 = 0.06 mV at the pad. The figure is the mean of pad - vref at the two ends of
*   the final interval; a search that never took one side (an offset beyond the interval) prints a
*   message and an offset of 1000 mV, which fails the row.
* Run: signoff sim signoff/celsi.toml offset --corner tt_025C_1v80 -j 1 (the row's 30 samples; -j caps
*   the samples run at once): about 30 s of one core a sample (ngspice's user + system time, with the
*   step control below, on samples 1, 10 and 20 of that row at tt: 29.3, 30.4 and 28.3 s; the earlier
*   control, gear with a 2 ps maximum step, took 85.8, 83.0 and 88.5 s on the same samples). Run so at
*   tt (schematic, 30 samples), with the earlier control:
*   worst 17.9 mV (sample 10, slicer E); standard deviation 6.5 mV (E) and 7.2 mV (O); without
*   mismatch (the same deck with the kit's tt section through python3 -m celsi.ngspice) +0.83 mV on
*   both slicers.
* ---------------------------------------------------------------------------------------------------

*** include: the level above the leaves (signoff supplies the leaf cells and the models)
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)

*** options and step control
* Trapezoidal integration (ngspice's default method), reltol 1e-4, and a 10 ps maximum time step (the
* tran line's fourth field; tstep stays 2 ps). About 420 time points a run against 1 715 with gear and
* the 2 ps maximum step that a tran line without tmax gets. Compared on the same mismatch draws (the
* row's samples 1, 10 and 20 at tt, sample 10 at ss_125C_1v71 and ff_n40C_1v89; schematic), offset_e_mv
* and offset_o_mv in mV:
*   control                        tt s1            tt s10           tt s20           ss s10           ff s10
*   gear, 2 ps max (earlier)    -3.4031 -5.3311  17.8808 13.5025  -3.3666  5.6291  17.5041 14.4651  18.6831 15.2260
*   gear, 1 ps max (reference)  -3.4616 -5.3279  17.8221 13.5019  -3.3666  5.5707     -       -        -       -
*   trap, 10 ps max (this one)  -3.4616 -5.3279  17.8221 13.5019  -3.3667  5.5707  17.5034 14.4651  18.6831 15.2261
* (reference: gear, reltol 1e-4, tran 1p 3.3n 0 1p.) Each tt figure agrees with the reference to
* 0.0002 mV, and the ss and ff figures with the earlier control to 0.001 mV. The earlier control sits one
* search step (0.06 mV) off the reference on three of the six tt figures: a threshold that lies within
* about 0.02 mV of a search midpoint can take either side, and finer search runs about the final interval (on
* five of the six figures) put the two controls' thresholds 0.006 .. 0.025 mV apart. Rejected: gear at
* 10 ps (ff s10 E 0.18 mV off), gear or trap with reltol 1e-3 at 10 ps, and maximum steps of 15 .. 50 ps
* (one or more search steps off the reference at tt; 50 ps: 0.9 mV). Samples 2 and 15 against the same
* reference: this control -> 7.6187 11.1864 and -2.7872 -4.5884, the reference 7.6186 11.2447 and -2.7871
* -4.5885, the earlier control 7.6186 11.3032 and -2.7872 -4.6584 (sample 2, slicer O: each control one
* search step off the reference, on either side). Run with this control (signoff sim, tt, 30 samples,
* -j 3: 251 s of wall time, 748 s of CPU): worst 17.82 mV (sample 10, slicer E), standard deviation
* 6.54 mV (E) and 7.15 mV (O); 39 of the 60 figures within 0.004 mV of the earlier control's, 20 one
* search step (0.06 .. 0.07 mV) and one two steps (sample 2, slicer O) from them.
.options reltol=1e-4

*** parameters: clock edge
.param tr=40p

*** supplies
vfe   vdd_fe 0 {vdd}
vb    vdd_b 0 {vdd}
vtts  vtt 0 {vtt}

*** bias
xbias nbias vdd_b 0 rx_bias

*** vref: the DAC at code 32
xdac 0 0 0 0 0 vdd_b vref vdd_b 0 vref_dac6

*** pad: the real driver held high, both pads, the termination to the vtt return with the step
xdrv vdd_b pad vdd_b 0 sstl_drv
xpadn pad vdd_b 0 ubump_pad
xpadf pad vdd_b 0 ubump_pad
xterm pad vtt_ret rx_term
vstep vtt_ret vtt_off pwl(0 0 1.5n 0 1.52n 0)
voff vtt_off vtt -0.3

*** clocks: 1 GHz, 40 ps edges, through 50 ohm; clk_e rises at 0.3 ns, clk_o at 0.8 ns
vcke cke_s 0 pulse(0 {vdd} {0.3n-tr/2} {tr} {tr} {0.5n-tr} 1n)
vcko cko_s 0 pulse(0 {vdd} {0.8n-tr/2} {tr} {tr} {0.5n-tr} 1n)
rcke cke_s clk_e 50
rcko cko_s clk_o 50

*** DUT
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xdut.pa_p) and v(xdut.pa_n) name them
xdut pad vref clk_e clk_o nbias q_e q_o xdut.pa_p xdut.pa_n vdd_fe 0 rx_fe

*** latches start at q = 0 (released at t = 0)
.ic v(q_e)=0 v(q_o)=0

.control
set num_threads=1
let lo_e = -0.04
let hi_e = 0.04
let lo_o = -0.04
let hi_o = 0.04
* pad - vref at the two ends of each interval (filled as the search goes)
let dlo_e = 0
let dhi_e = 0
let dlo_o = 0
let dhi_o = 0
let k = 0
while k < 10
  let mid_e = (lo_e + hi_e)/2
  let mid_o = (lo_o + hi_o)/2
  alter @vstep[pwl] = [ 0 $&mid_e 1.5e-9 $&mid_e 1.52e-9 $&mid_o 4e-9 $&mid_o ]
  tran 2p 3.3n 0 10p
  let vh = v(vdd_fe)[0]/2
  meas tran qe_end find v(q_e) at=1.75n
  meas tran qo_end find v(q_o) at=3.25n
  let dpv = v(pad) - v(vref)
  meas tran de find dpv at=1.25n
  meas tran do find dpv at=2.75n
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
  set de_s = "$&de"
  set do_s = "$&do"
  echo "step $&k: vstep E $&mid_e decides $dec_e at pad - vref $de_s; vstep O $&mid_o decides $dec_o at $do_s"
  destroy all
  if $dec_e eq 1
    let hi_e = mid_e
    let dhi_e = $de_s
  else
    let lo_e = mid_e
    let dlo_e = $de_s
  end
  if $dec_o eq 1
    let hi_o = mid_o
    let dhi_o = $do_s
  else
    let lo_o = mid_o
    let dlo_o = $do_s
  end
  let k = k + 1
end
* a search that never took one side has no pad - vref at that end: it fails
let both_e = (lo_e gt -0.04) & (hi_e lt 0.04)
let both_o = (lo_o gt -0.04) & (hi_o lt 0.04)
if both_e = 0
  echo "offset search of slicer E did not bracket a flip"
  let dlo_e = 1
  let dhi_e = 1
end
if both_o = 0
  echo "offset search of slicer O did not bracket a flip"
  let dlo_o = 1
  let dhi_o = 1
end
let offset_e_mv = 1000*(dlo_e + dhi_e)/2
let offset_o_mv = 1000*(dlo_o + dhi_o)/2
let abs_e = abs(offset_e_mv)
let abs_o = abs(offset_o_mv)
echo "offset_e_mv = $&offset_e_mv"
echo "offset_o_mv = $&offset_o_mv"
echo "offset_mv = $&abs_e"
echo "offset_mv = $&abs_o"
.endc
.end
