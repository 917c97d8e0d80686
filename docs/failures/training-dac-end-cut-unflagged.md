# The training: an offset beyond the Vref DAC's range ended unflagged where the eye still reached into the DAC's span

**Seen.** The logic bench's case logic_offset_cut (bit 3 at +250 mV of input offset on
tests/cases/model_params_tt.json, the other bits at -20..+20 mV) and the window table logic_table_vref_cut
(bits 1, 2 and 6 with windows 0..25, 0..31 and 40..63 beside windows of the whole range), run at the
bench's phases 1.625 and 3.625 ns on the logic of 99f2480 (celsi.logic_bench's run_case and case_failures
in a run folder of their own): no bit flagged in either. On the model bit 3 trained at Vref code 10, the
middle of its window 0..21, and the byte trained at setting 3, delay 24, while the other seven bits' own
centre there is 22 (bit 3's window, widest at the top delay codes, held the window sweep's run at 17..31);
on the table bits 1, 2 and 6 trained at 12, 15 and 51. The same logic on the link model of the blocks
bench's params.json of the run of .ci/run on a clean clone of 99f2480 (nine lanes, lane 3 at +250 mV,
design runs of celsi.training.train at training.MODEL_PHASE): lane 3 unflagged at every corner (Vref 10 at
tt_025C_1v80, 6 at ss_125C_1v71, 12 at ff_n40C_1v89), the byte's delay 2.0, 1.5 and 4.0 steps from the
sweep's centre, no repair.

**Cause.** The training flagged a bit only where it found no trained code: a bit that passes nowhere, fails
the check twice or finds no alignment. A bit whose offset lies beyond the DAC's range while its eye is
taller than the distance to the DAC's end passes at the codes beside that end; its window runs into code 0
or 63, its middle is not the eye's centre, and nothing in the training looked at where a window ends. The
bench's only case of an offset beyond the DAC's range (logic_out_of_range, +450 mV) passes nowhere, so it
never showed. The exhaustive sweep's rule, for its part, kept such a bit in the delay centre and in the
setting's touch rule, where the logic's touch test (acquisition's bits at code 32) had left it out.

**Fix.** The DAC-end test [M_DCUT] after the start confirmation (rtl/celsi_train.sv; docs/logic.md, "An
offset beyond the DAC's range"): a bit whose confirmed start window touches code 0 or 63 and holds at most
half as many codes as the byte's widest leaves the training and ends flagged (BIT_TO, STATUS [5]), not
dead, at Vref code 32; it takes no part in the delay phases, so the byte is centred on the bits that can
be. The sweep (celsi/training.py, dac_cut_bits) leaves such a bit out as it leaves out a bit that passes
nowhere. After it, the same runs: logic_offset_cut bit 3 flagged, setting 3, delay 22 at the sweep's centre
22.0; logic_table_vref_cut bits 1, 2 and 6 flagged, bit 4 (0..32, 33 codes) trained at 16; on the blocks
bench's models lane 3 flagged at all three corners, mapped out by the spare (map 3), the byte at 0.0, 0.0
and 0.5 steps from the centre, at the setting that the sweep's rule picks.

The test takes BITS + 20 word clocks in every training. Those clocks move every later point of a training
on the link model to other bits of its noise, so the figures of points at a window's intermittent edge move
with them: on the bench logic (`SIGNOFF_DIR=... LOGIC_JOBS=7 python3 -m celsi.logic_bench` on this change)
logic_offset_wide trains delay 23 where it trained 24 (its listed miss, 4.5 steps from 27.5 in place of
3.5), logic_model_setting_0's confirmed delay window is one code shorter (the same codes),
logic16_dead_b1_lane1's byte 1 trains delay 21 where it trained 22, and logic16_retrain_repair's two
trainings of byte 0 now give the same delay (its listed miss does not occur); every other case's codes and
flags are the same. The blocks bench's training on tt_025C_1v80's model trains delay 15 where it trained
16 (1.0 step from the sweep's centre 16.0, design runs of celsi.training.train on that run's params.json).
