CELSI byte word clock: des_div and des8's word load in the byte, on the strobe's real clocks and the byte's loads
* ---------------------------------------------------------------------------------------------------
* What it measures (schematic, rx_fe extracted, the logic's capture flip-flops the kit's extracted cell;
* one corner and temperature a run: signoff runs it at each corner and at ss_125C_1v71 at -40 C, rows
* des_* and des_*_cold)
*   The deck writes the waveforms of one data bit's latch outputs, its des8 (the registers that the
*   word register loads, its word clock wck, its outputs dout0..dout7), the strobe's clocks and wclk to
*   des.wave, and the line's launch to des.launch; python3 -m celsi.wordload (the bench's post script)
*   prints the figures from them, each defined in its docstring: the words against the sent PRBS7
*   (words_checked, word_errors, bits_checked, bit_errors), the slicers' decisions (decisions_checked,
*   slicer_errors: with these right and the words wrong, the word load tore them), the word-load window
*   (word_setup_skew_ps, word_hold_skew_ps: des8's wck against the last and next changes of the O
*   register and the retimed E register), the E retime's window, wclk -> dout, clk_e -> wclk, the
*   strobe's duty error at des8's pins in each half of the run, clk_e's and wclk's edges and des_div's
*   supply current.
* The byte around them, every block the lane's (nine data lanes, the spare among them, and the strobe)
*   strobe:  a 1 GHz bench clock (0 to vdd, 60 ps edges, behind 50 ohm) into stb_trim (setting 0, code
*            15 from the rails through 1 kohm, the register block's levels) and clk_buf, whose clk_e and
*            clk_o carry the byte's clock load: ten front ends' slicers a side (the data bit's drawn
*            rx_fe, extracted, and the eight other data lanes' and the strobe receiver's: the schematic
*            rx_sa with the drawn cell's 13.1 fF of clock wiring a pin), nine des8 clock inputs (the data
*            bit's des8 and eight des8_clocks, benches/loads/des8_clocks.spice) and des_div on clk_e.
*            The bench clock's high time is 500 ps + dty for its first 26 periods and 500 ps - dty after
*            (dty = 112 ps, the strobe path's largest duty error over codes and corners in the blocks
*            bench's runs, either sign), so that each run holds the strobe's duty error both ways.
*   data:    one data bit, lane/rx_bit.spice (far-end ubump_pad, rx_term, vref_dac6 at code 31, rx_fe,
*            des8 and their routes), its line driven by a driver-like source (PRBS7, x^7 + x^6 + 1
*            seeded with ones, 0 to vdd, 60 ps edges, behind 300 ohm, the edges and source of sstl_drv)
*            through the near-end ubump_pad and chan_3mm, its neighbours quiet (held low behind 300 ohm
*            and terminated as the victim). The line's launch is set by a first, short run, so that
*            clk_e rises 1.3 ns after a bit's start at the source at every corner (tdat): about mid-eye
*            at the slicer, past the line's and the preamp's delay.
*   word clock: des_div (its reset rst from the logic, behind 1 kohm, released at 3.25 ns) drives
*            wclk to the data bit's des8, the word-clock inputs of the eight other des8
*            (benches/loads/des8_wclk.spice) and the logic's 72 capture flip-flops: eight the kit's
*            sky130_fd_sc_hd__dfxtp_1 (extracted), D on the data bit's dout0..dout7, and 64 with D held
*            low as eight dfxtp_wclk8 (benches/loads/dfxtp_wclk8.spice: eight such cells' clock nets,
*            within 1.1 % of their charge a wclk edge at tt, ss and ff); des_div's own wire estimate
*            holds the route.
*   nbias:   one rx_bias for the ten front ends.
* Run: signoff sim signoff/celsi.toml des --corner ss_125C_1v71 [--at temp=-40]; about 2 to 4 minutes of
*   one ngspice thread a run (KLU; the 56 ns transient and the 6 ns first run).
* ---------------------------------------------------------------------------------------------------

*** include: the levels above the leaves and the bench loads (signoff supplies the leaf cells and models)
.include lane/rx_bit.spice
.include channel/chan_3mm.spice
.include benches/loads/des8_clocks.spice
.include benches/loads/des8_wclk.spice
.include benches/loads/dfxtp_wclk8.spice
* the slicers of the byte's other front ends, as loads (the schematic rx_sa, drawn inside the listed rx_fe)
.include cells/rx_sa.spice

*** options: KLU, the sparse solver for large circuits (the lane's)
.option klu

*** parameters
* tc0: the bench clock's first rise (ramp start); dty: its duty offset; tdat: the line's launch (the
* first run sets it); trel: rst's fall (50 % point)
.param tc0=2n dty=112p tdat=1n trel=3.25n

*** supplies: the data bit, des_div, the strobe path, the loads, each on its own source (currents)
vdd   vdd 0 {vdd}
vdes  vdd_des 0 {vdd}
vdiv  vdd_div 0 {vdd}
vstb  vdd_stb 0 {vdd}
vddl  vdd_l 0 {vdd}
vtts  vtt 0 {vtt}

*** the strobe: bench clock, stb_trim, clk_buf
vcka  cka 0 PULSE(0 {vdd} {tc0} 60p 60p {440p+dty} 1n 26)
vckb  ck cka PULSE(0 {vdd} {tc0+26n} 60p 60p {440p-dty} 1n)
rck   ck stb 50
vt0 t0s 0 {vdd}
vt1 t1s 0 {vdd}
vt2 t2s 0 {vdd}
vt3 t3s 0 {vdd}
vt4 t4s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
vs0 s0s 0 0
rs0 s0s s0 1k
vs1 s1s 0 0
rs1 s1s s1 1k
xtrim stb t0 t1 t2 t3 t4 stbd s0 s1 vdd_stb 0 stb_trim
xclk  stbd clk_e clk_o vdd_stb 0 clk_buf

*** the data bit: PRBS7 from a driver-like source, its line, its receiver with des8
vdat  dat 0 PWL(
+ 0.000n {vdd} 3.470n {vdd} 3.530n 0 6.470n 0 6.530n {vdd} 6.970n {vdd} 7.030n 0 9.470n 0
+ 9.530n {vdd} 10.470n {vdd} 10.530n 0 12.470n 0 12.530n {vdd} 12.970n {vdd} 13.030n 0 13.470n 0
+ 13.530n {vdd} 13.970n {vdd} 14.030n 0 15.470n 0 15.530n {vdd} 17.470n {vdd} 17.530n 0 18.470n 0
+ 18.530n {vdd} 18.970n {vdd} 19.030n 0 20.470n 0 20.530n {vdd} 20.970n {vdd} 21.030n 0 21.470n 0
+ 21.530n {vdd} 22.470n {vdd} 22.530n 0 23.470n 0 23.530n {vdd} 24.970n {vdd} 25.030n 0 25.470n 0
+ 25.530n {vdd} 25.970n {vdd} 26.030n 0 26.470n 0 26.530n {vdd} 26.970n {vdd} 27.030n 0 27.970n 0
+ 28.030n {vdd} 30.470n {vdd} 30.530n 0 30.970n 0 31.030n {vdd} 31.470n {vdd} 31.530n 0 33.470n 0
+ 33.530n {vdd} 34.970n {vdd} 35.030n 0 36.470n 0 36.530n {vdd} 36.970n {vdd} 37.030n 0 37.970n 0
+ 38.030n {vdd} 38.470n {vdd} 38.530n 0 39.470n 0 39.530n {vdd} 40.470n {vdd} 40.530n 0 40.970n 0
+ 41.030n {vdd} 41.970n {vdd} 42.030n 0 42.470n 0 42.530n {vdd} 42.970n {vdd} 43.030n 0 43.470n 0
+ 43.530n {vdd} 44.470n {vdd} 44.530n 0 44.970n 0 45.030n {vdd} 46.970n {vdd} 47.030n 0 47.470n 0
+ 47.530n {vdd} 48.470n {vdd} 48.530n 0 49.970n 0 50.030n {vdd} 50.970n {vdd} 51.030n 0 51.470n 0
+ 51.530n {vdd} 51.970n {vdd} 52.030n 0 52.970n 0 53.030n {vdd} 53.470n {vdd} 53.530n 0 53.970n 0
+ 54.030n {vdd} 55.470n {vdd} 55.530n 0 55.970n 0 56.030n {vdd} 57.470n {vdd} 57.530n 0 58.470n 0
+ 58.530n {vdd} 59.470n {vdd} 59.530n 0 60.470n 0 60.530n {vdd} 60.970n {vdd} 61.030n 0 61.470n 0
+ 61.530n {vdd} 61.970n {vdd} 62.030n 0 62.470n 0 62.530n {vdd} 62.970n {vdd} 63.030n 0 63.470n 0
+ 63.530n {vdd} 66.970n {vdd} 67.030n 0 69.970n 0 70.030n {vdd} 70.470n {vdd} 70.530n 0 72.970n 0
+ 73.030n {vdd} 73.970n {vdd} 74.030n 0 75.970n 0 76.030n {vdd} 76.470n {vdd} 76.530n 0 76.970n 0
+ 77.030n {vdd} 77.470n {vdd} 77.530n 0 78.970n 0 79.030n {vdd} 80.970n {vdd} 81.030n 0 81.970n 0
+ 82.030n {vdd} 82.470n {vdd} 82.530n 0 83.970n 0 84.030n {vdd} 84.470n {vdd} 84.530n 0 84.970n 0
+ 85.030n {vdd} 85.970n {vdd} 86.030n 0 86.970n 0 87.030n {vdd} 88.470n {vdd} 88.530n 0 88.970n 0
+ 89.030n {vdd} 89.470n {vdd} 89.530n 0 89.970n 0 90.030n {vdd} 90.470n {vdd} 90.530n 0 91.470n 0
+ 91.530n {vdd} 93.970n {vdd} 94.030n 0 94.470n 0 94.530n {vdd}
+ ) td={tdat}
rdat  dat near 300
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
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 {vdd}
vc3 c3s 0 {vdd}
vc4 c4s 0 {vdd}
vc5 c5s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
xbias nbias vdd 0 rx_bias
xdut  pad vtt c0 c1 c2 c3 c4 c5 clk_e clk_o nbias dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ wclk vdd vdd vdd_des 0 rx_bit

*** the word clock: des_div and the logic's reset
vrst  srst 0 PWL(0 {vdd} {trel-25p} {vdd} {trel+25p} 0)
rrst  srst rst 1k
xdiv  clk_e rst wclk vdd_div 0 des_div

*** the byte's other clock loads: nine front ends' slicers a side (eight data lanes, the strobe's
*** dummies) with the drawn cell's clock wiring, eight des8
* each front end's two slicers: the schematic rx_sa (drawn inside the listed rx_fe, not listed on its own),
* its inputs at the preamp's common mode, 10 mV apart, and the drawn rx_fe's 13.1 fF of clock wiring on
* each of its clock pins (its extraction, rx_fe's header) as an estimated wire load
vlp lsp 0 {vdd-0.4+0.01}
vln lsn 0 {vdd-0.4-0.01}
xlse1 lsp lsn clk_e lsep1 lsen1 vdd_l 0 rx_sa
xlse2 lsp lsn clk_e lsep2 lsen2 vdd_l 0 rx_sa
xlse3 lsp lsn clk_e lsep3 lsen3 vdd_l 0 rx_sa
xlse4 lsp lsn clk_e lsep4 lsen4 vdd_l 0 rx_sa
xlse5 lsp lsn clk_e lsep5 lsen5 vdd_l 0 rx_sa
xlse6 lsp lsn clk_e lsep6 lsen6 vdd_l 0 rx_sa
xlse7 lsp lsn clk_e lsep7 lsen7 vdd_l 0 rx_sa
xlse8 lsp lsn clk_e lsep8 lsen8 vdd_l 0 rx_sa
xlse9 lsp lsn clk_e lsep9 lsen9 vdd_l 0 rx_sa
xlso1 lsp lsn clk_o lsop1 lson1 vdd_l 0 rx_sa
xlso2 lsp lsn clk_o lsop2 lson2 vdd_l 0 rx_sa
xlso3 lsp lsn clk_o lsop3 lson3 vdd_l 0 rx_sa
xlso4 lsp lsn clk_o lsop4 lson4 vdd_l 0 rx_sa
xlso5 lsp lsn clk_o lsop5 lson5 vdd_l 0 rx_sa
xlso6 lsp lsn clk_o lsop6 lson6 vdd_l 0 rx_sa
xlso7 lsp lsn clk_o lsop7 lson7 vdd_l 0 rx_sa
xlso8 lsp lsn clk_o lsop8 lson8 vdd_l 0 rx_sa
xlso9 lsp lsn clk_o lsop9 lson9 vdd_l 0 rx_sa
* estimated wire load: the nine front ends' clock wiring, 13.1 fF a pin
cw_le clk_e 0 117.9f
* estimated wire load
cw_lo clk_o 0 117.9f
xlde1 clk_e clk_o vdd_l 0 des8_clocks
xlde2 clk_e clk_o vdd_l 0 des8_clocks
xlde3 clk_e clk_o vdd_l 0 des8_clocks
xlde4 clk_e clk_o vdd_l 0 des8_clocks
xlde5 clk_e clk_o vdd_l 0 des8_clocks
xlde6 clk_e clk_o vdd_l 0 des8_clocks
xlde7 clk_e clk_o vdd_l 0 des8_clocks
xlde8 clk_e clk_o vdd_l 0 des8_clocks

*** the word clock's other loads: eight des8 word-clock inputs, the logic's 72 capture flip-flops
xlwc1 wclk vdd_l 0 des8_wclk
xlwc2 wclk vdd_l 0 des8_wclk
xlwc3 wclk vdd_l 0 des8_wclk
xlwc4 wclk vdd_l 0 des8_wclk
xlwc5 wclk vdd_l 0 des8_wclk
xlwc6 wclk vdd_l 0 des8_wclk
xlwc7 wclk vdd_l 0 des8_wclk
xlwc8 wclk vdd_l 0 des8_wclk
* the data bit's eight: the kit's dfxtp_1 (extracted), D on dout0 .. dout7
xlq0 wclk dout0 0 0 vdd_l vdd_l lq0 sky130_fd_sc_hd__dfxtp_1
xlq1 wclk dout1 0 0 vdd_l vdd_l lq1 sky130_fd_sc_hd__dfxtp_1
xlq2 wclk dout2 0 0 vdd_l vdd_l lq2 sky130_fd_sc_hd__dfxtp_1
xlq3 wclk dout3 0 0 vdd_l vdd_l lq3 sky130_fd_sc_hd__dfxtp_1
xlq4 wclk dout4 0 0 vdd_l vdd_l lq4 sky130_fd_sc_hd__dfxtp_1
xlq5 wclk dout5 0 0 vdd_l vdd_l lq5 sky130_fd_sc_hd__dfxtp_1
xlq6 wclk dout6 0 0 vdd_l vdd_l lq6 sky130_fd_sc_hd__dfxtp_1
xlq7 wclk dout7 0 0 vdd_l vdd_l lq7 sky130_fd_sc_hd__dfxtp_1
* the other 64, D held low: eight dfxtp_wclk8 (benches/loads/dfxtp_wclk8.spice)
xlx0 wclk vdd_l 0 dfxtp_wclk8
xlx1 wclk vdd_l 0 dfxtp_wclk8
xlx2 wclk vdd_l 0 dfxtp_wclk8
xlx3 wclk vdd_l 0 dfxtp_wclk8
xlx4 wclk vdd_l 0 dfxtp_wclk8
xlx5 wclk vdd_l 0 dfxtp_wclk8
xlx6 wclk vdd_l 0 dfxtp_wclk8
xlx7 wclk vdd_l 0 dfxtp_wclk8

.control
set num_threads=1
* ---- first run: where clk_e rises, so that the line's launch puts each bit's middle at a clk_e edge
save v(vdd) v(clk_e)
tran 10p 6n 0 40p
let vh = 0.5*v(vdd)[0]
meas tran te2 when v(clk_e)=$&vh rise=2
let tdat_s = te2 - 1.3e-9
set tdat_v = "$&tdat_s"
alterparam tdat = $&tdat_s
reset
* ---- the run: 26 periods at 500 ps + dty high, then 500 ps - dty; the vectors that celsi.wordload reads
save v(vdd) v(clk_e) v(clk_o) v(wclk) v(xdut.xdes.wck) v(xdut.xdes.cke) v(xdut.q_e) v(xdut.q_o)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(xdut.xdes.so0) v(xdut.xdes.so1) v(xdut.xdes.so2) v(xdut.xdes.so3)
save v(xdut.xdes.re0) v(xdut.xdes.re1) v(xdut.xdes.re2) v(xdut.xdes.re3)
save v(xdut.xdes.se0) v(xdut.xdes.se1) v(xdut.xdes.se2) v(xdut.xdes.se3) i(vdiv)
tran 10p 56n 0 40p
set wr_singlescale
set wr_vecnames
wrdata des.wave v(vdd) v(clk_e) v(clk_o) v(wclk) v(xdut.xdes.wck) v(xdut.xdes.cke) v(xdut.q_e) v(xdut.q_o)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xdes.so0) v(xdut.xdes.so1) v(xdut.xdes.so2) v(xdut.xdes.so3)
+ v(xdut.xdes.re0) v(xdut.xdes.re1) v(xdut.xdes.re2) v(xdut.xdes.re3)
+ v(xdut.xdes.se0) v(xdut.xdes.se1) v(xdut.xdes.se2) v(xdut.xdes.se3) i(vdiv)
echo "tdat = $tdat_v" > des.launch
.endc
.end
