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

**Fix.** The clock budget was raised to what the drawn byte needs, and clk_buf was resized for it: the
decide bench now carries the wiring of the other seven drawn front ends on each clock (92 fF a side,
13.1 fF a pin from the extraction after the floor plan put the clocks beside their slicers), and
clk_buf's output stages went from 14/28 to 22/44 um (e1 and the transmission gate 5/10 -> 8/16 um) for
its load of about 420 fF a side. At rx_fe's clock pin at trim code 31 the 10 .. 90 % rise went from
178 / 206 ps to 121 / 143 ps (tt / ss), and the extracted front end's decision time from 249.1 / 338.2
to 243.5 / 330.4 ps (`signoff sim signoff/rx_fe.toml decide --corner CORNER`). The trim's rows at ss
were rerun with the larger clk_buf on its output (figures in the README's table, from the CI run that it
names); benches/blocks/stb_path.spice was not rerun (the lane's block runs measure the strobe path as
it stands, and the model carries their figures).
