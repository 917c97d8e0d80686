# celsi_train: the run R one code too long at the DAC's range, on the model at tt

## What was seen
`signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80` on the logic of c75969a: trained delay 19
against the exhaustive sweep's centre 20 (training_delay 1 step, at its limit). The sweep's widest
windows (m(d) = 64, every Vref code on every bit) run 9..31; the logic's R read 8..31 (M_c = 64), and at
code 8 the sweep's m is 62.

## Cause
At an end of the DAC's range a window's edge has no code beyond it, so the delay map keeps it on its
in point alone, a 16-bit point. Where the eye has just begun to close, codes 0 and 63 err rarely (an
error rate of 1e-3 passes a 16-bit point 98 % of the time), and the map reads the whole range there:
R takes the code at which the eye starts to close.

## Fix
Where M_c = 64, each end code of R other than the start delay is tested again at codes 0 and 63 with
512 bits on every found bit (each reads the whole range there); a fail takes the code out of R
(rtl/celsi_train.sv, M_RCHK). On the same model's parameters, the logic of dc60224 trains delay 20
against 20 (and so does that of 6cb0743). The same test made with M_c under 64, on the edges of the
bits whose window is just M_c wide, took good
codes out of R where sparse errors had widened the edges (the bench's lens and two-code cases: 18 of 100
runs missed against 10), so it is made at M_c = 64 only.
