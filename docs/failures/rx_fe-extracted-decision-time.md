# rx_fe, extracted: slicer E loses its 0 decisions at ss and the decision time misses at tt

**Seen.** benches/decide.spice (the pad 10 mV above and below vref, every decision flipping its latch)
on the extracted layout of build/gds/rx_fe.gds as the drawing script had written it at the time of the
runs (`signoff sim signoff/rx_fe.toml decide --corner CORNER`): at ss_125C_1v71 slicer E's latch q_e
rose once at start-up and never fell again (every decision of 0 lost; the post refused the run), while
q_o flipped right 390 .. 440 ps after clk_o; at tt_025C_1v80 decision_ps 371.7 ps (slicer E falling;
the specification's decision time is at most 350 ps); at ff_n40C_1v89 247.1 ps. The schematic on the
same deck: 169.2, 224.4 and 126.9 ps, every decision flipping.

**Cause (diagnosis, not a fix).** Plain ngspice runs of the same deck on the extracted netlist at ss and
tt, the slicers' inner nets probed (build/ runs, not kept):
- The extracted wiring capacitance on the slicers' inner nets is several times the schematic's estimate:
  12.4 / 12.0 fF on each slicer's regenerating nodes xn / xp (estimated 1 fF each), 7.8 / 7.1 fF on sn /
  sp (none estimated), 10.4 / 6.2 fF on outn / outp (2 fF), 16.7 / 20.1 fF on the preamp outputs pa_p /
  pa_n (5 fF). At ss slicer E's xn was still at 0.5 V 150 ps into the reset half period and at 1.65 V
  (xp 1.68 V) 60 ps before the next edge; outn (the latch's s) was still at 0.47 V 450 ps after clk_e
  fell, and the next decision started from that. The schematic's inner nets were not probed on this
  deck, so how much slower this reset is than the schematic's was not measured.
- The clocks couple unequally onto the preamp's outputs: clk_e 0.51 fF to pa_p and 0.23 fF to pa_n,
  clk_o 0.55 fF to pa_n and 0.10 fF to pa_p. At clk_e's rising edge pa_p - pa_n moved from -35 mV to
  -5 mV (ss), a push towards 1 for slicer E (towards 0 for slicer O). With those four capacitances set
  to each clock's mean in a copy of the extracted netlist, tt gave 301.7 ps (from 371.7 ps) and ss still
  lost slicer E's 0 decisions: the kick is a part of the loss, the slow reset of the loaded inner nets
  the rest.

**Fix.** In the drawing and in the slicer's sizes, each step checked on the decide bench on the
extracted layout (`signoff sim signoff/rx_fe.toml decide --corner CORNER`):
- The clocks no longer run beside the preamp's outputs: the slicer's clock track leaves it on the right,
  and clk_e (up from the bottom edge) and clk_o (down from the top edge) run on one met2 line in the gap
  between the slicers and the latches; the preamp's gap holds only pa_p and pa_n. Extracted again, each
  clock couples 0.068 fF to pa_p and 0.068 fF to pa_n. Slicer E then decided every bit at ss:
  tt 273.0 ps, ss 398.8 ps, ff 203.7 ps.
- The resets for the real load: xm7 / xm8 0.5 -> 1.5 um, xm9 / xm10 0.42 -> 1.0 um, the first buffer's
  nfets 0.42 -> 0.84 um, the output resets 0.8 -> 1.2 um. At ss outn / outp came back within 266 / 288 ps
  of clk falling (from 491 / 557 ps, when they still stood at 0.71 / 0.95 V at the next edge): ss 380.8 ps.
- The regeneration and the buffer for the wiring: tail 4 -> 6 um, cross-coupled nfets 3 -> 4.5 um and
  pfets 1.5 -> 2 um (ss 356.3 ps); first buffer pfets 2.5 -> 3.5 um, second buffer nfets 2 -> 3 um, the
  latch's s and r placed level with the slicer's outn and outp so that straight met3 wires join them
  (ss 338.6 ps); sn and sp joined under the nfet row by met1 (ss 333.2 ps).
- The layout compacted (gate pads 0.35 um past the diffusion, 0.25 um between columns, tracks 0.63 um
  apart: each slicer 30.7 -> 25.1 um wide), which moved xn's wiring little (11.4 -> 11.3 fF): most of it
  is the devices' own strips and the coupling between the cross-coupled pair's gates and drains.
Final figures are in cells/rx_fe.spice's header and the README (the runs that made them named there).
