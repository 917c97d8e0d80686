# celsi_train: the threshold of the start delay where the eye is widest elsewhere

## What was seen
`signoff sim signoff/celsi.toml blocks --corner ff_n40C_1v89` on the logic of 494f05f: trained delay 26
against the exhaustive sweep's centre 28 (training_delay 2 steps, limit 1). The sweep's m(d) reads 58 at
the start delay 23, 62 at 24 and 64 (every Vref code on every bit) at 25..31, where the trim's range
cuts the eye. The bench case logic_offset_wide (two bits offset by +70 and -60 mV, the tt model) trained
24 against 27.5 in the same way (M_c 62, the widest windows at 24..31).

## Cause
The delay map's threshold M_c is the confirmed width at the start delay, the middle of the sweep's
common range, and R is the run of codes with m(d) >= M_c: the centre of where the eye is at least as wide
as at the start, not of where it is widest, which the sweep's definition takes. The map's widths cannot
simply raise the threshold, since a sparse error at a check point can over-read a width.

## Fix
Where M_c < 64 and the map read every bit's window as the whole range at some codes, the first longest
run of such codes is tested at codes 0 and 63 with 512 bits at its middle and at both ends; if the middle
passes, R becomes that run (a failing end taken out) and M_c 64 (rtl/celsi_train.sv, M_FULL). On the same
ff parameters the logic trains 28 against 28, logic_offset_wide 27 against 27.5 (phase 1.625 ns), the tt
model 20 against 20, and the window-table lens case, whose widths never read 64, as before. An eye whose
widest part is narrower than the whole range and lies away from the start delay is not handled so: its
widths would need the walks' long counts to be believed.
