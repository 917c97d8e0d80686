* The rest of the byte's word-clock load, beside one des8 and its eight capture flip-flops in the des block
* benches (benches/blocks/des_words.spice, des_start.spice, des_margin.spice): the word-clock inputs of the
* byte's eight other des8 (the eight other lanes, the spare among them: des8_wclk of
* benches/loads/des8_wclk.spice, des8's three word-phase inverters with its word register's clock gates
* lumped) and the logic's other 64 capture flip-flops, D held low (eight dfxtp_wclk8 of
* benches/loads/dfxtp_wclk8.spice: the kit's extracted sky130_fd_sc_hd__dfxtp_1's clock net, eight a
* group). The signoff bench des loads wclk the same way (its eight extracted dfxtp_1 on dout in place of
* these benches' kit netlists). Nets wclk, vdd_log: every load on the benches' vlog supply, so that their
* i(vdes) stays the one des8's alone. Its .include paths are from the project's root, as the benches'
* are (python3 -m celsi.ngspice puts the root on ngspice's sourcepath).
.include benches/loads/des8_wclk.spice
.include benches/loads/dfxtp_wclk8.spice

* ---- the other eight des8 word-clock inputs
xlw1 wclk vdd_log 0 des8_wclk
xlw2 wclk vdd_log 0 des8_wclk
xlw3 wclk vdd_log 0 des8_wclk
xlw4 wclk vdd_log 0 des8_wclk
xlw5 wclk vdd_log 0 des8_wclk
xlw6 wclk vdd_log 0 des8_wclk
xlw7 wclk vdd_log 0 des8_wclk
xlw8 wclk vdd_log 0 des8_wclk
* ---- the logic's 64 other capture flip-flops, eight a group (D held low)
xlx0 wclk vdd_log 0 dfxtp_wclk8
xlx1 wclk vdd_log 0 dfxtp_wclk8
xlx2 wclk vdd_log 0 dfxtp_wclk8
xlx3 wclk vdd_log 0 dfxtp_wclk8
xlx4 wclk vdd_log 0 dfxtp_wclk8
xlx5 wclk vdd_log 0 dfxtp_wclk8
xlx6 wclk vdd_log 0 dfxtp_wclk8
xlx7 wclk vdd_log 0 dfxtp_wclk8
