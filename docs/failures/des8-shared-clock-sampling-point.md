# des8: shared clock phases moved the sampling point early and cut the setup margins

## What was seen
des8 was cut from 498 to 354 kit MOSFETs: the static flip-flop lost its two local clock inverters,
its input inverter and its output inverter (dff_ms, 16 MOSFETs), and each strobe pin got one shared
two-inverter buffer (0.42 / 1.0 um, then 1.5 / 3.6 um) whose outputs cke and cko are the two clock
phases of all twelve strobe-clocked flip-flops. benches/blocks/des_words.spice at tt, ss and ff had
no word error, but benches/blocks/des_margin.spice at tt (schematic) gave input setup margins of
243 ps (q_e) and 231 ps (q_o) against the old cell's 290 / 325 ps, with hold margins of 606 / 590 ps
(old 573 / 524 ps).

## Cause
The old flip-flop's clock passed the kit clkbuf_2 and then the flip-flop's own two inverters: four
stages from the pin to the latch devices. The shared buffer has two, so both registers sampled
q_e and q_o about 50 ps earlier after their clock pins. The input window (setup plus hold margin)
was about the same, so the loss on the setup side went to the hold side, which was already the
larger. The setup side is the one that matters in the lane: a slicer given a small input resolves
late, while no latch output can come before its own clock edge.

## Fix
Four inverters a strobe pin, the second with l = 0.3 um: 0.42 / 1.0, 0.6 / 1.4 (l = 0.3),
1.2 / 2.8, 3.0 / 7.2 um (362 MOSFETs in all). Copies of des_margin without the logic's load
(bisection to 6 ps, tt, not kept) gave, setup / hold margin of q_e and q_o: old cell 296 / 573 and
331 / 532 ps; two stages 243 / 614 and 237 / 598; three stages (0.42 / 1.0, 1.0 / 2.4,
3.0 / 7.2) 266 / 590 and 266 / 582; four stages at l = 0.15 (0.42 / 1.0, 0.6 / 1.4, 1.2 / 2.8,
3.0 / 7.2) 284 / 565 and 284 / 549, and with a 5 / 12 um last stage 290 / 565 and 284 / 549; the
chosen four stages 343 / 524 and 343 / 516; with the second stage at l = 0.5, 419 / 442 and
419 / 442 (the window centred at tt, which would leave ss with the smaller hold margin); three
stages with a 0.84 / 2.0 um l = 0.5 second stage gave 372 / 393 and 372 / 377 (its slow edge into the
large last stage narrowed the window by about 90 ps). The sign-off deck with the chosen buffers
(bisection to 12 ps): setup 337 / 337, 360 / 360, 325 / 325 ps and hold 524 / 508, 475 / 475,
541 / 541 ps at tt, ss, ff (old 290 / 325, 313 / 348, 290 / 313 and 573 / 524, 524 / 491,
573 / 557 ps).
