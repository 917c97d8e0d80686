* ser8: 8:1 serialiser of one data bit (CELSI, SKY130, ngspice)
*
* Function: the 8-bit word d0..d7 at 250 MHz leaves on out as eight 500 ps bits, d0 first, d7 last.
* Topology: ser_retime (word register on clk250, two 4-bit halves retimed on ph0) then ser_mux4
*   (quarter-rate 4:1 mux on ph0 ph90 ph180 ph270). No devices of its own; the decks that use it include
*   cells/ser_retime.spice with its flip-flop cells/dff_tspc.spice, and cells/ser_mux4.spice.
* Ports (in order): d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 ph90 ph180 ph270 out vdd vss
*   d0..d7 in, clk250 in, ph0..ph270 in (CMOS, lane plan "Clocks from the bench"); out: CMOS serial data,
*   non-inverting, to sstl_drv (8.7 fF; sized for up to 30 fF); vdd vss: 1.8 V +-5%.
* Node voltages: rail to rail. Branch currents: dynamic only, given by the bench (benches/blocks/ser8_tb.spice).
* Internal nets q0..q3 carry the estimated wire loads of ser_retime; out carries that of ser_mux4.
*
* Bench results, benches/blocks/ser8_tb.spice: 20 PRBS7 words (160 bits); load: the real sstl_drv with its
* ubump_pad and rx_term (python3 -m celsi.ngspice benches/blocks/ser8_tb.spice --header HEADER):
*   corner          bit errors   supply current at 2 Gb/s
*   tt_025C_1v80    0 of 160     0.236 mA
*   ss_125C_1v71    0 of 160     0.235 mA
*   ff_n40C_1v89    0 of 160     0.239 mA
*   With the earlier bench's 30 fF kit-inverter load: phase->out (4 bits) rise / fall 132-133 / 134-135,
*   168 / 172-173, 100 / 105-106 ps; latency* 2.13 / 2.17 / 2.10 ns; 0.256 / 0.254 / 0.260 mA. With the
*   real load the phase->out delays are ser_mux4's (its header), 13 .. 17 ps shorter.
*   * from the 50% point of the clk250 edge that captures a word to its d0 at out's 50% point.
*   Input load: d0..d7 one dff_tspc d input each (1.4 fF); clk250 eight dff_tspc clocks and the four
*   transmission-gate muxes' selects (25.8 fF in the bench); ph0 27.3 fF in all (two NAND3 inputs, two
*   dff_tspc clocks and ser_retime's inverter); ph90 ph180 ph270 ~27 fF each.
*   The phase -> out delays are ser_mux4's and did not move when ser_retime's flip-flops changed from the
*   kit's dfxtp_1 to dff_tspc (the bench gives the same latency, 2.13 / 2.17 / 2.10 ns).
*   Not run: mismatch, clock jitter or duty error, launch times other than the lane plan's 0.3 ns.
*
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 ph90 ph180 ph270 out vdd vss
xretime d0 d1 d2 d3 d4 d5 d6 d7 clk250 ph0 q0 q1 q2 q3 vdd vss ser_retime
xmux q0 q1 q2 q3 ph0 ph90 ph180 ph270 out vdd vss ser_mux4
.ends ser8
