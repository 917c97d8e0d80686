* byte_clock_load: what the byte's other clock inputs present to clk_e and clk_o, beside one front end
* under test (an include for benches, not a cell of the IP): eight rx_sa clock inputs a side (the
* byte's other seven front ends' slicers and the strobe's rx_fe's dummy slicer; the schematic rx_sa,
* its inputs on two bench levels, vdd - 0.4 V +- 10 mV, a preamp output's common mode, since they carry
* only load), eight des8 clock inputs (des8_clocks) and, on clk_e, des_div (its reset low, so that it
* divides; its wclk output unloaded). benches/decide.spice and benches/blocks/stb_path.spice load
* clk_buf with it; the decks that use it include cells/rx_sa.spice, cells/des_div.spice (and its flip-flop,
* cells/dff_msr.spice) and benches/loads/des8_clocks.spice.
* Ports: clk_e clk_o vdd vss.
.subckt byte_clock_load clk_e clk_o vdd vss
vlp lsp vss {vdd-0.4+0.01}
vln lsn vss {vdd-0.4-0.01}
xlse1 lsp lsn clk_e lsep1 lsen1 vdd vss rx_sa
xlse2 lsp lsn clk_e lsep2 lsen2 vdd vss rx_sa
xlse3 lsp lsn clk_e lsep3 lsen3 vdd vss rx_sa
xlse4 lsp lsn clk_e lsep4 lsen4 vdd vss rx_sa
xlse5 lsp lsn clk_e lsep5 lsen5 vdd vss rx_sa
xlse6 lsp lsn clk_e lsep6 lsen6 vdd vss rx_sa
xlse7 lsp lsn clk_e lsep7 lsen7 vdd vss rx_sa
xlse8 lsp lsn clk_e lsep8 lsen8 vdd vss rx_sa
xlso1 lsp lsn clk_o lsop1 lson1 vdd vss rx_sa
xlso2 lsp lsn clk_o lsop2 lson2 vdd vss rx_sa
xlso3 lsp lsn clk_o lsop3 lson3 vdd vss rx_sa
xlso4 lsp lsn clk_o lsop4 lson4 vdd vss rx_sa
xlso5 lsp lsn clk_o lsop5 lson5 vdd vss rx_sa
xlso6 lsp lsn clk_o lsop6 lson6 vdd vss rx_sa
xlso7 lsp lsn clk_o lsop7 lson7 vdd vss rx_sa
xlso8 lsp lsn clk_o lsop8 lson8 vdd vss rx_sa
xlde1 clk_e clk_o vdd vss des8_clocks
xlde2 clk_e clk_o vdd vss des8_clocks
xlde3 clk_e clk_o vdd vss des8_clocks
xlde4 clk_e clk_o vdd vss des8_clocks
xlde5 clk_e clk_o vdd vss des8_clocks
xlde6 clk_e clk_o vdd vss des8_clocks
xlde7 clk_e clk_o vdd vss des8_clocks
xlde8 clk_e clk_o vdd vss des8_clocks
xldv clk_e vss ldv vdd vss des_div
.ends byte_clock_load
