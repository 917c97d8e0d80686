# The training: data registers enabled by the whole next-state function

What was seen: the first cut of the rebuilt sequencer, in the quick synthesis (`make synth`: yosys
read_slang, synth -flatten, abc on tt_025C_1v80 at -D 8000; OpenSTA at ss_100C_1v60 on
flow/celsi_logic.sdc, ideal clocks, no wires), had a worst setup slack of -7.65 ns at its byte-wide
reductions (max and min over the bits' runs, written as a loop of compare-and-select: a chain of eight),
-4.17 ns with them as trees of pairwise compares (four levels of 5-bit compares, each a ripple of maj3
cells at the slow corner), then -2.67 ns at the bits' run registers lo and hi, -1.15 ns at hi, and
-0.98 ns at the state's own registers.

Cause: the reductions' compares in series; then the per-bit registers' enables: their clears, loads and
steps were conditioned on the next state (ms_nx, enter), so that every register's input cone held the
whole next-state function (the scans' end, a walk's result, the 16-bit bound compares), and the
per-bit width compares of the Vref walk fed the state's own decision.

Fix: the reductions one bit a clock over one shared compare (the bits' runs registered, then taken into
the running max, min and smallest width: BITS + 2 clocks after acquisition's scan, the alignment's wait
for the width); the wide clears and loads on a registered new-state flag (scan_new, a clock in which no
point is issued); each register that follows a transition on that transition's own condition (chk_end,
al_end, acq_none, touch_move), not on ms_nx; the word-clock bounds compared a clock ahead into flip-flops;
a Vref walk's side ending when no bit fails (a bit whose window closes leaves with its result): +0.08 ns.
Then, as the flow's first runs showed the same paths failing after placement (its global route's repair
began at -0.74 ns, ending at -0.44 ns): the state one-hot; the walks' decisions from a flip-flop of the
engine (res_any: a bit of the point's judge mask failed), the scan's end (scan_all) and the engine's
can_go flip-flops, taken a clock ahead; a window's closing by equality (lo never passes hi); the tracker's
compare of the open run, extended to the scan's next code, against the first longest run worked out a
clock after each result (t_long, from a flip-flop of the next code), so that a result only selects; the
crossing's write enables one-hot from flip-flops: +0.29 ns in the quick synthesis of this commit. The
flow's run of an intermediate logic (quick synthesis +0.08 ns, the state binary): -0.21 ns at the slow
corner after routing and extraction (`signoff sim signoff/celsi.toml flow`, FLOW_CORES=4, a design run);
the README gives the flow's figures of this logic from the run that its table names.
