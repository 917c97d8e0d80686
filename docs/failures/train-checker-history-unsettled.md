# celsi_train: a passing Vref code failed by the checker's history word

## What was seen
Window-table case logic_table_flat24 (Vref codes 8..55 pass on every bit at delay codes 4..27): in the
final Vref scan, code 8 showed one or two checker errors on bits 3, 5 and 7, all in the first counted
word, so their runs were 9..55 and their codes 32 against the centre 31.5; in logic_table_narrow the
4-code windows came out 3 codes wide and the delay loop's centre run was one code long (delay 6 against
15.5).

## Cause
Each test point resynchronises the PRBS7 checkers on its first counted word, whose self-synchronising
check takes the last seven bits of the word before it as history. The wait before counting covered the
DAC's settling for the bits counted, but the history word was sliced one word clock earlier, still
during the settling after a one-code step, so an error in it showed as an error of the counted word.
In the loopback the settling also came out too slow: a change that starts before the previous one has
settled (a residue of 0.01 code) was rounded up to a two-code change, with the settling time of two
codes.

## Fix
The wait before counting is the settling plus one word clock (the history word is settled too), and
the loopback takes the size of a change as it is (a fraction of a code is not rounded up). The scan then
gave 31 on every bit of logic_table_flat24 and the narrow case trained at delay 15 (centre 15.5) with
every Vref within a step.
