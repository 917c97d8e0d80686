CELSI decide: the drawn receiver front end's decision time, each slicer and latch, 10 mV at the pad
* ---------------------------------------------------------------------------------------------------
* What it measures (the specification's decision time of the drawn rx_fe; "CELSI: blocks and ports",
* section "Benches", how the figures are taken)
*   From the slicing clock edge (the 50 % point of clk_e rising at rx_fe's clk_e pin, resp. clk_o rising
*   at its clk_o pin) to the 50 % point of that slicer's latch output (q_e, resp. q_o) when it flips,
*   with the pad alternating 10 mV above and below vref so that every decision flips its latch. The deck
*   writes the waveforms of rx_fe's ports to decide.wave in its run folder; the post script
*   (python3 -m celsi.decide) prints
*     decision_ps         the worst (largest) of both slicers and both signs
*     decision_e_rise_ps, decision_e_fall_ps, decision_o_rise_ps, decision_o_fall_ps
*                         the worst of each slicer and sign (rise: q goes to 1, the pad above vref)
*     decisions           the count of decisions measured (both slicers)
*     overdrive_min_mv, overdrive_max_mv   |pad - vref| 100 ps before the measured clock edges
*   It skips the first three rising edges of each clock in the record (start-up: the first two see the
*   pad held below vref, the third is the first flip from the latches' initial state) and measures the
*   next eight of each (four rises and four falls of each latch: 16 decisions). A decision that does not
*   flip its latch, flips it the wrong way or more than once, or is not done before that clock's next
*   rising edge, fails the run (an error and a non-zero exit, never a number); so does an input that is
*   not 10 mV +- 3 mV from vref at a measured edge, or a record that lacks any of the decisions.
*   Only rx_fe's ports are probed (pad vref clk_e clk_o q_e q_o, and its supply vdd_fe): the extracted
*   netlist is flat and a layout fault can be probed only at the top cell's labels.
* DUT: one rx_fe, the cell of signoff/rx_fe.toml (signoff supplies it: extracted by default, its
*   schematic with --schematic). Every other block is the lane's own, .included from cells/.
* Sources and loads
*   vref:  the real vref_dac6 at code 32 (b5 on vdd, b0 .. b4 on vss, static as the register block holds
*          them): a code next to VTT = VDD/2 (the mid-point of codes 31 and 32 is VDD/2, so code 32
*          stands half a step, VDD/814, above it; vref by the operating point: 0.9022 V at tt, 0.8570 V
*          at ss, 0.9474 V at ff), the code of the offset bench, with its 1.82 pF hold capacitor and
*          its string's output resistance, so that the preamp's kickback on vref is the lane's.
*   nbias: the real rx_bias with its real load, this preamp's tail and eight more rx_preamp tails (the
*          byte's other seven and the strobe's), as benches/blocks/rx_fe_tb.spice.
*   pad:   a bench pulse source through 75 ohm (the Thevenin source of the 300 ohm driver and the 100
*          ohm termination) onto the pad's 120 fF as benches/blocks/rx_fe_tb.spice models it (a kit MIM
*          capacitor; the real ubump_pad's diodes stalled that bench's integrator at -40 C). Its levels
*          are vref +- 10 mV, vref being the DAC's output found by an operating point first (the control
*          block, then alterparam and reset); no source follows vref. 80 ps linear edges, each level
*          held 1 ns: the bits 1 1 0 0 repeating at 2 Gb/s, so that slicer E (clk_e) and slicer O
*          (clk_o) each see 1 0 1 0 and every decision flips its latch.
*   clocks: the real strobe path's last two blocks: stb_trim at code 31 (t0 .. t4 on vdd; its slowest
*          output edge, the most that it gives clk_buf) driven by a bench 1 GHz pulse (0 .. vdd, 40 ps
*          edges, through 50 ohm, standing for stb_buf's output), then the real clk_buf, whose own
*          estimated clock wires cw_clk_e and cw_clk_o (100 fF a side) are the clock wire that the lane
*          gives rx_fe. clk_buf carries the byte's clock load as the lane does (cells/clk_buf.spice's
*          header, benches/blocks/stb_path.spice): besides this rx_fe's two slicers, eight more rx_sa
*          clock inputs a side (the byte's other seven rx_fe and the strobe's rx_fe, whose slicers are its
*          dummies), eight
*          des8 clock inputs (benches/loads/des8_clocks.spice) and on clk_e des_div (rst low, so that it
*          divides; wclk unloaded), and the clock wiring inside the other eight drawn rx_fe (105 fF a side,
*          from this cell's extraction). The load slicers' inputs sit on two bench levels, vdd - 0.4 V +- 10 mV
*          (a preamp output's common mode; they carry only load), as in stb_path. The pad's pattern is
*          placed on the clock: a first short run (3.2 ns, the pad held low) finds clk_e's second rising
*          edge, and the pad then crosses vref 300 ps before each of clk_e's rising edges from the third
*          on (mid-bit plus about the preamp's delay for slicer E; slicer O samples 300 ps into the
*          second bit of each level, 500 ps later).
*   q_e, q_o: des8's input stage (benches/loads/des8_input.spice: its input inverter and first
*          flip-flop), clocked as des8 samples them (q_e on clk_o rising, q_o on clk_e rising; the
*          bench's clk_e and clk_o directly, as rx_fe_tb), and the estimated route from the latch to
*          des8, 10 fF a side (cw_q_e_route, cw_q_o_route: an estimated wire load of the level above).
*   Supplies: the DUT on vdd_fe, the DAC, bias and data loads on vdd_b, the clock path and its loads
*          on vdd_c; all at {vdd}.
* Run (from the project's root): signoff sim signoff/rx_fe.toml decide --corner CORNER [--schematic]
*   --out build/runs/decide_CORNER: 2 min 36 s to 3 min 41 s a corner (one ngspice thread).
* Figures (ps; rise: q to 1; 16 decisions each, every one flipping its latch), of the cells as they
* stand (the slicer resized for its extracted wiring, clk_buf's 22/44 um stages; no estimated wire load
* in rx_fe), each corner:
*   extracted layout (build/gds/rx_fe.gds of `make layout`; the `.ci/run` of commit 1359da1 on a clean
*   clone, `signoff run -j 6 signoff/rx_fe.toml`):
*   corner          decision_ps  e_rise  e_fall  o_rise  o_fall  |pad - vref| (mV)
*   tt_025C_1v80       244.3     242.7   244.3   241.1   241.1   9.84 .. 10.04
*   ss_125C_1v71       331.2     325.8   331.2   324.1   325.5   9.85 .. 10.05
*   ff_n40C_1v89       184.9     184.9   182.4   183.5   180.7   9.85 .. 10.03
*   schematic (`signoff sim signoff/rx_fe.toml decide --corner CORNER --schematic`):
*   tt_025C_1v80       153.8     149.6   153.8   148.0   152.4   9.89 .. 10.00
*   ss_125C_1v71       207.1     198.2   207.1   195.6   204.7   9.89 .. 10.01
*   ff_n40C_1v89       105.9     105.3   105.9   104.8   105.4   9.89 .. 9.99
*   The extraction adds 58 .. 75 % (its wiring: about 11.5 fF on each slicer's xn and xp, 10 fF on outn,
*   7 fF on sn and sp, 13.1 fF on each clock pin; cells/rx_fe.spice's header). With clk_buf's earlier
*   14/28 um stages and without the other front ends' clock wiring: extracted 245.8 / 333.2 / 186.4 ps,
*   schematic 155.0 / 209.1 / 106.4 ps.
*   Before, with the first drawing and the slicer's first sizes: schematic 169.2 / 224.4 / 126.9 ps (its
*   rx_fe then carried 10 fF estimates on q_e and q_o beside the bench's own 10 fF), extracted 371.7 ps at
*   tt, no value at ss (slicer E's latch never fell: the clocks kicked the preamp's outputs unequally) and
*   247.1 ps at ff (failure note rx_fe-extracted-decision-time).
*   clk_e's second rising edge (the first run): 2.25 ns (tt), 2.51 ns (ss), 2.05 ns (ff); the pad crosses
*   vref about 290 ps before each clk_e edge (the 75 ohm and pad capacitance add about 10 ps).
* ---------------------------------------------------------------------------------------------------

*** include: the lane's other blocks and the bench loads (signoff supplies rx_fe and the models)
.include cells/vref_dac6.spice
.include cells/rx_bias.spice
.include cells/rx_preamp.spice
.include cells/rx_sa.spice
.include cells/stb_trim.spice
.include cells/clk_buf.spice
.include cells/des_div.spice
.include cells/dff_msr.spice
.include cells/dff_ms.spice
.include benches/loads/des8_input.spice
.include benches/loads/des8_clocks.spice
.include benches/loads/byte_clock_load.spice

*** options
.options method=gear reltol=1e-4

*** parameters: pad levels (set from the DAC's operating point in the control block), the pad's first
* crossing (set from the first run; 1 s: the pad held low), its edge, the strobe's edge
.param vhi={vtt+0.01} vlo={vtt-0.01} tpad=1 tr=80p trs=40p

*** supplies
vfe   vdd_fe 0 {vdd}
vb    vdd_b 0 {vdd}
vc    vdd_c 0 {vdd}

*** vref: the DAC at code 32
xdac 0 0 0 0 0 vdd_b vref vdd_b 0 vref_dac6

*** bias: rx_bias with the DUT's tail and eight more preamp tails (inputs on vdd/2, outputs open)
xbias nbias vdd_b 0 rx_bias
rdh1 vdd_b vmid 10k
rdh2 vmid 0 10k
xd1 vmid vmid nbias d1p d1n vdd_b 0 rx_preamp
xd2 vmid vmid nbias d2p d2n vdd_b 0 rx_preamp
xd3 vmid vmid nbias d3p d3n vdd_b 0 rx_preamp
xd4 vmid vmid nbias d4p d4n vdd_b 0 rx_preamp
xd5 vmid vmid nbias d5p d5n vdd_b 0 rx_preamp
xd6 vmid vmid nbias d6p d6n vdd_b 0 rx_preamp
xd7 vmid vmid nbias d7p d7n vdd_b 0 rx_preamp
xd8 vmid vmid nbias d8p d8n vdd_b 0 rx_preamp

*** pad: 1 1 0 0 at 2 Gb/s, vref +- 10 mV, through 75 ohm onto the pad's 120 fF (kit MIM, 2 fF/um2 over
* (w + 0.15) x (l + 0.15): w = l = 7.6 um)
vsrc src 0 pulse({vlo} {vhi} {tpad-tr/2} {tr} {tr} {1n-tr} 2n)
rsrc src pad 75
xcpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

*** clocks: the strobe through 50 ohm into stb_trim at code 31, then clk_buf
vstb stb_s 0 pulse(0 {vdd} {0.5n-trs/2} {trs} {trs} {0.5n-trs} 1n)
rstb stb_s stb 50
xtrim stb vdd_c vdd_c vdd_c vdd_c vdd_c stbd 0 0 vdd_c 0 stb_trim
xclk stbd clk_e clk_o vdd_c 0 clk_buf

*** the byte's other clock loads: eight rx_sa a side, eight des8 clock inputs, des_div on clk_e
xbyte clk_e clk_o vdd_c 0 byte_clock_load
* the wiring inside the byte's other eight drawn rx_fe on each clock (the seven other data bits' and
* the strobe's, whose slicers are its dummies: 8 x 13.1 fF a clock pin, their extraction's figure from
* `signoff extract signoff/rx_fe.toml rx_fe`; the load slicers above are the schematic rx_sa, which has
* none)
cw_fe_clk_e clk_e 0 105f
cw_fe_clk_o clk_o 0 105f

*** DUT
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xdut.pa_p) and v(xdut.pa_n) name them
xdut pad vref clk_e clk_o nbias q_e q_o xdut.pa_p xdut.pa_n vdd_fe 0 rx_fe

*** loads of q_e and q_o: the estimated route to des8 and des8's input stage, clocked as des8 samples
cw_q_e_route q_e 0 10f
cw_q_o_route q_o 0 10f
xff_e q_e clk_o clk_e ff_e vdd_b 0 des8_input
xff_o q_o clk_e clk_o ff_o vdd_b 0 des8_input

*** both latches start at q = 0 (released at t = 0)
.ic v(q_e)=0 v(q_o)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the DAC's output at the operating point: the pad's levels
op
let vr = v(vref)
let vh_op = vr + 0.01
let vl_op = vr - 0.01
echo "vref_op_v $&vr"
* plain variables outlive the plots (destroy all)
set vh_s = "$&vh_op"
set vl_s = "$&vl_op"
* first run: the pad held low; clk_e's second rising edge places the pattern
tran 1p 3.2n 0 5p
let vh = v(vdd_c)[0]/2
meas tran clk_e_rise2_s when v(clk_e)=$&vh rise=2
let tp = clk_e_rise2_s + 1e-9 - 0.3e-9
let tend = clk_e_rise2_s + 10.6e-9
echo "pad_first_crossing_s $&tp"
set tp_s = "$&tp"
set tend_s = "$&tend"
destroy all
alterparam vhi = $vh_s
alterparam vlo = $vl_s
alterparam tpad = $tp_s
reset
tran 1p $tend_s 0 5p
wrdata decide.wave v(clk_e) v(clk_o) v(q_e) v(q_o) v(pad) v(vref) v(vdd_fe)
.endc
.end
