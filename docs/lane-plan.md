# CELSI lane plan: signals, timing and loads between the blocks

This page is the contract that the transistor blocks of cells/ are designed to. Block names and port
orders are those of the block table in the project's block list; each cell file's header repeats what
applies to it. Voltages are at the typical corner (VDD = 1.8 V, VTT = VDD/2) unless named; every block
is sized for the slow corner's headroom (ss, 1.71 V, 125 C) and checked at the fast one (ff, 1.89 V, -40 C).

## Supplies and devices
- One supply: vdd (1.8 V +-5%), vss. nfet bodies on vss, pfet bodies on vdd. vtt comes from the bench.
- Kit devices only: sky130_fd_pr__nfet_01v8 / pfet_01v8 (and _lvt / _hvt variants), res_high_po,
  res_generic_po and the other kit resistors, cap_mim_m3_1, the kit diodes. Plain logic in the
  serialiser and deserialiser may use the kit's sky130_fd_sc_hd cells.
- Every hand-placed transistor carries junction areas: for one finger of width W (um),
  ad = as = 0.29*W, pd = ps = 2*(W + 0.29); for nf fingers, per-finger width W/nf and shared
  inner diffusions (ad = as = 0.29*W*(nf/2+1)/nf rounded, as the header of each cell states).
- Each block output carries an estimated wire load, a capacitor named cw_<net> with the comment
  "estimated wire load"; it stands for routing, not for a device, and goes when the block is drawn.

## Clocks from the bench (all 0 to VDD, 30 ps edges behind 50 ohm)
- clk250: 4 ns period, rising edges at t = 4k ns + t0.
- ph0, ph90, ph180, ph270: 2 ns period, 50% duty, ph0 rising at t0 + 2k ns, each next phase 0.5 ns
  later. clk250 rises together with every other ph0 rising edge.
- The bench launches each serialiser's parallel word d0..d7 0.3 ns after the clk250 rising edge,
  through 200 ohm with 50 ps edges (the 16:8 RTL stage's output flops stand in as bench sources).

## Serial order
- ser_retime: d0..d3 form the first half-word, d4..d7 the second; each half is presented at q0..q3
  for one ph0 period (2 ns). ser_mux4: bit k is out while phase k is high and phase k+1 low, so the
  launch edge of bit k is the rising edge of phase k (ph0 for q0, ph90 for q1, ph180 for q2, ph270 for
  q3). d0 of a word goes out first, d7 last; serial bit rate 2 Gb/s (UI = 500 ps).
- q_k must be stable through its window (phase k high, phase k+1 low): ser_retime retimes q0 q1 on
  one edge of ph0 and q2 q3 on the other, so that no q changes inside its own window.

## Line
- sstl_drv: non-inverting, full-swing CMOS in (load on ser8's out at most 30 fF), push-pull legs
  behind res_high_po, 300 ohm source impedance in all (resistor heads counted).
- ubump_pad at both ends of every line: 120 fF in all of kit ESD diodes and kit capacitance.
- chan_3mm: 3 mm victim between two neighbours (channel/chan_3mm.spice).
- rx_term: 100 ohm to vtt. The far-end swing is about 450 mVpp around VTT before channel loss.

## Receiver
- vref_dac6 (one per data bit): code 0 at VTT - 120 mV or lower, code 63 at VTT + 120 mV or higher,
  monotonic; b0 is the LSB; the code inputs are CMOS from the register block.
- rx_bias: one per lane, nbias for the nine preamps (eight data bits' rx_fe and the strobe's rx_fe).
- rx_preamp: inp = pad, inn = vref (strobe: vtt); outp rises when inp rises above inn. Input common
  mode 0.8 to 1.0 V; output common mode about VDD - 0.4 V (1.2 to 1.5 V over corners) with at least
  300 mVpp differential swing at 2 Gb/s for the full line swing. Its load: two rx_sa inputs (data) or
  the stb_buf input (strobe), at most 20 fF a side, plus its wire.
- rx_sa: StrongARM slicer; while clk is low both outputs are reset high; on clk rising one falls:
  outn falls when inp > inn (outp stays high), outp falls when inp < inn.
- rx_sr: SR latch with active-low inputs: s low sets q = 1 (a pfet from s pulls q up), r low resets
  q = 0 (an nfet from an inverted copy of r pulls it down), both high holds (a keeper of two minimum
  inverters). (The first cell was a NAND latch.) In rx_fe, s = the slicer's outn and r = its outp, so q = 1 when pad > vref at the clock edge.
- rx_fe: the preamp, slicer E on clk_e, slicer O on clk_o, a latch each: q_e, q_o. q_e is valid
  from shortly after clk_e rises until shortly after its next rise (one strobe period, 1 ns). The
  preamp's outputs are ports too (pre_p = outp, pre_n = outn), for the strobe's receiver; a data bit
  leaves them unconnected.

## Strobe
- The strobe crosses a replica of the data path: ser_mux4 with q0..q3 tied to 1 0 1 0, sstl_drv,
  ubump_pad, its own chan_3mm with two neighbours, ubump_pad, rx_term, rx_fe (vref = vtt: the data
  bits' drawn front end, its slicers the strobe's dummies), its preamp's outputs pre_p, pre_n into
  stb_buf (full-swing clock), stb_trim (5-bit code t0..t4, t0 the LSB) and clk_buf.
- The strobe is a 1 GHz clock whose edges line up with data transitions. clk_e = strobe (true),
  clk_o = its complement, each loaded by nine rx_fe clock pins (the eight data bits' and the
  strobe's own dummy slicer), eight des8 clock inputs and a byte-wide clock wire.
- The strobe path delay after the preamp (stb_buf + stb_trim + clk_buf), taken modulo one UI, places
  the slicers' clock edges in the data eye; the trim code sets it at mid-eye.

## Deserialiser
- des8 samples q_e on clk_o rising and q_o on clk_e rising (mid-way through each latch's valid time),
  shifts each into a 1:4 register, and loads dout0..dout7 on the byte's one word clock wclk (des_div:
  clk_e / 4, 250 MHz, static flip-flops, its phase set by rst from the logic).
- dout0..dout7 are the eight most recent sliced bits in the order in which they were sliced, dout0
  the oldest. They change just after wclk rises and are stable for the rest of the wclk period.
