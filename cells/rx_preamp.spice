* rx_preamp: receiver preamplifier, low-Vt nfet differential pair into res_high_po loads
*
* Function
*   Compares the pad (inp) with vref (inn; vtt for the strobe) and drives the two slicers of an
*   rx_fe (or the strobe's stb_buf) differentially. outp rises when inp rises above inn. For the
*   full line swing (VTT +- 225 mV) the pair steers nearly all of its tail current, so the output
*   is limited to about +-0.75 V differential; small inputs see a gain of about 4.5.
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
*   nbias  from rx_bias, 0.61 .. 0.71 V.
*   outp, outn  to two rx_sa inputs (or stb_buf); each carries the estimated wire load cw_<net>.
*   vdd    1.71 .. 1.89 V; vss ground. nfet bodies and resistor bodies on vss.
*
* Tail at the DAC's extremes (benches/blocks/rx_preamp_tb.spice, schematic, `python3 -m celsi.ngspice
* benches/blocks/rx_preamp_tb.spice --header build/hdr/CORNER.spice`, signoff's corner header: typical
* passives at tt, high at ss, low at ff; op): balance is the DUT with pad and vref at vtt; code 0 is
* vref from the real vref_dac6 at code 0 with the pad at the line's low level (75 ohm from 0.75 vtt,
* the Thevenin of sstl_drv's 300 ohm to vss and rx_term's 100 ohm to vtt); code 63 likewise at the
* high level; nine tails on one rx_bias, each preamp loaded by two slicers
*   corner  balance: tail current, node, Vdsat   code 0, pad low: node, Vdsat, current   code 63, pad high
*   tt      225.5 uA  0.248 V  59 mV            107 mV  59 mV  198.1 uA (0.878)         405 mV, 1.085
*   ss      188.7 uA  0.206 V  75 mV             79 mV  75 mV  157.7 uA (0.836)         354 mV, 1.078
*   ff      278.3 uA  0.314 V  48 mV            163 mV  48 mV  249.0 uA (0.895)         475 mV, 1.092
*   (current as a fraction of balance in brackets). At code 63 with the pad high, the pair's on side
*   keeps 0.77 .. 0.79 V from drain to source against a Vdsat of 93 .. 151 mV.
*   The tail stays above its Vdsat at code 0 with the pad low at every corner, by 3.5 mV at ss (the
*   first cell, 80 um / 0.5 um: 88 mV against 132 mV, 148 uA against 198 uA, failure note
*   rx_preamp-tail-triode). Its current there is still 16 % under balance at ss and 11 .. 12 % at tt
*   and ff: the tail works at 79 mV, 2.3 kT/q at 125 C, and at L = 0.25 um its output conductance
*   takes the rest. Not closed: the tail node is the DAC's lowest vref less the pair's Vgs (0.64 V at
*   ss, of which 0.48 V is the low-Vt device's threshold); more headroom needs a lower input threshold
*   or a wider pair, and the pair's width is held by the input capacitance budget (below).
*
* Sizes and the reason for each (hand figures; the benches measure the real ones)
*   Loads xr1, xr2: res_high_po, w = 1 um (as rx_bias's reference), l = 9.1 um:
*        RL = Rhead + Rsh*(l + 0.247)/weff = 299 + 325*9.35 = 3.34 kohm.
*        Common mode: VDD - Itail*RL/2 = 1.80 - 225 uA*3.34k/2 = 1.42 V = VDD - 0.38 V (contract:
*        about VDD - 0.4 V). Full steering gives +-Itail*RL = +-0.75 V differential, well above the
*        300 mVpp needed.
*   Tail xmt: nfet_01v8, w = 240 um (48 fingers of 5 um), l = 0.25 um, 4 x rx_bias's diode (60 um /
*        0.25 um). W/L = 960, against 160 for the first cell's 80 um / 0.5 um: its Vdsat at 190 uA falls
*        from 132 mV to 75 mV at ss. A wider tail (320 um) lowers Vdsat by 3 mV more, but its drain
*        (the tail node) loads the inputs: with 320 um and a 15 um pair the vref pin read 21.9 fF at tt.
*   Pair xm1, xm2: nfet_01v8_lvt, w = 14 um (4 fingers of 3.5 um), l = 0.15 um.
*        Offset: the kit's low-Vt mismatch is 5.456 mV*um / sqrt(W*L) per device, so for the pair
*        sigma(dVth) = sqrt(2)*5.456/sqrt(14*0.15) = 5.3 mV. The slicer adds its own sigma divided by
*        this stage's gain (rx_sa: 7.1 mV / 4.5 = 1.6 mV): about 5.5 mV in all, referred to the pad.
*        Input capacitance: the gate area is capped by the 20 fF input budget. 15 um gave 20.5 fF at
*        the vref pin at ss with this tail, and 20.4 / 20.8 fF at tt / ff with a 160 um tail
*        (exploratory runs of rx_preamp_tb with 6 um slicer pairs, not kept); 14 um gives 19.5 .. 19.9 fF
*        (Measured).
*        Gain: gm*RL with gm about 1.35 mS per device at 110 uA (moderate inversion): 4.5 (13.1 dB).
*   Junction areas (lane plan): nf fingers of width Wf: ad = as = 0.29*Wf*(nf/2 + 1),
*        pd = ps = 2*(Wf + 0.29)*(nf/2 + 1).
*   cw_outp, cw_outn: estimated wire load of the route to the two slicers, 5 fF each.
*
* Measured, benches/blocks/rx_preamp_tb.spice (as above; pad through 75 ohm onto a 120 fF kit MIM
* capacitor, the DUT's vref from a divider through 1 kohm, its two slicers clocked in the transient)
*   corner  gain (1 MHz)  C at pad pin  C at vref pin  diff. swing, 2 Gb/s PRBS7  pad -> output  cm (tran)
*   tt      13.1 dB       17.1 fF       19.9 fF        1.52 Vpp                   38 .. 109 ps   1.368 V
*   ss      12.4 dB       17.5 fF       19.5 fF        1.43 Vpp                   44 .. 139 ps   1.295 V
*   ff      13.0 dB       16.8 fF       19.8 fF        1.60 Vpp                   33 .. 79 ps    1.430 V
*   The vref pin's figure is the larger one: driven from 1 kohm with the pad held by 75 ohm, the
*   pair sees the whole input as differential (more Miller charge on Cgd), and the tail node's
*   capacitance sits behind the other gate. The first cell gave 15.6 / 18.8 fF (tt), 1.56 Vpp and
*   49 .. 83 ps: the wide tail's drain (the tail node) costs 1.1 fF at the vref pin and slows the
*   output's fall after a long run (the tail node must fall with the pad and the pair turns off
*   while it does).
*   Pad -> output is the pad's 50 % to the output's zero crossing, the slow figure on the falling edge
*   after seven ones (the limited output leaves its rail) and the fast one on an isolated one.
*
* Bandwidth: one figure, the pole that the link model fits (benches/model/pa_fit.spice: rx_fe with both
* slicers clocked at 1 GHz mid-bit as in the lane, on a line-like pad; fitted by python3 -m celsi.blocks,
* run by `CELSI_BLOCK_WORKERS=3 signoff sim signoff/celsi.toml blocks --corner CORNER --out
* build/runs/blocks_CORNER`, schematic), with the rest of that fit and pa_ac's operating point and noise
* (rx_fe with its slicers in reset, pad = vref = VTT):
*   BLOCKS_TABLE
*   No other bandwidth figure is quoted for this cell: an AC -3 dB point is taken with the slicers
*   frozen at one clock level, which the lane never holds (the first cell's rx_preamp_tb read 1.1 GHz
*   with slicer O's clock high, pa_ac 2.1 .. 3.6 GHz with both in reset).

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
