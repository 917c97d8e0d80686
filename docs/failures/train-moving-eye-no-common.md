# celsi_train: no common eye on an eye that moves with the delay

## What was seen
Window-table case logic_table_skew_drift (windows of five Vref codes moving three codes a delay code,
every bit's whole window at delay codes 7..24): no_common raised and the delay fell back to 15, in the
logic bench at both phases of wclk (logic of 5c52a69).

## Cause
Each bit passes its acquisition code at a delay code or two only, and the delay sweep samples every
other delay code: no bit kept a run of two samples, and the sweep's "no run kept" was taken as no common
eye.

## Fix
With no run kept at all, the start scan runs at delay code 15 (the trim's middle) and decides: there
it finds every bit's window (M_c = 5) and the map goes on; an eye that does not hold code 15 ends with
no_common as before (logic_table_skew_split stays flagged). Kept runs with no common code still raise
no_common at once. The case now ends with no_common clear; it trains 4.5 steps off centre, the map's
tracking of a window that moves three codes a delay code (a listed miss of the bench).
