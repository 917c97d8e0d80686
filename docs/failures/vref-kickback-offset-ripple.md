# Vref: the receiver's kickback read as offset, and a ripple of 2 to 3 LSB in the lane

## What was seen
The first offset deck (benches/blocks/rx_fe_offset.spice) drove vref from a 10 kohm / 10 kohm divider
through 1 kohm, with no capacitor. Slicer O of the typical corner alone read -15.0 mV; with the DAC's
392 fF hold capacitor on the same node it read +0.01 mV. In the lane, vref rippled by 8 to 12 mV peak
to peak (2 to 3 LSB of 4.4 mV) with the pad running PRBS7 and both slicers clocked.

## Cause
Each clock edge kicks a charge of about 3.6 fC back into vref through the preamp's input pair (its Cgs
swings with the tail node) and the slicers behind it. On a bare divider of 5 kohm that charge is an
offset-sized step at the very instant of the next decision; on the DAC's 0.45 pF it was still a ripple
of dQ / C = 8 mV.

## Fix
The offset bench became benches/offset.spice, the sign-off's deck: vref from the real vref_dac6 at code
32, the pad from the real sstl_drv held high through pads, channel and rx_term, with the search step in
rx_term's vtt return (one mismatch sample a run). vref_dac6's hold capacitor grew from 14 um x 14 um to
30 um x 30 um (1.82 pF), which brings the kickback ripple to 2.2 .. 3.2 mV pp in dac_step and 2.4 ..
3.5 mV pp in one-bit lanes (0.53 .. 0.74 LSB) and lengthens the full-scale settling to 56 .. 127 ns;
the logic waits 128 ns after a Vref change (cells/vref_dac6.spice, Figures).
