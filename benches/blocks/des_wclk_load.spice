* The rest of the byte's word-clock load, beside one des8 and its eight capture flip-flops in the des benches:
* the logic's 56 other capture flip-flops (kit dfxtp_1, D held low) and the word-clock inputs of the other
* seven des8 (each a kit clkbuf_2, as in cells/des8.spice, driving the eight word-register clock inputs
* of dff_st, 8 x 1.6 fF, and cw_wck 5 fF: 18 fF). Included by the des benches; nets wclk, vdd_log.

xlx0 wclk 0 0 0 vdd_log vdd_log qlx0 sky130_fd_sc_hd__dfxtp_1
xlx1 wclk 0 0 0 vdd_log vdd_log qlx1 sky130_fd_sc_hd__dfxtp_1
xlx2 wclk 0 0 0 vdd_log vdd_log qlx2 sky130_fd_sc_hd__dfxtp_1
xlx3 wclk 0 0 0 vdd_log vdd_log qlx3 sky130_fd_sc_hd__dfxtp_1
xlx4 wclk 0 0 0 vdd_log vdd_log qlx4 sky130_fd_sc_hd__dfxtp_1
xlx5 wclk 0 0 0 vdd_log vdd_log qlx5 sky130_fd_sc_hd__dfxtp_1
xlx6 wclk 0 0 0 vdd_log vdd_log qlx6 sky130_fd_sc_hd__dfxtp_1
xlx7 wclk 0 0 0 vdd_log vdd_log qlx7 sky130_fd_sc_hd__dfxtp_1
xlx8 wclk 0 0 0 vdd_log vdd_log qlx8 sky130_fd_sc_hd__dfxtp_1
xlx9 wclk 0 0 0 vdd_log vdd_log qlx9 sky130_fd_sc_hd__dfxtp_1
xlx10 wclk 0 0 0 vdd_log vdd_log qlx10 sky130_fd_sc_hd__dfxtp_1
xlx11 wclk 0 0 0 vdd_log vdd_log qlx11 sky130_fd_sc_hd__dfxtp_1
xlx12 wclk 0 0 0 vdd_log vdd_log qlx12 sky130_fd_sc_hd__dfxtp_1
xlx13 wclk 0 0 0 vdd_log vdd_log qlx13 sky130_fd_sc_hd__dfxtp_1
xlx14 wclk 0 0 0 vdd_log vdd_log qlx14 sky130_fd_sc_hd__dfxtp_1
xlx15 wclk 0 0 0 vdd_log vdd_log qlx15 sky130_fd_sc_hd__dfxtp_1
xlx16 wclk 0 0 0 vdd_log vdd_log qlx16 sky130_fd_sc_hd__dfxtp_1
xlx17 wclk 0 0 0 vdd_log vdd_log qlx17 sky130_fd_sc_hd__dfxtp_1
xlx18 wclk 0 0 0 vdd_log vdd_log qlx18 sky130_fd_sc_hd__dfxtp_1
xlx19 wclk 0 0 0 vdd_log vdd_log qlx19 sky130_fd_sc_hd__dfxtp_1
xlx20 wclk 0 0 0 vdd_log vdd_log qlx20 sky130_fd_sc_hd__dfxtp_1
xlx21 wclk 0 0 0 vdd_log vdd_log qlx21 sky130_fd_sc_hd__dfxtp_1
xlx22 wclk 0 0 0 vdd_log vdd_log qlx22 sky130_fd_sc_hd__dfxtp_1
xlx23 wclk 0 0 0 vdd_log vdd_log qlx23 sky130_fd_sc_hd__dfxtp_1
xlx24 wclk 0 0 0 vdd_log vdd_log qlx24 sky130_fd_sc_hd__dfxtp_1
xlx25 wclk 0 0 0 vdd_log vdd_log qlx25 sky130_fd_sc_hd__dfxtp_1
xlx26 wclk 0 0 0 vdd_log vdd_log qlx26 sky130_fd_sc_hd__dfxtp_1
xlx27 wclk 0 0 0 vdd_log vdd_log qlx27 sky130_fd_sc_hd__dfxtp_1
xlx28 wclk 0 0 0 vdd_log vdd_log qlx28 sky130_fd_sc_hd__dfxtp_1
xlx29 wclk 0 0 0 vdd_log vdd_log qlx29 sky130_fd_sc_hd__dfxtp_1
xlx30 wclk 0 0 0 vdd_log vdd_log qlx30 sky130_fd_sc_hd__dfxtp_1
xlx31 wclk 0 0 0 vdd_log vdd_log qlx31 sky130_fd_sc_hd__dfxtp_1
xlx32 wclk 0 0 0 vdd_log vdd_log qlx32 sky130_fd_sc_hd__dfxtp_1
xlx33 wclk 0 0 0 vdd_log vdd_log qlx33 sky130_fd_sc_hd__dfxtp_1
xlx34 wclk 0 0 0 vdd_log vdd_log qlx34 sky130_fd_sc_hd__dfxtp_1
xlx35 wclk 0 0 0 vdd_log vdd_log qlx35 sky130_fd_sc_hd__dfxtp_1
xlx36 wclk 0 0 0 vdd_log vdd_log qlx36 sky130_fd_sc_hd__dfxtp_1
xlx37 wclk 0 0 0 vdd_log vdd_log qlx37 sky130_fd_sc_hd__dfxtp_1
xlx38 wclk 0 0 0 vdd_log vdd_log qlx38 sky130_fd_sc_hd__dfxtp_1
xlx39 wclk 0 0 0 vdd_log vdd_log qlx39 sky130_fd_sc_hd__dfxtp_1
xlx40 wclk 0 0 0 vdd_log vdd_log qlx40 sky130_fd_sc_hd__dfxtp_1
xlx41 wclk 0 0 0 vdd_log vdd_log qlx41 sky130_fd_sc_hd__dfxtp_1
xlx42 wclk 0 0 0 vdd_log vdd_log qlx42 sky130_fd_sc_hd__dfxtp_1
xlx43 wclk 0 0 0 vdd_log vdd_log qlx43 sky130_fd_sc_hd__dfxtp_1
xlx44 wclk 0 0 0 vdd_log vdd_log qlx44 sky130_fd_sc_hd__dfxtp_1
xlx45 wclk 0 0 0 vdd_log vdd_log qlx45 sky130_fd_sc_hd__dfxtp_1
xlx46 wclk 0 0 0 vdd_log vdd_log qlx46 sky130_fd_sc_hd__dfxtp_1
xlx47 wclk 0 0 0 vdd_log vdd_log qlx47 sky130_fd_sc_hd__dfxtp_1
xlx48 wclk 0 0 0 vdd_log vdd_log qlx48 sky130_fd_sc_hd__dfxtp_1
xlx49 wclk 0 0 0 vdd_log vdd_log qlx49 sky130_fd_sc_hd__dfxtp_1
xlx50 wclk 0 0 0 vdd_log vdd_log qlx50 sky130_fd_sc_hd__dfxtp_1
xlx51 wclk 0 0 0 vdd_log vdd_log qlx51 sky130_fd_sc_hd__dfxtp_1
xlx52 wclk 0 0 0 vdd_log vdd_log qlx52 sky130_fd_sc_hd__dfxtp_1
xlx53 wclk 0 0 0 vdd_log vdd_log qlx53 sky130_fd_sc_hd__dfxtp_1
xlx54 wclk 0 0 0 vdd_log vdd_log qlx54 sky130_fd_sc_hd__dfxtp_1
xlx55 wclk 0 0 0 vdd_log vdd_log qlx55 sky130_fd_sc_hd__dfxtp_1
xwb1 wclk 0 0 vdd_log vdd_log wck1 sky130_fd_sc_hd__clkbuf_2
cwb1 wck1 0 18f
xwb2 wclk 0 0 vdd_log vdd_log wck2 sky130_fd_sc_hd__clkbuf_2
cwb2 wck2 0 18f
xwb3 wclk 0 0 vdd_log vdd_log wck3 sky130_fd_sc_hd__clkbuf_2
cwb3 wck3 0 18f
xwb4 wclk 0 0 vdd_log vdd_log wck4 sky130_fd_sc_hd__clkbuf_2
cwb4 wck4 0 18f
xwb5 wclk 0 0 vdd_log vdd_log wck5 sky130_fd_sc_hd__clkbuf_2
cwb5 wck5 0 18f
xwb6 wclk 0 0 vdd_log vdd_log wck6 sky130_fd_sc_hd__clkbuf_2
cwb6 wck6 0 18f
xwb7 wclk 0 0 vdd_log vdd_log wck7 sky130_fd_sc_hd__clkbuf_2
cwb7 wck7 0 18f
