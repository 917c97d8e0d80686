# CI: the flow on two threads, alone on the machine for most of its hour

What was seen: the run of `.ci/run` on a clean clone of e8a0ca0 (four slots for signoff/celsi.toml, no
bench above two threads, the flow on FLOW_CORES=2), stopped 38 minutes in: the lanes ended 26, 29 and
34.5 minutes in, the logic bench took 11.7 minutes on two workers, the trim bench ended, and from then
on the flow (started 27.8 minutes in) ran alone on two of the eight cores. A design run of the logic
of c4be74d on four threads had taken 51 minutes and 151 CPU minutes (the detailed route 110 of them,
the global route 26), so two threads would have taken the flow past 75 minutes, half its 150-minute
time-out, and the whole CI to about two hours (an estimate from those CPU minutes; the run was not let
go on). The bench blocks took each lane's block runs and training from the lane's folder (a record
under the lane's run folder, celsi/blockshare.py), against "Facts about the tools and the kit on these
machines", section "signoff, as this project uses it": benches share no results and write no cache,
each run starts from the sources.

Cause: the schedule's rule that no slot holds more than a lane's two threads. With a fourth slot beside
the three lanes, the logic and the flow can start while two lanes still run (the blocks benches, which
come before them in the locked file's row order, took their lane's results within seconds of its block
runs), so the flow's threads had to fit beside two lanes and the logic: two.

Fix: three slots, as many as the lanes, which are the locked file's first rows: they start together and
hold every slot until one ends, so at most two lanes run beside any other bench, and three slots then
hold at most two lanes and one more bench, or a lane and two: the flow on four threads beside two
benches of two threads is eight (tests/test_ci.py, every mix of three). The bench blocks makes its own
block runs again, two at a time (CELSI_BLOCK_WORKERS=2, so that it fits beside the flow and a lane),
and celsi/blockshare.py is gone. The run of `.ci/run` that followed is in the README.
