# flow/celsi_logic.sdc: the 16:8 stage's multicycle matched none of the low register's flip-flops

## What was seen
With ser_d driven by tx_16to8's low register itself, OpenSTA on the stock flow's synthesis netlist
(ss_100C_1v60, ideal clocks) timed the path from the sequencer's busy through the transmit source select
into u_tx.ser_d[14] against one clk250 period (required 3.63 ns), where the stage takes clk125's words on
the coincident edge only (a whole clk125 period).

## Cause
Synthesis names a register's flip-flops after the port that the register drives: u_tx.low became
u_tx.ser_d[*]. The SDC's `get_cells {u_tx.low* u_tx.high*}` found the 64 high flip-flops only, and
get_cells gives no error for a pattern that matches nothing.

## Fix
The SDC takes u_tx.low*, u_tx.ser_d* and u_tx.high* and fails (error) unless it finds the 128 flip-flops
of the two registers, so that a renaming can no longer drop the multicycle silently. The path then read
the clk125 period (slack 0.93 ns in the same check).
