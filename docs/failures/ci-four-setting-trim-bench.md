# CI: 110 of the landing's 120 minutes, on a trim bench of four settings

What was seen: the run of `.ci/run` of 30a6028 on the landing machine passed in 6,611 s of its 7,200;
the local run of 8b50ebf on a clean clone (the same benches) had taken 115 minutes: the spec 95, the
planted faults' round 20. The trim bench took 21.5 minutes in the spec and 19.5 in the faults' round
(the round's longest run), the blocks bench's three corners 5.0, 5.2 and 6.7 minutes one after another
in that round, and the logic bench 15.3 minutes there.

Cause: the trim bench measured all four settings of stb_trim at the slow corner, 128 transients of the
strobe path, where its three rows (trim_step, trim_range, trim_monotonic) are judged on one of them, the
setting that the slow corner trains (celsi.trim.TRAINED_AT_SLOW). The other three settings' codes cost
three times that setting's CPU time and fed no row and no model parameter (the model takes every
setting from the strobe's own block runs, stb_codes). It ran twice: in the spec, where it held a slot
that the flow (the spec's last bench) waited for, and in the faults' round under
trim_code_pins_crossed. In that round the logic bench ran on two workers while cores stood free.

Fix: the trim bench runs the trained setting's 32 codes alone, in two parts of 16 side by side
(celsi.trim.PARTS); every setting is a design run, `make trim-settings` (celsi.trim --bench
--all-settings, one part a setting). `signoff sim signoff/celsi.toml trim --corner ss_125C_1v71` gave
the same three figures to the last digit (17.680 ps, 424.723 ps, 0 reversals) in 4.4 minutes beside a
lane and the flow, against 21.5 in the CI run of 8b50ebf. The fault trim_code_pins_crossed crosses the
code pins of every setting, so the trained one still shows it. The logic bench takes two cases more at
the idle priority (LOGIC_IDLE_JOBS=2), and the blocks bench (and a lane's block runs) four block runs
in place of two (CELSI_BLOCK_IDLE_WORKERS=4): both only take cores that nothing else wants.

The run of `.ci/run` that followed, on a clean clone of 39efa83 (README, "CI: the schedule and each
bench's time"): 95.7 minutes in all, against 115; the spec 80.8 minutes (the trim bench 6.6, the flow
from minute 41.1 in place of 54.6, the logic bench 8.6 in place of 12.9) and the faults' round 14.8 in
place of 20 (the blocks bench's corners two at a time, tt 9.7 and ff 9.3 minutes, each beside another). Every figure
of the spec as in the run of 8b50ebf. The flow, alone from minute 49.5, is now the spec's longest
stretch.
