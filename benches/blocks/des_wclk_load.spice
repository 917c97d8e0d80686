* The rest of the byte's word-clock load, beside one des8 and its eight capture flip-flops in the des benches:
* the logic's 56 other capture flip-flops (kit dfxtp_1, D held low) and the word-clock inputs of the other
* seven des8: each is des8's own word-clock input stage, xcw1 (0.42 / 1.0 um) on wclk driving xcw2
* (1.2 / 2.8 um), whose output wck carries 30 fF in place of what it drives in des8 (the ckp gates of the
* eight word-register dff_ms, 8 x 2.1 um, and xcw3's 3.4 um of gate, at about 1.3 fF/um, and cw_wck 5 fF;
* a hand estimate). Included by the des benches; nets wclk, vdd_log.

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
xwb1n wckb1 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb1p wckb1 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc1n wck1 wckb1 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc1p wck1 wckb1 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb1 wck1 0 30f
xwb2n wckb2 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb2p wckb2 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc2n wck2 wckb2 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc2p wck2 wckb2 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb2 wck2 0 30f
xwb3n wckb3 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb3p wckb3 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc3n wck3 wckb3 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc3p wck3 wckb3 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb3 wck3 0 30f
xwb4n wckb4 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb4p wckb4 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc4n wck4 wckb4 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc4p wck4 wckb4 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb4 wck4 0 30f
xwb5n wckb5 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb5p wckb5 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc5n wck5 wckb5 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc5p wck5 wckb5 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb5 wck5 0 30f
xwb6n wckb6 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb6p wckb6 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc6n wck6 wckb6 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc6p wck6 wckb6 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb6 wck6 0 30f
xwb7n wckb7 wclk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb7p wckb7 wclk vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc7n wck7 wckb7 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwc7p wck7 wckb7 vdd_log vdd_log sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwb7 wck7 0 30f
