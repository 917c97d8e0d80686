# The training: the window sweep at the start scan's edges

What was seen: the first cut of the window sweep (every bit at its start window's low edge, then at its
high edge, over delay codes 0..31) took those edges from the start scan (8-word points, codes two apart).
On the window tables whose failing points beside a window err sparsely, 64 of the 136 (case, phase) runs
missed (a design run of the bench's case runner, celsi.logic_bench.run_case and case_failures, at 1.625
and 3.625 ns), most with no common eye raised: the scan had read a sparse code as the window's edge, that
code failed most other delay codes in the sweep, and the delay walk's 512-bit points then closed the run.

Cause: an 8-word pass is a candidate, not a verdict: the sweep's threshold stood on an unconfirmed code.

Fix: the start windows confirmed before the sweep (the Vref walk at the start delay, 512 bits a point,
each side from one code out), and the sweep and the delay walk at the confirmed edges one code in where
the edge is not at the DAC's end and the window holds three codes or more. The same runs then missed 7.
A code beside a window that errs as rarely as one bit in 256 over two codes can still pass a 512-bit
confirmation (13.5 % a code) and fail the sweep elsewhere: logic_table_edge_lens_both_r256 stays a listed
miss.
