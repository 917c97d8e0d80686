# rx_preamp: the tail fell into triode at the DAC's code 0 with the pad low

**Seen.** At vref = the real vref_dac6's code 0 (0.726 V at ss_125C_1v71) with the pad at the line's
low level (0.641 V), the first cell's tail node sat at 88 mV against its Vdsat of 132 mV and carried
145 .. 148 uA against 188 .. 198 uA at balance (schematic, operating point beside eight more tails on
rx_bias). Training measures each bit's window at the DAC's extremes, where the gain was lowest.

**Cause.** The tail node is the higher input less the pair's Vgs: 0.726 - 0.64 V, of which 0.48 V is
the low-Vt device's threshold at 125 C. The tail (80 um / 0.5 um, W/L 160) needed 132 mV.

**Fix.** Tail W/L from 160 to 960 (240 um / 0.25 um, rx_bias's diode 60 um / 0.25 um to keep the 4x
mirror): Vdsat 75 mV at ss, the tail node 79 mV (benches/blocks/rx_preamp_tb.spice, schematic, three
corners). Not all of it: the current is still 16 % under balance at ss (11 .. 12 % at tt and ff); at
79 mV the device works at 2.3 kT/q and its output conductance takes the rest. A wider tail or a wider
pair gains a few mV only and loads the vref pin past its 20 fF budget (320 um with a 15 um pair:
21.9 fF at tt), so the rest is open (rx_preamp's header).

The wide tail has a cost of its own: its drain is the tail node, which must follow the pad down on
each falling edge while the pair turns off, so the output's fall after a long run slows (pad to
output 109 ps at tt against 83 ps before, rx_preamp_tb) and the link model's one-pole fit leaves twice
the residual (benches/model/pa_fit.spice; figures in rx_preamp's header). A 480 um / 0.5 um tail left
more residual, a 144 um / 0.15 um one less but lost a third of its limit (exploratory fits at tt, not
kept).
