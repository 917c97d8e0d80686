# CI: past the landing's two hours on a fixed schedule of four flow threads

What was seen: the run of `.ci/run` of 7603ec0 on the landing machine did not end within its 7,200 s:
its signoff/celsi.toml spec took 6,089 s, against 5,304 s (88.4 minutes) in the local run of f948ec7 on
a clean clone (the same benches, figure for figure), and the planted faults' round, 19.8 minutes in the
local run, came after it. The local run had taken 108 minutes in all; the landing machine ran about 15%
slower.

Cause: the schedule's rule that what can run at once never asks for more than eight threads held the
flow, the spec's last bench, to four threads (two benches of two threads may run beside it), and from
the logic bench's end, 47.5 minutes in, the flow ran alone on four of the eight cores for 41 minutes.
Each planted fault runs in a signoff run of its own with one slot (-j 3 over three faults), so the
fault on the model's rows runs the blocks bench at its three corners one after another (5.6, 5.7 and
8.5 minutes). The trim bench's one ngspice run took 8.3 minutes of a slot before the flow could start.

Tried first, in design runs of the logic of 7603ec0 from its clock tree (four threads each, two at
once): the antennas repaired again after the global route with a 30% margin (97 nets over the ratio,
then none) still left 33 nets over their ratio after the detailed route, which routed a second time, as
an earlier run had found (flow-bench-past-ci-time.md); met1 and met2 derated by 0.6 for the global
route left 6,793 violations after the detailed route's first iteration against 8,380 and 1,852 after
its second against 2,834, in iterations of the same length (5 minutes 46 to 5 minutes 51 each beside
the other run). Neither was kept.

Fix: the flow runs at the idle priority (flow/run.sh: `chrt --idle`, SCHED_IDLE), so that its threads
take only the cores that the benches beside it leave; it has every core (FLOW_CORES=8) for its route,
at least four beside the two other slots (shared with a blocks bench's idle runs) and all eight once they have ended, and its steps up to the
clock tree take four (the global placement is slower on eight). On eight threads, in a design run of
the logic of 7603ec0, the detailed route's first route took 911 s against 1,243 s on four, the global
route 6.5 minutes against 8.7. The trim bench runs its deck as two parts side by side (celsi.trim
--bench, codes 0 to 15 and 16 to 31), the same runs code by code: the same three figures (transistors,
schematic; `signoff sim signoff/celsi.toml trim --corner ss_125C_1v71` on 3ac4a96 against the deck's
one run in the run of f948ec7: 17.386 ps, 507.352 ps, 0) in half the time. The blocks bench runs two block runs more at
the idle priority beside its two (CELSI_BLOCK_IDLE_WORKERS=2), the same runs: in the faults' round the
logic and trim faults hold four threads at most, and the idle runs take the cores left. The run of
`.ci/run` that followed is in the README ("CI: the schedule and each bench's time").

A run of `.ci/run` on 9848b55 (the flow at the idle priority, the trim in two parts, the blocks bench
without idle runs) was stopped 52 minutes in, once the flow's global route had started on eight
threads after its clock tree on four, for the run of the blocks bench's idle runs: its lanes had taken
24.3, 28.0 and 33.2 minutes (22.8, 25.8 and 30.4 in the run of f948ec7, the same benches), its blocks
benches 5.9 and 6.3 (5.0 and 5.4), the trim bench 5.0 (8.3 as one run): the machine ran about a tenth
slower that evening than in the run of f948ec7.
