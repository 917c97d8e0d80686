# rx_sa: the slicer resized for rx_fe's wiring draws 18.5 fF from its clock (budget 15 fF)

**Seen.** benches/blocks/rx_sa_tb.spice (the charge into clk over one rising edge and its evaluation,
divided by vdd), schematic, the slicer as resized for the drawn rx_fe's extracted wiring: 18.4 fF
(tt_025C_1v80), 18.5 fF (ss_125C_1v71), 18.6 fF (ff_n40C_1v89), against 11.0 .. 11.3 fF before the
resize and the 15 fF first budgeted for a slicer's clock. In the drawn rx_fe each slicer's clock also
carries 13.7 fF of wiring (`signoff extract signoff/rx_fe.toml rx_fe`, the C lines of clk_e and of
clk_o summed): about 32 fF a slicer, where clk_buf's header counts 11.0 .. 11.3 fF and no wiring.

**Cause.** The resize put 14.9 um of gate on clk (8.94 um before): the tail from 4 to 6 um, the resets
of xn and xp from 0.5 to 1.5 um and of sn and sp from 0.42 to 1.0 um, the output resets from 0.8 to
1.2 um. Each was needed on the extracted cell: with the smaller resets the slicer's nodes did not come
back by the next edge at ss, and with the smaller tail the decision time missed its row (rx_sa's
header). The clock load was the price, and the budget was not kept.

**Fix.** Open. The decide bench carries the resized slicers on the real clk_buf (the other eight a side
as schematics, without their 13.7 fF of wiring inside their rx_fe) and meets its row on the extracted
cell (333.2 ps at ss, 350 ps allowed). clk_buf's sizing and its header's load figure (about 215 fF a
side) were not rechecked against the new load (nine slicers of 18.5 fF and eight rx_fe clock wires of
13.7 fF a side: about 410 fF with des8, des_div, the byte's wire and the drains):
benches/blocks/stb_path.spice and the lane were not run with the resized slicer.
