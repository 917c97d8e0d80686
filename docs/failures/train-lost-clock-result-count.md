# The training: the delay map waiting for a result that never came (a lost clock)

What was seen: on the model case logic_model_lost_clock (setting 0's codes 29..31 lose the strobe), the
sequencer of commit 19878ab timed out in its delay and Vref loops at both phases of wclk (the bench's runs
of .ci/run on 39efa83 and 3ec7eba), the cause not found then. The emulation kept wclk running at a lost
code, where des_div's word clock stops in silicon.

Cause (read in the RTL, not confirmed by a run of that logic): four registers of the map's bookkeeping
(lo_got, hi_got, u_fail, found) each had three or four writers in one always_ff; at the code where a
skipped low-edge point and the low edge's result land in one clock, the later assignment drops one count,
and the map waits for a result that never comes until its bound. The cycles counted from the RTL's text
give the recorded trace (code 16 taking 47 word clocks, the high-edge point 39 after the low one).

Fix: the sequencer rebuilt with each register written in one always_ff block from the state and the
engine's result, and no count of outstanding results at all (a scan ends when every point is issued and
the engine is idle). The lost clock is the engine's (rtl/train_point.sv): a point at which the crossing
stops writing (rx_cdc_fifo's stall: its write pointer still over 16 ns) or stops running fails on every
bit, and the next point restarts the receiver (des_div's reset and the crossing's) with its codes. The
emulation now stops wclk at a lost code (benches/cocotb/lane_emul.py and table_loop.py, lost_codes). Both
lost-clock cases (logic_model_lost_clock, logic_class_lost_clock_top) train right at both phases.
