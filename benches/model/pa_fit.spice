pa_fit: the receiver preamp in rx_fe, loaded by its two slicers, on a line-like pad waveform
* What it runs: rx_fe (rx_preamp, both rx_sa clocked as in the lane, both rx_sr) biased by rx_bias,
*   vref from a vref_dac6 at code 32; the pad is a ubump_pad driven by a bench EMF behind 75 ohm
*   (the Thevenin of sstl_drv's 300 ohm and rx_term's 100 ohm) with 80 ps edges: 56 bits of PRBS7
*   (x^7 + x^6 + 1, seed all ones) at 2 Gb/s from t0 = 1 ns, the first 24 at +-225 mV about vtt
*   (the line's swing: the pair limits), the next 16 at +-60 mV and the last 16 at +-25 mV (the
*   small-signal gain). clk_e and clk_o are 1 GHz bench clocks (40 ps edges behind 50 ohm) rising
*   mid-bit, so that the slicers load the preamp as they do in the lane, kickback included (with
*   both slicers held in reset the fitted pole was 3.2 GHz at tt, against 2.6 GHz clocked).
* Writes pa_fit.dat (1 ps grid): pad, vref and the preamp's outputs; celsi.blockruns fits the
*   model's preamp (gain, limiting, bandwidth, delay) to it by least squares.
* Cost: 29 ns of transient at a step of at most 5 ps.
.include header.spice
.include cells.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)

Vdd vdd 0 {vdd}
Vtt vtt 0 {vtt}
* ---- pad: EMF about vtt behind 75 ohm onto the real ubump_pad ----
Vpat spat vtt PWL(
+ 0.000n -0.225 3.960n -0.225 4.040n +0.225 4.460n +0.225 4.540n -0.225 6.960n -0.225
+ 7.040n +0.225 7.960n +0.225 8.040n -0.225 9.960n -0.225 10.040n +0.225 10.460n +0.225
+ 10.540n -0.225 10.960n -0.225 11.040n +0.225 11.460n +0.225 11.540n -0.225 12.960n -0.225
+ 13.040n +0.060 14.960n +0.060 15.040n -0.060 15.960n -0.060 16.040n +0.060 16.460n +0.060
+ 16.540n -0.060 17.960n -0.060 18.040n +0.060 18.460n +0.060 18.540n -0.060 18.960n -0.060
+ 19.040n +0.060 19.960n +0.060 20.040n -0.060 20.960n -0.060 21.040n +0.025 22.460n +0.025
+ 22.540n -0.025 22.960n -0.025 23.040n +0.025 23.460n +0.025 23.540n -0.025 23.960n -0.025
+ 24.040n +0.025 24.460n +0.025 24.540n -0.025 25.460n -0.025 25.540n +0.025 27.960n +0.025
+ 28.040n -0.025 28.460n -0.025 28.540n +0.025 )
Rpat spat pad 75
Xpad pad vdd 0 ubump_pad
* ---- vref: vref_dac6 at code 32 (b5 high), code inputs through 1 kohm ----
Vc5 sc5 0 {vdd}
Rc0 0 c0 1k
Rc1 0 c1 1k
Rc2 0 c2 1k
Rc3 0 c3 1k
Rc4 0 c4 1k
Rc5 sc5 c5 1k
Xdac c0 c1 c2 c3 c4 c5 vref vdd 0 vref_dac6
* ---- slicer clocks: 50 % points at 1.25 + k ns (clk_e) and 1.75 + k ns (clk_o), mid-bit ----
Vcke scke 0 PULSE(0 {vdd} 1.23n 40p 40p 460p 1n)
Rcke scke clk_e 50
Vcko scko 0 PULSE(0 {vdd} 1.73n 40p 40p 460p 1n)
Rcko scko clk_o 50
* ---- DUT ----
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfe.pa_p) and v(xfe.pa_n) name them
Xfe pad vref clk_e clk_o nbias q_e q_o xfe.pa_p xfe.pa_n vdd 0 rx_fe
Xbias nbias vdd 0 rx_bias

.control
set num_threads=1
tran 1p 29n 0 5p
linearize
set wr_singlescale
set wr_vecnames
wrdata pa_fit.dat v(pad) v(vref) v(xfe.pa_p) v(xfe.pa_n)
quit
.endc
.end
