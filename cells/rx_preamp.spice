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
*   inp    pad, 0.63 .. 1.18 V (the line's low and high levels over the supply range); gate of xm1.
*   inn    vref (vref_dac6, 0.73 .. 1.09 V over its codes and the corners) or vtt; gate of xm2.
*   nbias  from rx_bias, 0.68 .. 0.75 V.
*   outp, outn  to two rx_sa inputs (or stb_buf).
*   vdd    1.71 .. 1.89 V; vss ground. nfet bodies and resistor bodies on vss.
*
* Tail at the DAC's extremes (benches/blocks/rx_preamp_tb.spice, schematic, `python3 -m celsi.ngspice
* benches/blocks/rx_preamp_tb.spice --header build/hdr/CORNER.spice --out build/runs/pa_CORNER`, rerun
* on the cells of commit 0b749fc at each corner, the same figures as before; signoff's corner header: typical
* passives at tt, high at ss, low at ff; op): balance is the DUT with pad and vref at vtt; code 0 is
* vref from the real vref_dac6 at code 0 with the pad at the line's low level (75 ohm from 0.75 vtt,
* the Thevenin of sstl_drv's 300 ohm to vss and rx_term's 100 ohm to vtt); code 63 likewise at the
* high level; nine tails on one rx_bias, each preamp loaded by two slicers
*   corner  balance: tail current, node, Vdsat   code 0, pad low: node, Vdsat, current   code 63, pad high
*   tt      238.8 uA  0.244 V  107 mV           103 mV  107 mV  207.5 uA (0.869)        404 mV, 1.040
*   ss      190.4 uA  0.206 V  133 mV            85 mV  132 mV  145.4 uA (0.763)        356 mV, 1.047
*   ff      300.9 uA  0.308 V   90 mV           153 mV   90 mV  281.2 uA (0.934)        473 mV, 1.037
*   (current as a fraction of balance in brackets; at code 63 the tail node and that fraction).
*   Not met: at code 0 with the pad low the tail sits below its Vdsat at ss (and at tt, by 4 mV) and
*   carries a quarter less than at balance at ss. At code 63 with the pad high the pair's on side keeps
*   0.78 V from drain to source against a Vdsat of 94 .. 150 mV. The tail node is the DAC's lowest vref less the pair's Vgs (0.64 V at ss, of
*   which 0.48 V is the low-Vt device's threshold at 125 C). Attempt (failure note
*   rx_preamp-tail-triode): a tail of W/L 960 (240 um / 0.25 um, rx_bias's diode 60 um / 0.25 um) put
*   the node 3.5 mV above its Vdsat (79 against 75 mV at ss) but its current still 16 % under balance
*   (the device at 2.3 kT/q, and its output conductance at L = 0.25 um), and its drain, the tail node,
*   slowed the output's fall after a long run: the strobe's duty error (clk_o against clk_e, the
*   blocks bench, schematic) went from 14.1 / 38.8 / 10.5 ps to 52.8 / 100.6 / 38.0 ps (tt / ss / ff)
*   and the link model's one-pole fit left 80 / 87 / 69 mV rms against 40 / 46 / 35 mV
*   (`CELSI_BLOCK_WORKERS=3 signoff sim -j 3 signoff/celsi.toml blocks --corner CORNER`, runs kept
*   as build/runs/blocks_CORNER_widetail, not committed). That tail was taken back out: the strobe
*   replica's duty bears on the lane's sample_offset row. A second round, with the strobe's receiver
*   the drawn rx_fe (same failure note, its runs named there): a 28 um pair on an 80 um / 0.25 um tail
*   (rx_bias's diode at 0.25 um too) put the node 24 mV above its Vdsat at ss (121.7 against 98.1 mV,
*   88 % of balance), but the strobe's duty error at ss went from 74.8 to 140.3 ps and the fitted pole
*   from 1.33 to 1.07 GHz (blocks bench, extracted); a 20 um pair on a 120 um / 0.25 um tail, 10 mV
*   above (op copy), 176.5 ps and 1.21 GHz. Both were taken back out: whatever adds capacitance to the
*   tail node (which follows the single-ended pad) slows every falling edge. Closing it needs a lower
*   input threshold at the same size or a tail that follows the input's common mode.

* Sizes and the reason for each (hand figures; the benches measure the real ones)
*   Loads xr1, xr2: res_high_po, w = 1 um (as rx_bias's reference), l = 9.1 um:
*        RL = Rhead + Rsh*(l + 0.247)/weff = 299 + 325*9.35 = 3.34 kohm.
*        Common mode: VDD - Itail*RL/2 = 1.80 - 240 uA*3.34k/2 = 1.40 V = VDD - 0.4 V (contract).
*        Full steering gives +-Itail*RL = +-0.80 V differential, well above the 300 mVpp needed.
*   Tail xmt: nfet_01v8, w = 80 um (16 fingers of 5 um), l = 0.5 um, 4 x rx_bias's diode: 4 x 65 uA
*        = 260 uA nominal, 239 uA measured at tt.
*   Pair xm1, xm2: nfet_01v8_lvt, w = 14 um (4 fingers of 3.5 um), l = 0.15 um.
*        Offset: the kit's low-Vt mismatch is 5.456 mV*um / sqrt(W*L) per device, so for the pair
*        sigma(dVth) = sqrt(2)*5.456/sqrt(14*0.15) = 5.3 mV. The slicer adds its own sigma divided by
*        this stage's gain (rx_sa: 8.9 mV / 4.7 = 1.9 mV): about 5.6 mV in all, referred to the pad.
*        Input capacitance: the gate area is capped by the 20 fF input budget; 16 um gave 17.5 fF at
*        the pad and 22 fF at the vref pin (the first bench, tt), 14 um gives the figures below.
*        Gain: gm*RL with gm about 1.4 mS per device at 120 uA (moderate inversion): 4.7 (13.4 dB).
*   Junction areas (lane plan): nf fingers of width Wf: ad = as = 0.29*Wf*(nf/2 + 1),
*        pd = ps = 2*(Wf + 0.29)*(nf/2 + 1).
*   No estimated wire load in the cell: every preamp of the lane is drawn inside rx_fe (layout/rx_fe.py),
*   whose extraction carries the route to its two slicers and to the ports pre_p, pre_n; the strobe's
*   receiver is that cell too, and its route from those ports to stb_buf carries an estimate (3 fF a
*   side) in lane/rx_strobe.spice.
*
* Measured, benches/blocks/rx_preamp_tb.spice (the same runs as above, the cells of commit 0b749fc, the
* slicers as they stand; pad through 75 ohm onto a 120 fF kit MIM capacitor, the DUT's vref from a
* divider through 1 kohm, its two slicers clocked in the transient)
*   corner  gain (1 MHz)  C at pad pin  C at vref pin  diff. swing, 2 Gb/s PRBS7  pad -> output  cm (tran)
*   tt      13.4 dB       15.8 fF       19.1 fF        1.59 Vpp                   40 .. 69 ps    1.321 V
*   ss      12.4 dB       15.6 fF       18.3 fF        1.43 Vpp                   44 .. 92 ps    1.274 V
*   ff      13.3 dB       16.0 fF       19.1 fF        1.69 Vpp                   37 .. 53 ps    1.374 V
*   (before, with the slicers of their time at tt and ss: 15.6 / 15.3 fF at the pad, 18.8 / 17.9 fF at
*   vref, 1.57 / 1.41 Vpp, 50 .. 83 / 55 .. 111 ps)
*   The vref pin's figure is the larger one: driven from 1 kohm with the pad held by 75 ohm, the
*   pair sees the whole input as differential (more Miller charge on Cgd), and the tail node's
*   capacitance sits behind the other gate. The first bench (vref the same way, the first rx_sa)
*   gave 15.6 / 18.8 fF, 1.56 Vpp and 49 .. 83 ps at tt.
*   Pad -> output is the pad's 50 % to the output's zero crossing, the slow figure on the falling edge
*   after seven ones (the limited output leaves its rail) and the fast one on an isolated one.
*
* Bandwidth: one figure, the pole that the link model fits (benches/model/pa_fit.spice: rx_fe with both
* slicers clocked at 1 GHz mid-bit as in the lane, on a line-like pad; fitted by python3 -m celsi.blocks)
* on the drawn cell, extracted, with its ports pre_p and pre_n: 1.33 GHz at ss_125C_1v71, the slow
* corner's figure that this project quotes for the preamp (`CELSI_BLOCK_WORKERS=2 signoff sim -j 2
* signoff/celsi.toml blocks --corner ss_125C_1v71` on commit 0b749fc, pa_f3db_hz of its params.json);
* the same bench on the same cells, 1.61 GHz at tt and 2.06 GHz at ff (ff with CELSI_BLOCK_WORKERS=1
* and -j 1). The operating
* point and noise from pa_ac of the same runs (rx_fe with its slicers in reset, pad = vref = VTT):
*   corner  fit: gain  limit    pole       delay   fit residual   tail, node, out cm; input noise
*   tt      4.87       0.837 V  1.61 GHz   2.2 ps  41 mV rms      239 uA, 0.244 V, 1.402 V; 0.38 mV rms
*   ss      4.27       0.739 V  1.33 GHz   8.2 ps  48 mV rms      190 uA, 0.206 V, 1.338 V; 0.45 mV rms
*   ff      4.86       0.968 V  2.06 GHz   0.0 ps  38 mV rms      301 uA, 0.308 V, 1.460 V; 0.35 mV rms
*   On the schematic (no wiring), in the lane bench's block runs of `.ci/run` on a clean clone of
*   b04b6b2, with the slicers before their output reset pfets: 2.65 / 2.08 / 3.45 GHz (tt / ss / ff),
*   gain 4.80 / 4.27 / 4.76, limit 0.852 / 0.765 / 0.969 V. The drawn outputs' wiring (14 .. 17 fF a
*   side, rx_fe's header) takes the difference.
*   No AC -3 dB point is quoted as this cell's bandwidth: it is taken with the slicers frozen at one
*   clock level, which the lane never holds (pa_ac's AC -3 dB point, pa_ac_f3db_hz, is only recorded in
*   the parameter file: 1.80 / 1.38 / 2.41 GHz at tt / ss / ff, the same runs).

.subckt rx_preamp inp inn nbias outp outn vdd vss
* tail: 4x mirror of rx_bias's diode (80 um / 0.5 um)
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
* input pair, low-Vt, 4 fingers of 3.5 um
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74
* loads, 3.34 kohm each
xr1 vdd outn vss sky130_fd_pr__res_high_po w=1 l=9.1
xr2 vdd outp vss sky130_fd_pr__res_high_po w=1 l=9.1
.ends rx_preamp
