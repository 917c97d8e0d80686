# stb_path: the clock loads' m=8 multiplier was ignored

**Seen.** The strobe-path block deck (benches/blocks/stb_path.spice) loaded clk_e and clk_o with
"eight" rx_sa clock inputs and "eight" des8 clock inputs written as one subcircuit instance each with
m=8. Run once more with m=1 on those instances (ngspice 45, tt_025C_1v80, ss_125C_1v71 and
ff_n40C_1v89, codes 0 and 31, schematic), every delay and duty figure came out the same to 0.01 ps.

**Cause.** ngspice passed m=8 to those subcircuit instances as a parameter that no device inside them
uses; it multiplied nothing. Each clock output carried one slicer and one des8 clock input beside its
100 fF wire, about 90 fF short of the byte's load. The earlier clk_buf had been sized in the same deck
(its m=8 loads of kit transistors), so its stated 340 fF load was never simulated either.

**Fix.** Both decks (benches/blocks/stb_path.spice and benches/trim.spice) write the eight loads of each
kind as eight instances, each with its own output nodes; every figure of the strobe path quoted in the
cells' headers and in the trim-code record comes from runs after the fix.
