* link_net: the data line of one bit as the lane builds it, for the link decks of benches/model
* (an include, not a deck). The decks that include it give the sources: the four phases, the
* ser_mux4 data inputs q0..q3 and the two neighbours' EMFs na_src and nb_src.
* Path: ser_mux4 (the serialiser's last stage, whose phase edge launches each bit) -> sstl_drv ->
*   ubump_pad -> chan_3mm (victim v between neighbours a and b) -> ubump_pad, rx_term to vtt ->
*   rx_fe (preamp and both slicers, clocks held low: slicers in reset) against vref from a
*   vref_dac6 at code 32, biased by rx_bias. The neighbours are bench sources behind 300 ohm with
*   a ubump_pad at each end and rx_term at the far end, on their own supplies, as in the lane.
* Supplies: vdd (the path), vdd_nb and vtt_nb (the neighbours' pads and terminations), vtt.
.include channel/chan_3mm.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)

Vdd vdd 0 {vdd}
Vtt vtt 0 {vtt}
Vddnb vdd_nb 0 {vdd}
Vttnb vtt_nb 0 {vtt}

* ---- clocks from the bench, 50 ohm and 30 ps edges, ph0 rising at t0 (benches/lane.spice) ----
.param t0=1n tedge=30p
Vph0 sph0 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {1n-tedge} 2n)
Rph0 sph0 ph0 50
Vph90 sph90 0 PULSE(0 {vdd} {t0+0.5n} {tedge} {tedge} {1n-tedge} 2n)
Rph90 sph90 ph90 50
Vph180 sph180 0 PULSE(0 {vdd} {t0+1n} {tedge} {tedge} {1n-tedge} 2n)
Rph180 sph180 ph180 50
Vph270 sph270 0 PULSE(0 {vdd} {t0+1.5n} {tedge} {tedge} {1n-tedge} 2n)
Rph270 sph270 ph270 50

* ---- the victim's transmitter: ser_mux4 (q0..q3 through 200 ohm), sstl_drv, near pad ----
Rq0 sq0 q0 200
Rq1 sq1 q1 200
Rq2 sq2 q2 200
Rq3 sq3 q3 200
Xmux q0 q1 q2 q3 ph0 ph90 ph180 ph270 ser vdd 0 ser_mux4
Xdrv ser tx vdd 0 sstl_drv
Xpadn tx vdd 0 ubump_pad

* ---- the channel and the neighbours (300 ohm sources, pads, far-end terminations) ----
Xch a_in tx b_in a_out rx b_out 0 chan_3mm
Rna na_src a_in 300
Rnb nb_src b_in 300
Xnan a_in vdd_nb 0 ubump_pad
Xnaf a_out vdd_nb 0 ubump_pad
Xta a_out vtt_nb rx_term
Xnbn b_in vdd_nb 0 ubump_pad
Xnbf b_out vdd_nb 0 ubump_pad
Xtb b_out vtt_nb rx_term

* ---- the victim's receiver: far pad, rx_term, vref_dac6 at code 32, rx_fe, rx_bias ----
Xpadf rx vdd 0 ubump_pad
Xterm rx vtt rx_term
Vc5 sc5 0 {vdd}
Rc0 0 c0 1k
Rc1 0 c1 1k
Rc2 0 c2 1k
Rc3 0 c3 1k
Rc4 0 c4 1k
Rc5 sc5 c5 1k
Xdac c0 c1 c2 c3 c4 c5 vref vdd 0 vref_dac6
Rcke 0 clk_e 50
Rcko 0 clk_o 50
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfe.pa_p) and v(xfe.pa_n) name them
Xfe rx vref clk_e clk_o nbias q_e q_o xfe.pa_p xfe.pa_n vdd 0 rx_fe
Xbias nbias vdd 0 rx_bias
