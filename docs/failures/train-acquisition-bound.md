# celsi_train: acquisition's bound shorter than its own grid

## What was seen
Window-table case logic_table_narrow (windows of 4 and 5 codes; bit 1 passes only at codes 10..14) and
the dead and stuck links: acquisition hit its bound of 760 word clocks (word clock 764) before the
second list reached code 12, bit 1 was never found, and the delay loop's time-out flag was set.

## Cause
The bound was set from an estimate of the grid's points alone; each change of the Vref code in the grid
waits the DAC's settling for its step (12 to 16 word clocks), which the estimate left out.

## Fix
The grid's delay codes went from every fourth (8 codes) to every eighth (4, 12, 20, 28: any 8
consecutive delay codes still hold one), and the bound was set from the grid's own cost with its
settling and the hint before it (800). The narrow case found every bit in acquisition.
