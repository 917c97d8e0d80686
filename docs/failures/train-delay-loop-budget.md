# celsi_train: the delay loop out of its word clocks on wide and lens-shaped eyes

## What was seen
The first version of the rebuilt sequencer (acquisition grid, delay sweep, then both window edges
tracked at every delay code from the first of the common range upwards, 8 word clocks a point) on the
link model with tests/cases/model_params_tt.json and no offset: the delay loop timed out at delay code
8 after 3802 word clocks, trained delay 8 against the sweep's centre 21. The window-table cases
logic_table_flat24 and logic_table_lens24 timed out as well (3801 and 3805 word clocks).

## Cause
At delay codes where the eye is small (the model's codes 0..10, a lens's ends) the edges move by several
codes a step, and each edge search cost up to ten adaptive points of 20 to 33 word clocks, each waiting
for its result; the loop also measured exact widths at codes that could never be on the centre run, and
it crossed the window twice at every delay code.

## Fix
Several steps, each measured on the same cases: a full-window test (codes 0 and 63) that alone decides a
delay code when the eye is wider than the DAC's span, tried first where a pipelined hint at the grid's
delay codes passed; a cut of a delay code as soon as one bit is narrower than the largest m so far; an
adaptive point that ends when every watched bit has failed; 4 word clocks a point in the delay loop and
the scan (the final check keeps 8); the loop from the middle of the common range outwards, with m(d)
kept a code and the centre run found after the loop; four check points one after the other before any
search, and searches that start from what they showed on the side where the DAC is. The model case
then trained at delay 21 (centre 21.0) in 2079 word clocks, logic_offset_wide in 1943 (it had timed out
at 3888), logic_table_flat24 in 2922 and logic_table_lens24 in 3937.
