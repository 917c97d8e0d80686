# stb_trim: the short chain lost the clock at its top codes at the slow corner, where the training can keep it

**Seen.** The trim bench judging the rows on settings 0 and 1 (`CELSI_TRIM_WORKERS=2 signoff sim
signoff/celsi.toml trim --corner ss_125C_1v71`, transistors, the strobe receiver rx_fe extracted):
setting 0, the short chain, stepped 47.08 ps and reversed twice (codes 29, 30, 31: 861.15, 852.27,
805.18 ps); setting 1 met the rows (17.675 ps, 424.923 ps, monotonic). The training starts on setting 0
and leaves it only where every bit passes Vref codes 0 and 63 at delay code 31 or at code 0. Design runs
of the whole byte on transistors at ss_125C_1v71 (signoff's lane netlist, rx_fe extracted; nine lanes,
every bit at one Vref code, setting 0; celsi.lane.run on the lane's two parts; 143 slicer decisions a
lane where the clock ran; the lane's own word compare aligns on a run's first word and could not align
these, so their words were read again at the best of the 127 alignments, every word counted):

| delay code, Vref code | lanes that erred | clk_e / clk_o rises in the 81 ns record |
|---|---|---|
| 31, 0 | all nine: two words received a lane, 2 to 5 of their 16 bits wrong | 16 / 6 |
| 31, 63 | all nine, likewise | 14 / 5 |
| 0, 0 | five (slicer E wrong 1 or 2 times of 72; 0 or 1 word bit of 136 each) | 78 / 78 |
| 0, 63 | none | 78 / 78 |

So neither end passed the touch test, and the training would have kept setting 0 at the slow corner, on
a trim that missed the rows there and lost the clock at its top code with the byte's load.

**Cause.** Each node's crossings at code 31 (the bench's deck with every node's 50 % crossings
measured, ss_125C_1v71): the nodes that rise on the strobe's falling edge rose slower than they fell
(a1 146.5 against 124.5 ps, a3 176 against 119, a5 184 against 138), their inverters' pull-ups being
twice their pull-downs, and out fell 195 ps after a5's slow, short rise (a5 reached 1.44 V of 1.71)
against 100 ps for its rise. The falling edge lagged the rising one by 204 ps through the chain; out
was high 763 ps of the 1 ns period (556 at code 0), its low phase too short to reach the rail (0.325 V),
so the next rise started early (the reversals), and with the byte's whole clock load clk_buf lost the
narrowed pulse. The short chain carries 1.33 times the five-bit trim's loads (the typical corner's
range), more than a 2:1 stage settles within the half period at the slow corner.

**Fix.** The short chain's and the tail's pull-ups at 2.8 times their pull-downs (a1, a2 and the chain
inputs of the NANDs at a3 and a4: 8.4 um against 3 um; a5 12.6 against 4.5; out 33.6 against 12). The
stronger pull-ups took about 16 % off every load's delay at every corner (setting 0's range at tt 441 ->
372 ps), so the loads were rescaled: x 1.42 of the five-bit trim's units (t0 x 1.54 and t4 x 1.44, from
the steps at ss and tt), 6 fF fixed on a1 and a2 to put the typical corner's window back at the middle of
the codes. A load gives about 1.4 times the step at ss that it gives at tt, so the slow corner's 20 ps
and the typical corner's range bound the scale from both sides: x 1.42 gives 400 ps at tt and 18.9 ps at
ss. Trim bench, setting 0 at ss: step_max 18.93 ps, range 544.0 ps, no reversal, out high 587 ps at code
31; setting 1 15.86 ps, 438.0 ps, monotonic. On the link model fitted to block runs of the new cell, tt
trains setting 0, delay 16, in the middle of the codes 7..25 at which every bit passes the DAC's whole
range; ss setting 1, delay 14; ff setting 2, delay 15 (`signoff sim signoff/celsi.toml blocks --corner
CORNER`). The whole byte on transistors at ss, setting 0, as above:

| delay code, Vref code | lanes that erred | clk_e / clk_o rises |
|---|---|---|
| 31, 0 | none (128 bits a lane) | 78 / 77 |
| 31, 63 | none | 78 / 77 |
| 0, 0 | none | 78 / 78 |
| 0, 63 | none | 78 / 78 |

Both ends pass there in 128 bits a lane and point (the touch test takes 512), so the training moves on to
setting 1 at the slow corner; where it did not, setting 0 meets the rows there too.
