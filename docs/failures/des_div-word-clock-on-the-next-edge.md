# des_div: the word clock landed on des8's next register change at the slow corner

**Seen.** The bench des (benches/des.spice: one data bit's receiver and des8 in the byte, the strobe's
clocks from stb_trim and clk_buf with the byte's clock loads, wclk with its whole load of nine des8 and
the logic's 72 capture flip-flops, the strobe's duty error of 112 ps either way) on the former des_div,
whose kit standard cells (clkbuf_2, inv_1, dfrtp_1, dfrbp_1, clkbuf_16) were given their layouts
extracted (`signoff extract signoff/celsi.toml` of each, swapped into the netlist of a `signoff sim
signoff/celsi.toml des` run's folders, a design run): at ss_125C_1v71 wclk rose 1.11 ns after the clk_e
edge that ends a word, 112 to 115 ps after the next one, and des8's word register loaded 62.4 ps before
the registers behind it changed again (word_hold_skew); at ss, -40 C, 1.71 V wclk rose 142 to 152 ps after
the next edge, 8 of 88 bits were wrong in 6 of 11 words while the slicers took all 90 decisions right,
and the window's skews were 1.5 ps (setup) and 0.9 ps (hold). At tt_025C_1v80 clk_e -> wclk was 791 ps.

**Cause.** des8 loads its word register on wck between two changes of the registers that it loads, 1 ns
apart, the first t1 (about 0.32 ns at tt) after the clk_e rise that ends a word. The former des_div took
wclk from that rise through clkbuf_2, dfrbp_1 and clkbuf_16 into the byte's 200 fF or more: with the
cells' layout capacitance about a strobe period of gate delay, from 0.62 ns at ff to 1.1 ns at the slow
corner, a spread that no placement of it in the 1 ns window survives. The project's benches had simulated
the kit's plain netlists (no junction areas, no wiring: 523 ps at tt, 721 ps at ss in des_div's former
header), and signoff's netlist holds those plain netlists for the kit cells inside a listed block
(des_div), whatever [[cell]] entry the kit cell has, so the sign-off runs saw the fast figures too.

**Fix.** des_div rebuilt of the project's own static flip-flop with reset (cells/dff_msr.spice) and kit
MOSFETs, with junction areas and estimated wire loads like every other block, and clocked on clk_e's
falling edge: the word load now comes half a strobe period after the edge that ends a word plus a short
path (an inverter, the flip-flop's slave, three inverters, des8's two) that scales with des8's own t1.
The synchroniser keeps its two flip-flops on clk_e's rise and adds one on the fall, so that wclk still
first rises after the 4th clk_e rise after the release. des8's word phases were made faster (wclk -> wck
134 -> 103 ps at tt) for the same reason. On the bench des at every corner at -40 and 125 C: no bit
wrong, the window's setup skew 409 ps and hold skew 269 ps at the least (rows des_word_setup,
des_word_hold: 200 ps); cells/des_div.spice gives the figures.
