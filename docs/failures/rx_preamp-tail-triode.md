# rx_preamp: the tail falls into triode at the DAC's code 0 with the pad low (open)

**Seen.** benches/blocks/rx_preamp_tb.spice (vref from the real vref_dac6 at code 0, 0.726 V at
ss_125C_1v71; the pad at the line's low level, 0.641 V, behind the line's 75 ohm Thevenin source;
schematic, op, nine tails on rx_bias): the tail node sits below the tail's Vdsat and the tail carries a
quarter less than at balance (figures in rx_preamp's header). Training measures each bit's window at
the DAC's extremes, where the preamp's gain is then lowest.

**Cause.** The tail node is the higher input less the pair's Vgs: 0.726 - 0.64 V, of which 0.48 V is
the low-Vt device's threshold at 125 C. The tail (80 um / 0.5 um, W/L 160) needs about 130 mV.

**Attempt (taken back out).** Tail W/L from 160 to 960 (240 um / 0.25 um, rx_bias's diode 60 um /
0.25 um to keep the 4x mirror): Vdsat 75 mV at ss, the tail node 79 mV, but the current still 16 %
under balance at ss (11 .. 12 % at tt and ff): at 79 mV the device works at 2.3 kT/q and its output
conductance at L = 0.25 um takes the rest. Its drain is the tail node, which must follow the pad down
on each falling edge while the pair turns off, so the output's fall after a long run slowed (pad to
output 109 ps at tt, rx_preamp_tb), the link model's one-pole fit left twice the residual (80 / 87 /
69 mV rms against 40 / 46 / 35 mV, tt / ss / ff) and the strobe replica's duty error went from
14.1 / 38.8 / 10.5 ps to 52.8 / 100.6 / 38.0 ps (blocks bench, schematic, each corner). A 480 um /
0.5 um tail left more fit residual, a 144 um / 0.15 um one less but lost a third of its limit
(exploratory fits at tt, not kept); a 15 um pair on the wide tail put the vref pin at 20.5 fF (budget
20 fF). The first cell's tail stands; the row is open. More headroom has to come from the pair (a lower
input threshold), not from the tail.
