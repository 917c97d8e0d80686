drv_static: sstl_drv impedance by DC load line, rx_term value, ubump_pad and sstl_drv input capacitance
* What it runs (one corner a run; the runner's header gives models, .temp, vdd and vtt):
*   op   four sstl_drv, in held high or low through 200 ohm, each pad loaded by 100 ohm or 50 ohm
*        to vtt: Z = -(V100 - V50) / (I100 - I50) for each level (a two-point DC load line);
*        rx_term driven through 100 ohm from vtt +- 0.45 V: R = (V(pad) - vtt) / I.
*   ac   ubump_pad at pad = vtt through 50 ohm; sstl_drv input through 200 ohm at in = 0 and in = vdd:
*        C = Im(Y) / (2 pi f) at 1 GHz, Y = I / V, I taken from the source resistor.
*   tran one sstl_drv fed a 0 -> vdd -> 0 step with 50 ps edges through 200 ohm: charge drawn by
*        its input over the rising edge, Q / VDD = the input's effective large-signal capacitance.
* Bench elements (sources, load resistors) are ideal; the blocks under test are kit devices only.

.include header.spice
.include cells/sstl_drv.spice
.include cells/ubump_pad.spice
.include cells/rx_term.spice

vdd vdd 0 {vdd}
vtt vtt 0 {vtt}

* ---- DC load line: in high ----
rinh1 vdd inh1 200
xdh1 inh1 padh1 vdd 0 sstl_drv
rlh1 padh1 vtt 100
rinh2 vdd inh2 200
xdh2 inh2 padh2 vdd 0 sstl_drv
rlh2 padh2 vtt 50
* ---- DC load line: in low ----
rinl1 0 inl1 200
xdl1 inl1 padl1 vdd 0 sstl_drv
rll1 padl1 vtt 100
rinl2 0 inl2 200
xdl2 inl2 padl2 vdd 0 sstl_drv
rll2 padl2 vtt 50

* ---- rx_term at both line levels (vtt +- 0.45 V through 100 ohm gives about vtt +- 0.225 V) ----
vth tsh 0 {vtt+0.45}
rth tsh tph 100
xth tph vtt rx_term
vtl tsl 0 {vtt-0.45}
rtl tsl tpl 100
xtl tpl vtt rx_term

* ---- ubump_pad AC at vtt bias ----
vpad spad 0 dc {vtt} ac 1
rpad spad ppad 50
xpad ppad vdd 0 ubump_pad

* ---- sstl_drv input AC at in = 0 and in = vdd ----
vci0 sci0 0 dc 0 ac 1
rci0 sci0 ci0 200
xdc0 ci0 pc0 vdd 0 sstl_drv
rlc0 pc0 vtt 100
vci1 sci1 0 dc {vdd} ac 1
rci1 sci1 ci1 200
xdc1 ci1 pc1 vdd 0 sstl_drv
rlc1 pc1 vtt 100

* ---- sstl_drv input charge over a full-swing edge ----
vq sq 0 pulse(0 {vdd} 100p 50p 50p 950p 2n)
rq sq inq 200
xdq inq pq vdd 0 sstl_drv
rlq pq vtt 100

.control
op
set vdd_v = $&v(vdd)
let vt = v(vtt)
* currents out of the pad into the load, A
let ih1 = (v(padh1) - vt) / 100
let ih2 = (v(padh2) - vt) / 50
let il1 = (v(padl1) - vt) / 100
let il2 = (v(padl2) - vt) / 50
let z_high = -(v(padh1) - v(padh2)) / (ih1 - ih2)
let z_low = -(v(padl1) - v(padl2)) / (il1 - il2)
let voc_high = v(padh1) + z_high * ih1
let voc_low = v(padl1) + z_low * il1
let r_term_hi = (v(tph) - vt) / ((v(tsh) - v(tph)) / 100)
let r_term_lo = (v(tpl) - vt) / ((v(tsl) - v(tpl)) / 100)
let idd_high = -i(vdd)
echo "RESULT pad_high_100_v $&v(padh1)"
echo "RESULT pad_low_100_v $&v(padl1)"
echo "RESULT z_high_ohm $&z_high"
echo "RESULT z_low_ohm $&z_low"
echo "RESULT voc_high_v $&voc_high"
echo "RESULT voc_low_v $&voc_low"
echo "RESULT r_term_at_high_ohm $&r_term_hi"
echo "RESULT r_term_at_low_ohm $&r_term_lo"
ac lin 1 1e9 1e9
let ypad = ((v(spad) - v(ppad)) / 50) / v(ppad)
let c_pad = imag(ypad) / (2 * pi * 1e9)
let yin0 = ((v(sci0) - v(ci0)) / 200) / v(ci0)
let c_in_low = imag(yin0) / (2 * pi * 1e9)
let yin1 = ((v(sci1) - v(ci1)) / 200) / v(ci1)
let c_in_high = imag(yin1) / (2 * pi * 1e9)
echo "RESULT c_pad_f $&c_pad"
echo "RESULT c_in_at_in_low_f $&c_in_low"
echo "RESULT c_in_at_in_high_f $&c_in_high"
tran 1p 1.2n
let iq = (v(sq) - v(inq)) / 200
meas tran q_rise integ iq from=90p to=700p
let c_in_eff = q_rise / $vdd_v
echo "RESULT c_in_effective_f $&c_in_eff"
.endc
.end
