# rx_fe layout: the clocks beside the preamp's outputs kicked the slicers' input

What was seen: the first drawing of rx_fe ran clk_e, pa_p, pa_n and clk_o as four met2 wires side by
side in the gap between the preamp and the slicers (0.8 um apart), with the clocks' met3 hooks
crossing the preamp outputs' wires. Its extraction (`signoff extract`, capacitance) gave clk_e 0.51 fF
to pa_p and 0.23 fF to pa_n, clk_o 0.55 fF to pa_n and 0.10 fF to pa_p. The decide bench on that
extraction (`signoff sim signoff/rx_fe.toml decide --corner ss_125C_1v71`) failed: slicer E's latch rose
once and never fell; a plain ngspice run of the same deck with inner nets probed showed pa_p - pa_n
jumping from -35 mV to -5 mV at clk_e's rising edge, and slicer E deciding 1 on a 0. At ff the bench
passed at 247 ps against 127 ps on the schematic.

Cause: each clock couples to one preamp output more than to the other, so its 1.8 V edge puts a
differential step on the preamp's outputs (about 3 kohm each, some 16 to 20 fF) just when the slicer
samples them; the unequal part, about 0.3 fF, is a step of tens of mV against the 47 mV that a 10 mV
input gives.

Fix: the slicer's clock track leaves it on the right, towards the latches, and both clocks run in the
gap between the slicers and the latches (one met2 line: clk_e up from the bottom edge, clk_o down from
the top edge); the preamp's gap holds only pa_p and pa_n, 1.6 um apart. Extracted again: each clock
couples 0.068 fF to pa_p and 0.068 fF to pa_n. The slicer's columns were also reordered (the
cross-coupled pair in the middle, the tail split in two halves outside the input devices), which took
xn and xp from 12.4 / 12.0 fF of wiring to 11.4 / 11.3 fF.
