# Row logic_bench: attempts on the rebuilt training sequencer

The row: failed checks of the logic's self-checking bench (`python3 -m celsi.logic_bench`, the bench
`logic` of signoff/celsi.toml), at most 0 (celsi.limits.toml, logic_bench). The bench runs each of the
50 cases of tests/cases/logic_*.json (tests/cases/gen_logic_cases.py writes the window-table cases) at two
phases of wclk against clk250, 1.625 and 3.625 ns: 100 runs, the logic (rtl/) in Icarus 13 through
cocotb 2.1 on the link model (tests/cases/model_params_tt.json, seed 1) or on a window table looped back
(seed 1). Each figure below is the last lines of one run of `LOGIC_JOBS=N python3 -m celsi.logic_bench`
on the logic named, on a machine shared with other runs; "misses" counts the (case, phase) runs with a
failed check, "failures" the checks.

The logic before the rebuild (fbd4a2b, the bench of 745bb27): 38 misses, 105 failures.

1. The sequencer rebuilt around train_point and two train_units on rotating rings (fc0ab7b, the bench
   of the merge 8a8ea9c): 14 misses, 54 failures; CPU 2729 s against 8488. Missed: logic_offset_wide,
   logic_table_edge_hole_both and _vref, logic_table_no_run and _no_run_late, logic_table_win2,
   logic_table_win2_off, logic_table_win3.
2. The flags rotating with the rings, the walk bisecting, the map's middle test in place of the high
   edge where the low edge failed, acquisition resumed after a vetting that finds every find a misread,
   the sweep on every other delay code (5c52a69 with the sequencer's clock gate, 26a0007): 13 misses,
   41 failures. The two-code and three-code windows and no_run_late pass; logic_table_edge_lens_both_r256
   timed out in the Vref phase, logic_table_skew_drift raised no common eye, logic_table_retrain_edge_lens
   trained 15 then 14 at 1.625 ns.
3. The walk galloping after two fails, a sweep that keeps no run starting the scan at the trim's middle,
   the 16:8 stage's word put out on the edge that takes it (076f6f4): 10 misses. Missed: logic_offset_wide,
   logic_table_edge_hole_both and _vref, logic_table_no_run, logic_table_skew_drift, each at both phases.
   Word latency 5 cycles on every trained bit at both phases.
4. R's end code tested again with 512 bits at the edges of every bit whose window there is M_c wide, at
   any M_c (c75969a with that change, never committed): 18 misses: the lens and two-code cases took good
   codes out of R, their edges widened by sparse errors, and the longer delay phase timed out on
   logic_table_win2, _win2_off and _win3.
5. The same test at M_c = 64 only (dc60224): 15 misses, 41 failures. Its RTL trains the cases as 4 did
   where M_c < 64; against 3 it also differs by a clock in the sweep's decision (c75969a), which moves
   the sparse errors' draws: logic_table_edge_lens_both (both phases, delay 14 against 15.5),
   logic_table_retrain_edge_lens (14 then 15) and logic_table_edge_gap_both (1.625 ns, the Vref phase's
   bound) missed here and passed in 3.
6. Full windows away from the start delay (a56dc9a): where M_c < 64 and the map reads 64 at some delay
   codes, the first longest run of them tested at codes 0 and 63 at its middle and ends (512 bits each),
   R taken there and M_c = 64; the walks' next codes prepared while a point is counted (494f05f,
   OP_CONF_PREP); rx_8to16's stages as part-selects (the same function). The run of `.ci/run` on a
   clean clone of e7f1b3e (the bench under signoff, LOGIC_JOBS=2, the logic as at e8a0ca0): 8 misses,
   36 failures, cpu_s 1479; the run of f948ec7, whose bench also asserts the 16:8 stage's take, printed the
   same cases, misses and failures (cpu_s 1324). logic_offset_wide trains to delay 27 (centre 27.5); the lens cases,
   logic_table_retrain_edge_lens and logic_table_edge_gap_both pass at both phases. Missed:
   logic_table_edge_hole_both and _vref, logic_table_no_run, logic_table_skew_drift, each at both phases
   (docs/logic.md, "The present logic, in the run of .ci/run").

What stands in the way (analysis of the traces of the runs above, the bench's emulation with the
internal registers traced):
- logic_offset_wide (the model with two bits offset by +70 and -60 mV; trained right since attempt 6,
  whose full-window test takes R from the map's 64-wide run): m(d) is not flat at the start
  delay; the threshold M_c = 62 is the start window's width while the sweep's widest windows (64) lie at
  24..31, so R, the codes with m >= M_c, runs 17..31 and its middle 24 against the sweep's 27.5. Raising
  M_c where the map reads a wider window would need that width confirmed by long counts at that code
  (the walks, about 400 word clocks a raise), since a read width can be an over-read.
- logic_table_edge_lens_both, logic_table_retrain_edge_lens (an eye that narrows two codes a delay code,
  with errors at 1/128 a decision one code deep at its edges): the map's 16-bit check points pass the
  sparse codes most of the time and its reading, never narrower than the eye, lags a window that closes:
  at delay codes 11 and 12 it read 48 to 50 where the sweep's windows are 43 to 47 (M_c = 47), so R ran
  11..19 against 13..18. A longer count at the check points (128 bits pass such a code 37 % of the time)
  costs seven word clocks a point, four points a delay code.
- logic_table_edge_hole_both and _vref (a failing code inside a window, with sparse edges): the 1-word
  scan at the trained delay sees the hole only as often as its errors show in 16 bits; a bit trains on a
  run that holds the hole and is flagged by the check.
- logic_table_no_run (sparse errors eight codes deep on either side of a 40..50 window): the walks through
  eight sparse codes and a map over 24 delay codes exceed the delay phases' bound (to_delay raised, the
  ending flagged).
- logic_table_skew_drift (windows of five codes moving three codes a delay code): the map's prediction
  follows an edge by its last moves, at most one code a delay code beyond them, and reads the window
  closed where it runs ahead; the leg ends early (delay 11 against 15.5).
- logic_table_edge_gap_both (two runs a bit with sparse edges): four walks in the Vref phase, up to 64
  word clocks a point, reach its bound in some draws.

# Row logic_bench: attempts on the sequencer rebuilt on whole PRBS7 periods

The sequencer above was replaced (rtl/celsi_train.sv, rtl/train_point.sv; docs/logic.md, "Training"):
one point engine counting whole PRBS7 periods (8 words a scan point, 512 bits a confirmation, 1024 the
check), fourteen states, every register written in one block, the lost clock survived by a restart of the
receiver, BITS a parameter. The bench grew to 68 cases (the class cases logic_class_*, written by
tests/cases/gen_logic_cases.py), 136 (case, phase) runs at 1.625 and 3.625 ns, and checks the dead-bit
register too. Each attempt below is a design run of the bench's own case runner on the working logic
(celsi.logic_bench.run_case and case_failures for every case at both phases, five or seven cases side by
side; the same checks as `python3 -m celsi.logic_bench`, without its probes and reset test, which choose
and check nothing that these runs need), about 3.5 minutes each.

1. The first cut, a delay window at the bits' centres (acquisition at Vref 32 over every other delay
   code, the touch test, the start scan, a delay sweep at each bit's start code, the delay window's ends
   confirmed, the centre scan, the Vref walks, the check): 38 misses of 136. The setting moves, an
   acquisition each, ran past the delay phases' bound; the model cases trained off the sweep's centre
   (logic_offset_wide by 8.5 steps): the middle of the delay window at the centre Vref is not the middle
   of the run where the smallest window is widest; eye cut was read from the window's end; the no-common
   fallback was the start delay, not 15; wclk's phase was measured at the training's restart of the
   receiver (the emulation now records the run's first release).
2. The window sweep in place of the delay sweep (every bit at its start window's edges over every delay
   code: the run where every window holds its start window), the cut test (the confirmed windows at the
   trim's end), the touch test moving on without a new acquisition: 64 misses, then, with the start
   windows confirmed before the sweep (docs/failures/train-window-sweep-at-scan-edges.md), 17.
3. A dead bit never holding the setting (celsi.training.full_window_touch now leaves out a bit that
   passes nowhere), no common eye raised where acquisition finds nothing, the sweep and delay walk one
   code inside the confirmed edges, the Vref walk's point stopped when every bit still walking has failed
   (watch_all): 9 misses, then 7: logic_class_sparse_band_r400 (both phases), logic_offset_wide (both),
   logic_table_no_run (1.625 ns) and logic_table_no_run_late (both).
4. After the size and timing work (the reductions one bit a clock, acquisition's codes bit-reversed in
   place of a table, the engine's tag held from its window's last word, no error-count probe in the
   engine; docs/failures/train-enables-from-next-state.md) and with the check's second round kept (a bit
   failing the check moved to the longer part of its window, which catches a failing code inside a
   window that the two-code scans stepped over or that erred too rarely for them): 10 misses (below). The
   timing work after it (the state one-hot, the walks' decisions and the scan's end from flip-flops, the
   tracker's compare a clock ahead) left the same 10 misses in a design run, and the bench in the run of
   .ci/run on a clean clone of 890193d gave them too: 98 failed checks, every miss listed
   (listed_misses 10, new_misses 0).
   A 1024-bit start confirmation in place of 512 (tried on this logic, not kept): 12 misses, the same
   and logic_table_retrain_edge_lens at both phases.

What stands in the way (the listed misses, tests/cases/logic_misses.txt):
- logic_offset_wide (both phases, delay 23 against 27.5): the model's windows widen by a code or two over
  delay codes 20..31 and are the whole range only at 27..28; the window sweep takes the run where every
  window holds its start window (its start delay's width), 16..31 in the bench's runs, whose middle is 23.
  Finding the widest run exactly needs each bit's width at every delay code (a map of the windows), about
  1 800 word clocks of 8-word points; a second window sweep at the centre's windows, about 900 more.
- logic_table_edge_hole_both, logic_table_edge_hole_vref (1.625 ns; bit 5's failing code inside its
  window erring sparsely, off the window's middle): the two-code scans step over it or read it passing,
  the check at the middle passes (the hole is not there), and the bit trains on the run that holds the
  hole (8.5 steps off). A scan of every code costs 300 word clocks a scan.
- logic_table_edge_lens_both_r256 (both phases): codes two deep beside the window err once in 256 bits; a
  512-bit confirmation passes such a code 13.5 % of the time, and the window sweep, one code inside, then
  fails at most delay codes: no common eye.
- logic_table_no_run, logic_table_no_run_late (both phases): sparse errors (1/128) eight Vref codes deep
  on either side of an 11-code window; the walks take up to eight 512-bit points a side at the start and
  at the centre, and the Vref phase reaches its bound (to_vref), or the start windows' sparse edges close
  the delay walk (no common eye).
