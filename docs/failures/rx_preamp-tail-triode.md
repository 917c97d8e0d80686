# rx_preamp: the tail falls into triode at the DAC's code 0 with the pad low (open; two rounds of attempts)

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

**Second round (two variants, both taken back out; the row stays open).** The strobe's receiver is now
the drawn rx_fe (its preamp simulated extracted, as the data bits'), so each variant was drawn
(layout/rx_preamp.py reads the sizes from the schematic; Magic and KLayout DRC clean, LVS matched,
`signoff run -j 2 signoff/rx_fe.toml --only drc,lvs,pex`) and judged on the strobe block runs at ss
(`CELSI_BLOCK_WORKERS=2 signoff sim -j 2 signoff/celsi.toml blocks --corner ss_125C_1v71`; the variants'
runs in scratch folders, not kept). The cell as it stands, on the same bench (commit 0b749fc): strobe
duty error 74.8 ps, the fitted pole 1.33 GHz, fit residual 48 mV rms. Operating points first came from
an op-only copy of rx_preamp_tb's extremes (nine tails on rx_bias, the real vref_dac6 at codes 0 and 63,
the pad at the line's levels, at signoff's ss header; exploratory, not kept): the cell as it stands,
tail node 87 mV against a Vdsat of 131 mV, 77 % of balance. The sweep: a wider pair alone (28 um) +32 mV
at the node; the tail and rx_bias's diode at L = 0.25 um (W unchanged, so the same drain area) cut Vdsat
to 101 mV but lose 3 .. 9 % of the current to output conductance (the diode at Vds = Vgs, the tail at
0.2 V); wider tails at L = 0.5 um cut Vdsat by 26 mV at twice the width and 38 mV at three times (the
diode scaled alike), while the extra current pulls the node down by 7 .. 11 mV; L = 0.15 .. 0.18 um cut
Vdsat to 77 .. 89 mV but lose 13 .. 18 % of the current at balance; a native pair (nfet_03v3_nvt, L =
0.5 um) puts the node 0.7 V up but its own drain in triode at code 63 (Vds 212 against a Vdsat of 209 mV
at 14 um, 127 against 159 mV at 28 um) with a quarter less gm (0.96 against 1.34 mS at 14 um).
- Pair 28 um (4 fingers of 7 um), tail 80 um / 0.25 um, rx_bias's diode 20 um / 0.25 um. rx_preamp_tb
  (`python3 -m celsi.ngspice benches/blocks/rx_preamp_tb.spice --header HEADER`, ss): tail node 121.7 mV
  against a Vdsat of 98.1 mV at code 0 with the pad low (the tail out of triode by 24 mV), 88 % of
  balance (181 uA); gain 12.8 dB; but the pad pin 28.0 fF and the vref pin 35.4 fF (against 15.3 / 17.9
  fF), and pad -> output on the falling edge after seven ones 138 ps against 111 ps. Drawn: pa_p 16.4
  fF, pa_n 19.3 fF, the tail node 26.2 fF of wiring (against 14.0 / 16.8 / 19.1). decide 329.8 / 241.9 /
  184.2 ps (ss / tt / ff, met). Blocks at ss: strobe duty error 140.3 ps, fitted pole 1.07 GHz, fit
  residual 54 mV rms.
- Pair 20 um (4 fingers of 5 um), tail 120 um / 0.25 um (24 fingers), diode 30 um / 0.25 um: the op copy
  at ss put the node 10 mV above Vdsat (100.3 against 90.2 mV); blocks at ss: strobe duty error 176.5
  ps, fitted pole 1.21 GHz, fit residual 65 mV rms.

**Cause, as these runs show it.** The strobe's pad is single-ended against a fixed vref, so the pair's
common mode, and with it the tail node, follows the pad by half its swing; on each falling edge the tail
node is discharged by the tail current alone. Any size that buys headroom at code 0 (a wider pair's
sources, a wider tail's drain, a short tail's current lost to output conductance) raises the tail node's
capacitance against its current, and the falling edge slows: the strobe's duty error doubles or more,
which the trim cannot take out (clk_o against clk_e), and the data eye's falling edges slow alike.

**Fix, still open.** The headroom has to come without capacitance on the tail node: a lower input
threshold at the same size (the pair's body tied to its source in an isolated p-well, which takes the
body effect's 20 .. 40 mV out of Vgs, a hand estimate; neither drawn nor simulated), or a tail that
follows the input's common mode so that the node need not move. The cell stays as it was: 80 um / 0.5 um
tail, 14 um pair.
