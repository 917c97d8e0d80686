# decide bench: the pad's levels lost before the main run

## What was seen
Deck: benches/decide.spice, corner tt_025C_1v80, schematic, first run (`signoff sim signoff/rx_fe.toml
decide --corner tt_025C_1v80 --schematic`). ngspice stopped with "Wrong format in line 'alterparam
vhi='" and the same for vlo and tpad: the main transient never ran and the row had no value.

## Cause
The pad's levels (vref from the operating point, plus and minus 10 mV) and the pattern's start (from
the first short transient) were kept as `let` vectors. A vector lives in the plot that was current when
it was made (op1, tran1), and the `destroy all` before `alterparam` and `reset` deletes those plots with
it, so `$&vh_op` expanded to nothing.

## Fix
Each value that the main run needs is copied into a plain control-language variable (`set vh_s =
"$&vh_op"`) before `destroy all`, and `alterparam` takes `$vh_s`; plain variables belong to no plot. The
same run then completed at tt with 16 decisions measured.
