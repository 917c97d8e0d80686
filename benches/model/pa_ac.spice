pa_ac: the receiver preamp in rx_fe: operating point, gain and bandwidth, input-referred noise
* What it runs: rx_fe (rx_preamp loaded by both rx_sa, clocks low) biased by rx_bias with eight
*   more rx_preamp tails on nbias (the lane's nine), pad and vref both at vtt: the pad through 75 ohm
*   onto the real ubump_pad, vref through 1 kohm.
*   The tail current and the tail node are those of Xd1, one of the eight preamps beside it: the same
*   rx_preamp on the same nbias with both inputs at vtt, as this front end's preamp is at the operating
*   point. rx_fe is drawn and simulated extracted: its devices are renumbered and its nets flattened, so
*   its own tail device has no name to probe (the extraction changes wiring, not the devices' sizes).
*   op: tail current, tail node, output common mode, nbias. ac: differential gain at 1 MHz and its
*   -3 dB frequency. noise: output noise of v(pa_p, pa_n) from 1 MHz to 100 GHz, integrated
*   (onoise_total), for the model's input-referred noise = onoise_total / gain. No KLU here: it
*   breaks .noise.
* Prints pa_NAME = value lines.
.include header.spice
.include cells.spice
* rx_fe is a listed cell, drawn: signoff's cells.spice holds it, extracted (or its schematic under --schematic)

Vdd vdd 0 {vdd}
Vtt vtt 0 {vtt}
Vpad spad vtt dc 0 ac 1
Rpad spad pad 75
Xpad pad vdd 0 ubump_pad
Rvref vtt vref 1k
Rcke 0 clk_e 50
Rcko 0 clk_o 50
Vfe vdd_fe 0 {vdd}
* rx_fe's preamp outputs pre_p, pre_n are left unconnected, as in every data bit; each node bears
* the name of that output inside the cell (pa_p, pa_n), so that v(xfe.pa_p) and v(xfe.pa_n) name them
Xfe pad vref clk_e clk_o nbias q_e q_o xfe.pa_p xfe.pa_n vdd_fe 0 rx_fe
Xbias nbias vdd 0 rx_bias
Xd1 vtt vtt nbias d1p d1n vdd 0 rx_preamp
Xd2 vtt vtt nbias d2p d2n vdd 0 rx_preamp
Xd3 vtt vtt nbias d3p d3n vdd 0 rx_preamp
Xd4 vtt vtt nbias d4p d4n vdd 0 rx_preamp
Xd5 vtt vtt nbias d5p d5n vdd 0 rx_preamp
Xd6 vtt vtt nbias d6p d6n vdd 0 rx_preamp
Xd7 vtt vtt nbias d7p d7n vdd 0 rx_preamp
Xd8 vtt vtt nbias d8p d8n vdd 0 rx_preamp

.control
set num_threads=1
op
echo "pa_nbias_v = $&v(nbias)"
echo "pa_tail_node_v = $&v(xd1.tail)"
echo "pa_out_cm_v = $&v(xfe.pa_p)"
let vdiff = v(xfe.pa_p) - v(xfe.pa_n)
echo "pa_out_diff_v = $&vdiff"
let itail = @m.xd1.xmt.msky130_fd_pr__nfet_01v8[id]
echo "pa_tail_a = $&itail"
* the front end's supply at this op also holds both rx_sr latches in their balanced (metastable) DC
* state, about 22 uA in each of four pfets: not a current of the running lane
let ife = -i(vfe)
echo "pa_fe_op_supply_a = $&ife"
ac dec 40 1e6 2e10
let gdiff = vdb(xfe.pa_p,xfe.pa_n)
meas ac pa_gain_db find gdiff at=1e6
let g3 = pa_gain_db - 3
meas ac pa_f3db_hz when gdiff=g3
echo "pa_gain_db = $&pa_gain_db"
echo "pa_f3db_hz = $&pa_f3db_hz"
noise v(xfe.pa_p,xfe.pa_n) vpad dec 20 1e6 1e11
setplot noise2
echo "pa_onoise_total_v = $&onoise_total"
echo "pa_inoise_total_v = $&inoise_total"
quit
.endc
.end
