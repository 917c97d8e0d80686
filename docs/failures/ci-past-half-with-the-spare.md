# CI: 65.4 minutes, past the 60 that half of its limit allows, with the spare and the repair cases

What was seen: the run of `.ci/run` on a clean clone of 747334c passed (signoff/celsi.toml SIGNOFF OPEN,
rx_fe.toml SIGNOFF PASS, 1534 tests) in 65.4 minutes on this machine, against the 60 that half of CI's
120 allows (the eight-lane byte's run: 45.8). A design run of celsi16_logic's flow at the idle priority
shared the idle cores with CI's flow for 16 minutes of it (the flow 35.7 minutes against 24.6 in a design
run alone on four threads).

Causes, each from the run's folders: the lane at ff_n40C_1v89 took 33.6 minutes (21.3 before) because its
second part waited for memory (celsi.lane.PartAdmission: six parts of the lane with its spare, 21.9 GB, do
not fit beside the rest), and it held CI's third slot, so the trim, the blocks benches and the logic
started later; the logic bench took 14.0 minutes (5.0 before) for its 44 repair runs more; the flow,
above. Without the flow's neighbour the spec would still have ended at the logic bench's 51.5 minutes and
CI at about 63.

Not fixed in this landing: the lanes' memory (a part's 3.4 to 3.9 GB, most of it the kit's model expansion
for every MOSFET), the repair cases' cost (about 29 CPU seconds a run), the flow's time.

Seen again, alone on the machine: the run of `.ci/run` on a clean clone of 17b1f44 (des_div rebuilt, the
des bench's four runs added) passed in 64.2 minutes (spec 52.3, faults 11.8; 1548 tests). The lane at
ff_n40C_1v89 took 36.3 minutes (its second part waited for memory as above), the logic bench 12.9 from
minute 39.5 and the flow 30.4 from minute 21.6; both ended at minute 52. The des bench's runs took a slot
beside them and ended at minute 51.7, so they moved neither end. Still not fixed: the same three causes.

Seen again, alone on the machine: the run of `.ci/run` on a clean clone of e1b6cd9 (the trim bench
judging settings 0 and 1, 64 codes in four parts two at a time) passed in 62.3 minutes (spec 49.7, faults
12.6; 1557 tests). The trim bench took 6.0 minutes of the slot that the lane at tt left (3.4 with one
setting), so the blocks and the logic bench started 2.6 minutes later and the spec ended with the logic
bench at minute 49.6; the lane at ff_n40C_1v89 took 33.0 minutes, and the faults' round ended with the
logic bench's fault (12.5 minutes). Still not fixed: the same three causes, and now the trim bench's
second setting on the spec's critical path.

Seen again, alone on the machine: the run of `.ci/run` on a clean clone of 99f2480 (documents after
e1b6cd9) passed in 52.3 minutes (spec 41.4, faults 10.8) and that of dca294e (the training's DAC-end
test, the logic bench's two cases more) in 71.7 minutes (spec 59.5, faults 12.2; 1561 tests): in the
latter every bench of the spec took 1.1 to 1.4 times its wall time in the run of e1b6cd9 (the lane at
ff_n40C_1v89 39.5 minutes, the flow 34.8, the trim bench 8.4, the logic bench 14.8), the machine's speed
moving by that much from one run to the next with the same schedule. Still not fixed: the same causes.
