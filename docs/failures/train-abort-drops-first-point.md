# celsi_train: the first acquisition point dropped by the point engine's abort

## What was seen
Window-table cases logic_table_stuck and logic_table_dead (no bit passes anywhere), trained in Icarus
through cocotb on the loopback of benches/cocotb/table_loop.py: acquisition ran its first list of Vref
codes and then stood still on code 63 from word clock 286 until its bound (640), never starting the
second list; the delay loop's time-out flag was set although no phase had work left.

## Cause
Starting a training pulses the point engine's abort, to drop any point of an earlier phase; the first
acquisition point is issued in the same clock. The engine's abort branch cleared its window and did not
load the new point, while the sequencer counted it as issued. The count of points in flight never came
back to zero, so the end of the first list (all results in) was never seen; the point itself (code 32
at delay code 4) was never tested.

## Fix
The engine's abort drops the points in flight and still starts a point issued in the same clock. The
two cases then ended flagged in 1159 word clocks with no time-out.
