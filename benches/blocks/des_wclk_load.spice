* The rest of the byte's word-clock load, beside one des8 and its eight capture flip-flops in the des benches:
* the logic's 56 other capture flip-flops (kit dfxtp_1, D held low) and the word-clock inputs of the other
* seven des8. Each of the seven is des8_wclk (benches/loads/des8_wclk.spice): des8's three word-phase
* inverters as cells/des8.spice builds them, xcw1 (0.42 / 1.0 um) on wclk -> wckb -> xcw2 (1.2 / 2.8 um)
* -> wck -> xcw3 (1.0 / 2.4 um) -> wckn, with des8's wire estimates cw_wck and cw_wckn (5 fF each) and the
* clock gates of des8's eight word-register dff_ms lumped on wck (ckp: nfet and pfet 8.48 um each) and on
* wckn (ckn: nfet 6.72, pfet 13.44 um). Its wclk pin draws the charge of the real des8's within 0.03 % on
* every edge at tt, ss and ff (that file's header gives the check); inside, wck and wckn carry somewhat
* more than des8's (the lumped gates sit with their channels at the rails). Before, each of the seven was
* xcw1 -> xcw2 alone, with a hand-estimated 30 fF on wck in place of xcw3 and the word register.
* Included by the des benches (benches/blocks/des_words.spice, des_start.spice, des_margin.spice); its
* .include path is from the project's root, as theirs are (python3 -m celsi.ngspice puts the root on
* ngspice's sourcepath). Nets wclk, vdd_log: the seven des8_wclk and the 56 flip-flops are on the benches'
* vlog supply, as before, so that the benches' i(vdes) stays the one des8's alone.
* Rerun with this file (schematic; python3 -m celsi.ngspice DECK --header HEADER with the headers of the
* lane's signoff run): des_words, des_start and des_margin at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89,
* against the former file at ff (all three) and at tt (des_words). Where both were run, wclk at des8's
* pin did not move (clk_e -> wclk within 0.01 ps, its 10-90 % edge within 0.1 ps); des_start's and
* des_margin's results at ff were the same to the last digit, des_words' timings within 0.12 ps and its
* currents within 0.1 uA; at tt single crossings inside the unchanged des8 moved by up to 5 ps both ways
* (the transient's time steps) and its wclk -> dout maximum by -2.2 ps. No figure that cells/des8.spice
* quotes moved beyond that.
.include benches/loads/des8_wclk.spice

* ---- the logic's 56 other capture flip-flops on wclk (D held low)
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

* ---- the other seven des8's word-clock inputs
xwd1 wclk vdd_log 0 des8_wclk
xwd2 wclk vdd_log 0 des8_wclk
xwd3 wclk vdd_log 0 des8_wclk
xwd4 wclk vdd_log 0 des8_wclk
xwd5 wclk vdd_log 0 des8_wclk
xwd6 wclk vdd_log 0 des8_wclk
xwd7 wclk vdd_log 0 des8_wclk
