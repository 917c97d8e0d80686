# The lanes: a part killed by the out-of-memory killer, three lanes' parts side by side

What was seen: the run of `.ci/run` on a clean clone of 3de6ec6 (the lane with its spare: parts of lanes
0..3 and 4..8, 3.4 and 3.9 GB at their peaks), with a design run of the flow on four threads beside it
for its first minutes (1.1 GB, stopped then): 9 minutes in, with five of the three lanes' six parts going,
the kernel's out-of-memory killer ended ss_125C_1v71's part of lanes 4..8 (4.08 GB resident) and the
lane bench at that corner could not be measured. The three lanes' six parts alone hold 21.9 GB of the
machine's 24 (19.8 GB with the eight lanes' parts), and the tests and the drawn cell's sign-off run
beside them in CI's first minutes.

Cause: every lane started both its parts at once, whatever the machine's free memory, as when six parts
of four lanes fitted with room to spare.

Fix: celsi.lane.PartAdmission. A lane's first part (the larger) starts at once; its other part starts
beside it only while the kernel's MemAvailable is at least 5.5 GB (a part's 4.4 GB and 1.1 GB for the rest
of the machine's work), else once the first has ended; each start, in any lane on the machine, holds one
lock (a file in the temporary folder) for 30 s, within which a part takes its memory (2.6 GB after 5 s,
4.0 GB after 10 s, its peak after 30 s, measured on a part of lanes 4..8 at tt_025C_1v80), so that the
next start sees it. A lane whose second part waits takes one part's time longer; its figures do not
change (each part is the same ngspice run).
