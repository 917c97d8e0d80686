* rx_preamp: receiver preamplifier, low-Vt nfet differential pair into res_high_po loads
*
* Function
*   Compares the pad (inp) with vref (inn; vtt for the strobe) and drives the two slicers of an
*   rx_fe (or the strobe's stb_buf) differentially. outp rises when inp rises above inn. For the
*   full line swing (VTT +- 225 mV) the pair steers nearly all of its tail current, so the output
*   is limited to about +-0.75 V differential; small inputs see a gain of about 4.7.
*
* Topology
*   xmt: tail nfet, a 4x mirror of rx_bias's diode (gate on nbias). xm1 (gate inp, drain outn) and
*   xm2 (gate inn, drain outp): low-Vt nfet pair on the tail node. xr1, xr2: res_high_po loads
*   from vdd to outn and outp. No feedback, no common-mode loop: the output common mode is set by
*   the tail current and the loads (see rx_bias for why the two resistors' ratio holds it).
*
* Ports (order of the block list): inp inn nbias outp outn vdd vss
*   inp    pad, 0.63 .. 1.12 V (VTT +- 225 mV over the supply range); gate of xm1.
*   inn    vref (vref_dac6) or vtt; gate of xm2.
*   nbias  from rx_bias, about 0.72 V.
*   outp, outn  to two rx_sa inputs (or stb_buf); each carries the estimated wire load cw_<net>.
*   vdd    1.71 .. 1.89 V; vss ground. nfet bodies and resistor bodies on vss.
*
* Operating point, measured by the blocks bench (python3 -m celsi.blocks, run by
* `signoff sim signoff/celsi.toml blocks --corner CORNER` at each corner), schematic, on signoff's
* corner header: typical passives at tt, resistors and capacitors high at ss, low at ff
* (deck benches/model/pa_ac.spice: rx_fe with its slicers in reset, pad = vref = VTT, nine tails on
* one rx_bias; the tail current is the tail device's drain current)
*   corner            tail current   tail node   output common mode (DC)
*   tt 1.80 V  25 C   239 uA         0.244 V     1.402 V
*   ss 1.71 V 125 C   190 uA         0.206 V     1.333 V
*   ff 1.89 V -40 C   301 uA         0.308 V     1.468 V
*   benches/blocks/rx_preamp_tb.spice (typical passives at every corner; not rerun) gave the output's
*   average with its 2 Gb/s pattern: 1.322 V (tt), 1.284 V (ss), 1.371 V (ff), lower than the DC
*   figure: with the pad high the tail node rises and the tail, not far from triode, carries more.
*
* Sizes and the reason for each (hand figures; the bench measures the real ones)
*   Loads xr1, xr2: res_high_po, w = 1 um (as rx_bias's reference), l = 9.1 um:
*        RL = Rhead + Rsh*(l + 0.247)/weff = 299 + 325*9.35 = 3.34 kohm.
*        Common mode: VDD - Itail*RL/2 = 1.80 - 240 uA*3.34k/2 = 1.40 V = VDD - 0.4 V (contract).
*        Bandwidth: f3dB = 1/(2 pi RL Cout); for 1 GHz or more at 2 Gb/s, Cout <= 48 fF: two slicer
*        inputs (about 2 x 6 fF), the pair's drain (about 6 fF), the loads' own capacitance, the
*        wire (5 fF) and the slicers' Miller share. Measured: see "Measured" below.
*        Full steering gives +-Itail*RL = +-0.80 V differential, well above the 300 mVpp needed.
*   Tail xmt: nfet_01v8, w = 80 um (16 fingers of 5 um), l = 0.5 um, 4 x rx_bias's diode: 4 x 65 uA
*        = 260 uA nominal; 239 uA measured at tt (the tail sits at 0.244 V, its copy at 0.72 V).
*   Pair xm1, xm2: nfet_01v8_lvt, w = 14 um (4 fingers of 3.5 um), l = 0.15 um.
*        Headroom at the slow corner: tail node = Vin,cm - Vgs. With vref = VTT = 0.855 V (ss) and
*        Vgs(lvt, about 110 uA, with body effect) = 0.655 V the tail keeps 0.20 V (0.206 V
*        measured at ss by the blocks bench's pa_ac, above).
*        A standard-Vt pair needs about 80 mV more Vgs at this density (0.716 V against 0.635 V at
*        100 uA, 16 um / 0.15 um, tt, measured on single devices), which would leave 0.12 V.
*        Offset: the kit's low-Vt mismatch is 5.456 mV*um / sqrt(W*L) per device, so for the pair
*        sigma(dVth) = sqrt(2)*5.456/sqrt(14*0.15) = 5.3 mV. The slicer adds its own sigma divided by
*        this stage's gain (rx_sa: 8.9 mV / 4.7 = 1.9 mV): about 5.7 mV in all, referred to the pad.
*        Input capacitance: the gate area is capped by the 20 fF input budget; 16 um gave 17.5 fF at
*        the pad and 22 fF at the vref pin (1 GHz), 14 um gives 15.6 fF and 18.8 fF (tt, measured).
*        Gain: gm*RL with gm about 1.4 mS per device at 120 uA (moderate inversion): 4.7 (13.4 dB).
*   Junction areas (lane plan): nf fingers of width Wf: ad = as = 0.29*Wf*(nf/2 + 1),
*        pd = ps = 2*(Wf + 0.29)*(nf/2 + 1).
*   cw_outp, cw_outn: estimated wire load of the route to the two slicers, 5 fF each.
*
* Measured by the blocks bench (python3 -m celsi.blocks, run by
* `signoff sim signoff/celsi.toml blocks --corner CORNER` at each corner), schematic, on signoff's
* corner header: typical passives at tt, resistors and capacitors high at ss, low at ff
*   pa_ac (AC, slicers in reset) and pa_fit (the link model's fit of gain, limit and one pole to a
*   2 Gb/s line-like pad waveform, slicers clocked at 1 GHz as in the lane; decks of benches/model):
*   corner  gain (AC)  f3dB (AC)  fit: gain  limit     pole       input noise (rms, .noise / gain)
*   tt      13.4 dB    2.72 GHz   4.80       0.85 V    2.63 GHz   0.48 mV
*   ss      12.4 dB    2.14 GHz   4.27       0.77 V    2.06 GHz   0.58 mV
*   ff      13.3 dB    3.56 GHz   4.76       0.97 V    3.45 GHz   0.44 mV
*   benches/blocks/rx_preamp_tb.spice (typical passives at every corner; not rerun) gave its -3 dB
*   point as 1.09 / 1.07 / 1.17 GHz, at an operating point with slicer O's clock high (its clock
*   source starts at vdd), which pa_ac does not share; and these input figures:
*   corner  C at pad pin  C at vref pin  diff. swing, 2 Gb/s PRBS7  pad -> output
*   tt      15.6 fF       18.8 fF        1.56 Vpp                   49 .. 83 ps
*   ss      15.4 fF       17.9 fF        1.38 Vpp                   50 .. 99 ps
*   ff      15.9 fF       19.1 fF        1.69 Vpp                   47 .. 71 ps
*   The vref pin's figure is the larger one: driven from 1 kohm with the pad held by 75 ohm, the
*   pair sees the whole input as differential (more Miller charge on Cgd).
*   Not run: vref away from VTT (the DAC's codes at VTT +- 120 mV); at vref = VTT - 120 mV the
*   tail node at ss falls by up to 120 mV and the tail leaves saturation.

.subckt rx_preamp inp inn nbias outp outn vdd vss
* tail: 4x mirror of rx_bias's diode (240 um / 0.25 um, 48 fingers of 5 um)
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=48 ad=36.25 as=36.25 pd=264.5 ps=264.5
* input pair, low-Vt, 4 fingers of 3.5 um
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74
* loads, 3.34 kohm each
xr1 vdd outn vss sky130_fd_pr__res_high_po w=1 l=9.1
xr2 vdd outp vss sky130_fd_pr__res_high_po w=1 l=9.1
* estimated wire load
cw_outp outp vss 5f
* estimated wire load
cw_outn outn vss 5f
.ends rx_preamp
