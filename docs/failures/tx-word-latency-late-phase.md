# tx_16to8: word latency 6 cycles at wclk phases late in the clk250 period

## What was seen
The logic bench, run at two phases of wclk against clk250 (`LOGIC_JOBS=6 python3 -m celsi.logic_bench`
on the logic of 5c52a69, window-table loopback and model), read a word latency of 5 cycles on every
trained bit at phase 1.625 ns and of 6 cycles on 276 of 315 trained bits at 3.625 ns; the logic of
aa1199b read the same at those phases. The latency the logic is held to is 5 cycles.

## Cause
The 16:8 stage put each half on ser_d through a register of its own (ser_d a copy of low, taken on every
clk250 edge): every word left a clk250 period (4 ns) after the edge that took it. The crossing and the
8:16 stage read a word on the first clk125 edge after its newest bit is in, so 4 ns more moved the words
sliced late in the period past a clk125 edge.

## Fix
The low register is ser_d itself (rtl/tx_16to8.sv): the coincident edge puts the word's low half out as it
takes the word, the middle edge its high half; ser_d stays a register's output, with a 2:1 select in front
of it. The unit test tx_order now holds each half to the clk250 edge that puts it out (it failed on the
old stage: the low half a period late). The bench read 5 cycles on every trained bit at both phases
(logic of 076f6f4, the same command). flow/celsi_logic.sdc's multicycle from clk125 into the stage's take
finds the low register by its new name (docs/failures/sdc-multicycle-register-name.md).
