# Strobe block runs and the lane: the long chain's settings broke the strobe runs' checks and cut a word

**Seen.** The first lanes on the trim with its four settings (`CELSI_LANE_BLOCK_WORKERS=2 signoff sim
signoff/celsi.toml lane --corner CORNER`, rx_fe extracted) stopped in their block runs: at
ss_125C_1v71 "setting 2: trim fit: 5 measured codes with finite delays, at least 6 needed"; at
tt_025C_1v80 "stb_codes_5: clk_e's rises are not one a strobe period: gaps 0.86 .. 1.41 ns"; after the
first fix, "stb_codes_5: the record has 4 clk_e and 3 clk_o rises for 10 launches" (ss, setting 2) and
"stb_codes_7: ... 8 clk_e and 7 clk_o rises" (tt, setting 3). The next lane at ss ran through and
compared 960 bits, under the row prbs_bits' 1 016.

**Cause.** The strobe runs measured each setting's codes 0 1 3 7 and 8 24 25 27; the step 8 -> 24 (the
top bit) moved clk_e by more than 400 ps on the long chain's larger range at tt, past the rise-gap check's
1 +- 0.4 ns. At the slow corner the long chain's larger range loses the clock from code 21 (setting 2),
so its second run kept only code 8, too few codes for a fit of six weights; and near its last codes the
trim's output toggled on some cycles only, which the lost-clock test (clk_e rises and falls in the code's
slot) took for a clock, while the rise count from the record's start broke. With the slow corner's
setting 1 sampling one UI later, its word clock came later, and the lane's record, stopping where the
19 words sent end, cut the last received word.

**Fix.** The second run is 16 24 25 27 (its first change half the top bit's weight); a setting whose
codes that keep the clock never set a bit is fitted without that bit's weight and every code that sets
it is carried as lost (celsi.blockruns.trim_table); a code whose clock rises up to its measured one are
not one a strobe period is lost, the run's later codes unmeasured, while a record whose strobe never
launches is still refused (celsi.blockruns.strobe_codes, tests in tests/test_blockruns.py and
tests/test_setting.py); the lane sends 20 words a bit (celsi.lane.WORDS).
