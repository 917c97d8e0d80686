* dfxtp_wclk8: what eight of the logic's capture flip-flops present to the word clock wclk (an include for
* benches, not a cell of the IP): eight sky130_fd_sc_hd__dfxtp_1 with D held low, their CLK pins on wclk.
* Ports: wclk vdd vss.
*
* Built from the kit's layout of sky130_fd_sc_hd__dfxtp_1 as signoff extracts it (Magic, capacitance;
* `signoff extract signoff/celsi.toml sky130_fd_sc_hd__dfxtp_1`), one flip-flop's clock network scaled
* by eight (every width, junction area and perimeter, and every capacitance, times eight): eight identical
* flip-flops with the same D, the same clock and the same state have the same node voltages, so that
* their clock nets in parallel are one net of eight times the load.
* Kept, as extracted: the clock inverter on CLK (X3, pfet_01v8_hvt 0.64 um; X23, nfet_01v8 0.42 um) into
* the cell's clkneg (a_27_47), the second inverter (X14, nfet 0.42; X19, pfet_hvt 0.64 um) into its
* clkpos (a_193_47), and every capacitance of the three nets (to another of them as it is; to a supply,
* D or a data node of the cell, which stand still with D held low, to vss).
* Lumped (gate capacitance only: one device a kind and net of the same total width, l = 0.15 um as in
* the cell, source, drain and body on their rail): the transmission gates and clocked feedback devices
* that clkneg and clkpos drive, on clkneg X2 and X15 (pfet_01v8_hvt 0.42 um each) and X18 and X20
* (special_nfet_01v8 0.36 um each), on clkpos X8 and X12 (pfet_01v8_hvt 0.42 um) and X1 and X16
* (special_nfet_01v8 0.36 um). The replica leaves out the latch nodes' own moves (none with D and the
* state held) and the difference between a channel at its rail here and one at a data level in the cell.
* The lumped nfets are nfet_01v8 (the kit models special_nfet_01v8 at the cells' own widths only; both
* have the same gate oxide).
* Check (tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89, ngspice on signoff's corner headers; a run-folder
* deck not kept in the project): eight extracted dfxtp_1 (D low) on one 250 MHz source (30 ps edges behind
* 50 ohm), this replica on its own copy of it; charge through each source's 50 ohm over 1 ns from 0.1 ns
* before each edge, over vdd (fF-equivalent), ten edges:
*   corner          edge   eight cells, fF           replica, fF          replica less cells
*   tt_025C_1v80    rise   16.23 .. 16.49            16.15 .. 16.39       -0.5 .. -0.6 %
*   tt_025C_1v80    fall   16.12 .. 16.31            16.00 .. 16.20       -0.7 %
*   ss_125C_1v71    rise   16.16                     16.10                -0.4 %
*   ss_125C_1v71    fall   16.05                     15.99                -0.3 %
*   ff_n40C_1v89    rise   16.19                     16.02                -1.1 %
*   ff_n40C_1v89    fall   16.31                     16.17                -0.9 %
* About 2.0 fF a pin (the kit's Liberty gives 1.8 fF). Not run: mismatch, another state of the cells.
.subckt dfxtp_wclk8 wclk vdd vss
* ---- the clock inverters: wclk -> cn (clkneg) -> cp (clkpos)
x3 vdd wclk cn vdd sky130_fd_pr__pfet_01v8_hvt ad=0.6912 pd=7.28 as=1.3312 ps=14.4 w=5.12 l=0.15
x23 vss wclk cn vss sky130_fd_pr__nfet_01v8 ad=0.4536 pd=5.52 as=0.8736 ps=10.88 w=3.36 l=0.15
x14 cp cn vss vss sky130_fd_pr__nfet_01v8 ad=0.8736 pd=10.88 as=0.4536 ps=5.52 w=3.36 l=0.15
x19 cp cn vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=1.3312 pd=14.4 as=0.6912 ps=7.28 w=5.12 l=0.15
* ---- the gates that clkneg and clkpos drive
xgnp vdd cn vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=1.1592 pd=12.08 as=1.1592 ps=12.08 w=6.72 l=0.15
xgnn vss cn vss vss sky130_fd_pr__nfet_01v8 ad=1.0296 pd=11.52 as=1.0296 ps=11.52 w=5.76 l=0.15
xgpp vdd cp vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=1.1592 pd=12.08 as=1.1592 ps=12.08 w=6.72 l=0.15
xgpn vss cp vss vss sky130_fd_pr__nfet_01v8 ad=1.0296 pd=11.52 as=1.0296 ps=11.52 w=5.76 l=0.15
* ---- the nets' extracted capacitance, times eight
* CLK to the supplies and wells (19.46 + 162.82 + 70.06 + 19.41 aF)
cw_ck wclk vss 2.17400f
* CLK to clkneg and clkpos
cw_ck_cn wclk cn 1.73744f
cw_ck_cp wclk cp 0.02880f
* clkneg to the supplies and wells (1119.18 aF), to D (65.86 aF) and to the data nodes (563.74 aF)
cw_cn cn vss 13.99024f
* clkpos to the supplies and wells (716.94 aF), to D (176.8 aF) and to the data nodes (548.14 aF)
cw_cp cp vss 11.53504f
* clkneg to clkpos
cw_cn_cp cn cp 7.87608f
.ends dfxtp_wclk8
