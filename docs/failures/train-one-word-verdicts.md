# The training: verdicts on one 16-bit word

What was seen: the sequencer of commit 19878ab (train_point with two train_unit rings) decided its
acquisition, its delay sweep, its Vref scans and the delay map's check points on one word of 16 bits a
point; only the confirmation walks counted 512 or 1024 bits. 16 bits are 16 of PRBS7's 127 positions: a
point that errs once in 128 bits passes such a count 88 % of the time. On window tables whose failing points
beside a window err that rarely (the cases logic_table_edge_*, logic_table_no_run, logic_table_no_run_late,
logic_table_retrain_edge_lens), the map read windows wider than the eye and the scans moved edges onto
sparse codes; the bench's runs of .ci/run on clean clones of 39efa83 and 3ec7eba missed 13 of 114 (case,
phase) runs with 39 failed checks (docs/attempts/logic_bench.md, attempts 1 to 6 of the previous sequencer).

Cause: a count shorter than one PRBS7 period never sees most of the stream's patterns, and a pass on it
says little: a sparse failing point reads as passing, and every verdict built on it (a run, an edge, a
centre) inherits the error.

Fix: the sequencer rebuilt on one rule (rtl/celsi_train.sv, docs/logic.md "Training"): a scan point counts
8 words (128 bits, a whole period), an edge is confirmed by 512 bits, the trained codes are checked with
1024; a fail is never averaged away. A point that errs once in 128 bits passes a scan point 37 % of the
time, a confirmation 1.8 %, the check 0.03 %.
