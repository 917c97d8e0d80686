# An offset just beyond the Vref DAC's range: attempts at flagging every one

The requirement (the specification's logic: "An offset beyond the DAC's range must end in a flagged
time-out"): a bit whose input offset lies beyond the DAC's range ends flagged. Its rows: logic_timeout
(cases that end flagged, at least 1: met) and logic_bench (failed checks of the logic bench, which holds
the cases logic_offset_edge_*: unmet). What is left unflagged is a band of offsets just beyond each end of
the DAC's range, where the bit's eye still reaches into the DAC's span and the training cannot tell its
centre from one just inside.

The figures below are design runs of the exhaustive sweep's rule (celsi.training: make_model,
model_sweeps, setting_choice and delay_centre, whose dac_cut_bits is the logic's rule) on the blocks
bench's models at each corner (tests/cases/model_params_blocks_{tt,ss,ff}.json, of the run of 471bc2d;
eight bits, the others' offsets -8..+8 mV, skews -20..+25 ps), bit 3's offset in 5 mV steps, its skew
+15 ps unless said; the DAC's ends -139.3 / +139.3 mV at tt_025C_1v80, -128.6 / +128.4 at ss_125C_1v71,
-149.6 / +149.6 at ff_n40C_1v89. "Flagged from" is the first offset beyond which every step was flagged.

1. By height (dca294e): a window touching code 0 or 63 that holds at most half the byte's widest. Where the
   other windows are the whole range the widest is only the least height: flagged from +205 / +180 /
   +215 mV at tt / ss / ff (design runs of the blocks bench's models of 99f2480, the other bits -20..+20
   mV). A band of 65 / 52 / 65 mV.
2. By width, against the widest of the full bits' eyes, each taken at the worse of its two halves (its run
   of delay codes at Vref code 0 and at 63, the shorter; the cut-window bit's at code 32 or 31): at ss a
   positive offset flagged from +140 mV, a negative one from -130 mV; at +130 mV the bit's run was 18 codes
   against the reference's 17. The eye's lower half at the slicers is narrower than its upper half (runs
   of 12 to 17 codes at code 0 against 18 to 20 at code 63 at ss, setting 1), so a bit cut at code 0,
   measured in its upper half, was compared with lower halves: unflagged where it should be flagged.
3. By width, each half against the same half, the least of the full bits' runs: ss from +140 / -145 mV; the
   least run is that of the full bit with the largest offset of its own (runs of 12 to 17 codes at code 0
   over bits whose offsets differ by 16 mV), which widens the band by that offset.
4. By width, each half against the same half, the full bits' runs on average (the rule taken): tt from
   +150 / -140 mV, ss from +130 / -130 mV, ff from +150 / -150 mV; with bit 3's skew at -30 ps, tt +145 /
   -145, ss +130 / -130, ff +160 / -160; at +30 ps, tt +145 / -140, ss +135 / -125, ff +165 / -140. The
   band: up to 11 mV beyond the DAC's end at tt, 7 at ss, 15 at ff; a skew of +30 ps flags a bit about
   one code inside the range at ss (-125 mV) and two at ff (-140 mV). A run is counted in whole delay
   codes, and at ff one code of run is about 11 mV of offset, so the test cannot resolve less.
5. By width where the full bits' eyes at the DAC's end codes run into the trim's end (tests/cases/
   model_params_tt.json, one table for every setting, the full windows cut by the trim's last code): the
   runs are cut short on one side, a run's length reads where it lies, and so the bits' skews: with bit 3's
   skew 0 / -15 / +30 ps, flagged from +140 mV / unflagged up to +150 mV / flagged from +110 mV, 6 codes
   inside the range. The test by width is therefore not made there (the rule taken), and such a bit is
   flagged only by height (logic_offset_edge_tt_cut: +165 mV ends unflagged, a listed miss).

Out of reach with these measures: the training sees a cut bit's eye only on the DAC's side of its centre,
and the full bits' eyes only where they are narrower than the DAC's span; what relates the two is the
eye's width in delay, which a scan of delay codes resolves to one code. The band stays in signoff/pending
under logic_bench, with logic_offset_edge_tt_cut, as unmet.
