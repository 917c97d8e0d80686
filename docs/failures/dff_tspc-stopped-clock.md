# dff_tspc: a stored bit lost while the clock stood still

## What was seen
A stopped-clock check of the TSPC flip-flop (one flip-flop a case, 20 fF on q, a 0 or a 1 taken on
a clock edge at 2 ns, the clock then held low or held high for 10 us, d switched to the opposite
value 0.3 ns after the last edge; ngspice transient, schematic). At ss_125C_1v71 three of the four
cases lost the bit: clock low with a 1 stored (qn rose to vdd, q fell), clock high with a 0 stored
(pre rose to 0.98 V, q rose), clock high with a 1 stored (mb rose to vdd, pre fell, q fell). At
ff_n40C_1v89 all four held (leakage is a few pA at -40 C). The lane review had met the first case
as a stored 1 lost after 1.21 us at ss.

## Cause
The three TSPC stages are dynamic. With clk low, qn floats between xp7 (off, pre precharged high)
and xn8 (off); a pfet_01v8 of 1 um leaks about 6 nA at ss, 125 C (dc check), against the nfets'
tens of pA, so a low qn drifts up. With clk high, mb floats whenever d is 0 (xp2 and xn3 off) and
pre floats whenever mb is low (xp4 and xn5 off); the same pfet leakage takes them up. clk_e and
clk_o are complementary, so a stopped strobe parks one of des8's registers on a low clock and the
other on a high one.

## Fix
des8's flip-flop became a static transmission-gate master-slave with clocked feedback inverters and
a local two-inverter clock (24 MOSFETs, then cells/dff_st.spice, now the bench flip-flop benches/loads/dff_st.spice): every node is driven by its gate or by its
latch's feedback in both clock levels. Weak keepers on the TSPC nodes were tried first (failure note
dff_tspc-keepers). benches/blocks/dff_st_tb.spice (now benches/loads/dff_st_tb.spice), run 34, holds all four cases for 10 us at tt, ss
and ff (figures in the cell's header). ser_retime keeps the 11-transistor TSPC cell: its clocks
(clk250, ph0) come from the clock source and run whenever the serialiser is powered, and the static
cell in all 14 of its flip-flops would add 1 456 MOSFETs to the lane's eight bits (and about 13 % to
its simulation time) for a clock that does not stop.
