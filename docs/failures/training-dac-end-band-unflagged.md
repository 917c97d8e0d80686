# The training: an offset just beyond the Vref DAC's range ended unflagged and held the byte's delay and setting

**Seen.** The logic bench's cases logic_offset_edge_tt (bit 3 at +165 mV of input offset on the blocks
bench's model of tt_025C_1v80 of the run of 471bc2d, the DAC's end at +139.3 mV), logic_offset_edge_ss and
_ss_low (+150 mV and -150 mV at ss_125C_1v71, the DAC's ends +128.4 and -128.6 mV), logic_offset_edge_ff
(+175 mV at ff_n40C_1v89, the DAC's end +149.6 mV) and logic_offset_edge_ss_wide, run at the bench's phases
1.625 and 3.625 ns on the logic of 471bc2d (celsi.logic_bench's run_case and case_failures in a run folder
of their own): no case ended with its bit flagged. At tt the bit trained at Vref code 20, the middle of its
window 0..41, and the byte at delay 19 against the other bits' centre 16. At ss the bit failed the touch
test's code 63 at delay code 31 of setting 0, so the training stayed at setting 0 where the sweep's rule,
without the bit, picks 1; there the trim's range holds two eyes (acquisition's bits passed at delay codes
2..12 and 20..30), the bits' runs did not meet, and the training ended with no common eye and every bit
flagged. At ff the same touch test kept setting 0 where the sweep's rule picks 2: delay 15 against the
sweep's 0.5 there, bits 1, 3 and 5 flagged. logic_offset_edge_tt_cut (+165 mV on tests/cases/
model_params_tt.json, one table for every setting) trained bit 3 at code 20, unflagged, delay 25.

**Cause.** Two. The DAC-end test (dca294e) took the byte's widest confirmed window as the height of the
bit's eye; where the eye is taller than the DAC's span (every corner of the link model) the other windows
are the whole range, their height is only known to be at least the span, and the test could prove a centre
beyond the DAC's end only where the cut window held half the widest or less: from about +205 / +180 /
+215 mV at tt / ss / ff. Between the DAC's end and that, the cut window set the byte's delay (the bit's eye,
cut to its top part, is widest in delay where the byte's eye is tallest). And the touch test, which moves
the trim's setting where every found bit's windows are the whole range at delay code 0 or 31, comes before
any DAC-end test: a bit whose window is never full held the setting. The bench's offset cases sat at +250
and +450 mV (flagged by height, or passing nowhere) on a model whose eye is cut at every setting, so neither
showed.

**Fix.** rtl/celsi_train.sv, celsi/training.py (docs/logic.md, phases 2 and 5, "An offset beyond the DAC's
range"). The DAC-end test by width [M_DEND] after the window sweep: where the byte has a full start window,
each cut-window bit is swept on its cut side at the DAC's middle code (32 for a window cut at code 0, 31 at
63), each bit's longest run of passing delay codes kept, and a bit whose run there times the count of full
bits is less than the sum of the full bits' runs at the DAC's end on the same side (code 63; code 0) is
taken out as the test by height's are, the byte's run then that of the other bits. The touch test at the
first setting stops a point only when every judged bit has failed, and where some found bits but not all
pass an end, the full bits' test [M_FULL] (the same codes two delay codes inside the end and at the start
delay) lets the end touch where the bits that fail it are full nowhere the test looked; the touch test
judges the full bits from then on. The sweep's rule (dac_cut_bits, full_window_touch) says the same. After
it, the same runs: logic_offset_edge_tt flagged, setting 0, delay 16 at the centre 16.0; _ss and _ss_low
flagged, setting 1, delay 14 at 14.5; _ff flagged, setting 2, delay 15 at 15.5 (each the setting, delay and
Vref codes that the sweeps give the other bits without the cut bit). The bench checks that last in every
case with vref_cut_bits (celsi.training.held_out_reference).

Not mended. logic_offset_edge_tt_cut ends unflagged: where a full bit's eye at the DAC's end codes reaches
delay code 0 or 31, a run's length reads where the run lies (the bits' skews) and the test by width is not
made. logic_offset_edge_ss_wide trains setting 1 where the sweep's rule keeps 0: the logic's touch test sees
the second eye's full windows at delay code 31, the rule's first longest run of full windows is the first
eye's. Design runs of the rule find a band beyond the DAC's end, up to 15 mV at ff, that ends unflagged
(docs/logic.md; docs/attempts/dac_end_band.md). Both cases stay as listed misses (tests/cases/
logic_misses.txt).

The touch points' new count shifts later points of some trainings by a word: logic_class_sparse_edge_narrow
at 3.625 ns (sparse errors at 1/120 beside the eye) now reads its start windows two codes wider and finds
no common eye, a listed miss; no other present case changes its verdict, and the blocks bench's trainings
at the three corners (design runs, `signoff sim signoff/celsi.toml blocks --corner CORNER`) give the same
setting, delay, Vref codes and word clocks as before (3 043, 3 403 and 3 517).
