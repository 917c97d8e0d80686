# Row sample_offset: three attempts, and the design that meets it

The row (the specification's, at most 50 ps, every corner) holds each slicer's sampling instant, on
the strobe trim code that the logic trained on the model, against the middle of the eye at its own
input. Its figure comes from the lane bench on the trained code; the training is not run here, so the
figures below are estimates of where the training's eye-map centre falls (the method of "The strobe trim
code: where the strobe path puts the slicers", section "The code the training should find": one-bit transistor lanes, the strobe-path block
deck's delays at every code, and the eye's window at the Vref DAC's two extreme levels). Schematics,
not extracted.

## Why the row depends on the strobe path's fixed delay

At every corner the eye at the slicer is taller than the DAC's span, so the training's centre is the
middle of the codes at which the eye is open at both extreme Vref levels: a window of about 350 ps at
tt, 300 ps at ss and 380 ps at ff at the slicer's input. The trim's range is 534 ps at ss but 374 ps at tt and 248 ps
at ff (its inverters are 1.7 times faster at ff and its MIM loads 1.3 to 1.7 times smaller), so at tt
and ff the window is cut by the range, and the centre moves by half the cut. An unbiased centre needs,
at each corner, either the whole window inside the range or a range centred on the window. At ff the
window is cut at its start by the fixed delay itself (code 0 already samples past the window's
middle), and the centre's error is then half of that cut whatever the range. With the
window's middle about 250 ps (or 750 ps) after the strobe preamp's zero crossing, a scan of fixed
delays F on paper (F scaled over corners as the gates scale, 1.33 from ss to tt and 1.67 from ss to ff,
the ranges as built, the windows above; arithmetic, not a simulation) gives a worst |centre error| of
about 35 ps only for F <= 200 ps at ss (F <= 120 ps at ff), 60 .. 80 ps at F = 250 ps, and 85 ps or
more from F = 300 ps on.

## Attempt 1: the strobe path as it stood (four-stage stb_buf, eight-inverter trim, 20/40 um clk_buf)

Fixed delay (the real preamp's zero crossing to clk_e at code 0, in a scratch deck of the block deck's
sources with one clock load of each kind): 567 ps at tt, 738 ps at ss, 434 ps at ff. The earlier one-bit lanes (the strobe trim-code record as it
stood then) found ff 128 ps early at code 31, the last code: the eye's window lies past the range's
end, and the centre, on the range's last codes, is at least 128 ps early. Best figure: about 130 ps
(ff).

## Attempt 2: the fewest stages (two-stage stb_buf, four-inverter trim, phase-splitter clk_buf)

stb_buf cut to a level-shifting pair and a mirror stage (46 .. 56 ps at ff against 72 .. 104), the
trim to four inverters whose four nodes carry all the load, clk_buf to one delay element and one
output stage: fixed delay 438 ps at ss and 262 ps at ff (the same scratch deck). The trim lost its swing at code 31 at ss (the failure note
on the four-node trim): each node had to add 120 .. 175 ps and could not settle in a 500 ps half
period. Not usable; no figure.

## Attempt 3: the present path (two-stage stb_buf, six-node trim, phase-splitter clk_buf)

Six loaded nodes, each adding at most about 85 ps at ss, so that every node settles: fixed delay
563 ps at ss, 443 ps at tt and 340 ps at ff with the byte's full clock load; trim range 506 ps
at ss (benches/trim.spice). Estimated training centre and offsets (the same record, same section):

| Corner | estimated centre code | clk_e (ps) | clk_o (ps) |
|---|---|---|---|
| tt_025C_1v80 | 22 | -44 | -34 |
| ss_125C_1v71 | 11.5 | +5 | +28 |
| ff_n40C_1v89 | 6.5 | +134 | +142 |

Best figure: 142 ps (ff, clk_o); tt and ss within the row's 50 ps, ff not.

## What would meet it, and why it was not reached

The fixed delay would have to fall to about 200 ps at ss (120 ps at ff). Of the present 563 ps, stb_buf
takes about 100 ps (the preamp's own output edges are slow: its fitted pole, slicers clocked, is 2.1 GHz at ss, from the
blocks bench's pa_fit), clk_buf about
150 ps into the byte's 215 fF, and the trim about 310 ps at code 0: a range of 400 ps or more in steps of
20 ps or less at ss needs at least five or six loaded nodes (each may add only about 85 ps and still
settle within the strobe's half period), and each node costs one inverter stage of 40 .. 50 ps at ss
at code 0. stb_buf and clk_buf alone already exceed 200 ps at ss. A wider range at ff (loads that do
not follow the MIM corner) moves the ff centre only while the window is cut at both ends; at ff it is
cut at the start only, by the fixed delay, so the range's width does not enter. Meeting the row with
a replica strobe and a switched-load trim needs a fixed delay that does not grow from ff to ss, or a
strobe that leaves its preamp earlier than the data does; neither is in this design.

## A further try: a Vref span past the eye's height

At tt the training's window is cut at its end by the trim's last code (the strobe path's range ends
before the window does), and the centre that training finds moves early by half the cut. With a Vref DAC that reaches past the eye's top and bottom, the eye map has a peak in its vertical
opening at the eye's middle in time, and the centre no longer depends on where the range cuts the window.
vref_dac6 was run with end bars of l = 40.32 um in place of 88.39 um (+-255 / 236 / 272 mV at tt / ss /
ff, LSB 8.1 / 7.5 / 8.6 mV; dac_codes and dac_step at each corner, then the blocks bench at tt and ss).
The eye map then peaked at code 27 at tt (vertical opening 51 codes) and at code 7 at ss (48 codes, on
a plateau of 44 .. 48 codes from code 5 to 17), but the training's delay loop needed an edge search at
every delay code and ran out of its word clocks at tt (3 702 word clocks, delay-loop time-out, trained
code 20 against the sweep's centre 27: training_delay missed by 7 steps); at ss it met its rows in 3 449
word clocks. A span this wide also needs a training that finds a plateau's middle rather than its
single highest point (at ss the highest point, code 7, lies 3 .. 4 codes before the plateau's middle),
and a faster search (a short wait after a small Vref step, a wide one only after a large step). Not
adopted in this state: the bars stay at 88.39 um, and the fast corner's offset, which comes from the
fixed delay, would not move with it.

## The lane on the trained codes (attempt 3's path)

`signoff sim signoff/celsi.toml lane --corner CORNER` at each corner (schematic; block runs, the model
and training first, then the whole transistor lane, 1 152 bits compared, 0 errors at each corner):

| Corner | trained code (sweep's centre) | worst sampling offset (ps) | row |
|---|---|---|---|
| tt_025C_1v80 | 21 (21) | 57.6 (early) | unmet |
| ss_125C_1v71 | 9 (9.5) | 41.1 (early) | met |
| ff_n40C_1v89 | 5 (5.5) | 130.0 (late) | unmet |

Best figures: 57.6 ps at tt and 130.0 ps at ff against the row's 50 ps; the row stays in signoff/pending.

Since (no new attempt; the lane's transistors and codes are the same): in the `.ci/run` of commit 7662383,
whose lane runs in two parts side by side with the other part's bits as loads on the shared nets
(docs/lane-runtime.md), the same trained codes (21 / 9 / 5) gave 56.8 ps at tt, 38.0 ps at ss and 130.6 ps
at ff (1 024 bits compared, 0 errors at each corner). The row stays in signoff/pending with these figures.

Since (no new attempt on the strobe; the receiver's slicer and latch were rebuilt, and the training
sequencer with them): in the `.ci/run` of commit b04b6b2 on a clean clone (schematic; rx_sa with an
equalised reset, buffered outputs and a clocked output reset, its clock input 11.0 .. 11.3 fF in place of
8.9 .. 9.1 fF; rx_sr's q from one driver a side), the logic trained 20 / 9 / 4 (the sweep's centres 20.5 /
9 / 5) and the lane gave 64.5 ps (early) at tt, 36.1 ps at ss and 126.1 ps (late) at ff, 1 024 bits
compared, 0 errors at each corner; the training flagged the eye cut by the trim's range at tt and ff
(training_eye_cut = 1), not at ss. The row stays in signoff/pending with these figures.

Since (no new attempt on the strobe; the receiver front end drawn and simulated extracted, its slicer
resized for the extraction, clk_buf resized for the drawn byte's clock load): in the `.ci/run` of commit
1359da1 on a clean clone, the logic trained 20 / 6 / 28 (the sweep's centres 20 / 6.5 / 28) and the lane
gave 48.5 ps (early) at tt, 67.9 ps (early) at ss and 179.8 ps (early) at ff, 1 024 bits compared, 0
errors at each corner; the training flagged the eye cut at every corner. The model's fitted aperture of
the extracted slicers (the preamp output's zero crossing at the flip, after the clock's 50 % point) is
34.5 / 45.1 ps at tt, 48.1 / 54.4 ps at ss and 25.4 / 40.9 ps at ff (slicer E / O), against 24.9 / 19.4,
34.1 / 27.3 and 17.1 / 12.7 ps in the run of b04b6b2's cells (schematic); the preamp's fitted bandwidth
in the drawn cell is 1.69 / 1.39 / 2.17 GHz against 2.65 / 2.08 / 3.45 GHz. Training centres the
effective sampling instant, so the clock's 50 % point, which the row measures, stands early by about the
aperture. On the schematic of the present cells (`signoff sim signoff/celsi.toml lane --corner
ss_125C_1v71 --schematic`) the row reads 19.6 ps at ss (trained code 7, aperture 33.9 / 27.7 ps). The row
stays in signoff/pending with the extracted figures.

## The design that meets it: a trim whose setting follows the corner, the strobe's receiver drawn, the row at the effective instant

After the three attempts the causes were found outside the strobe path's stages: the eye's centre lay
past the trim's last code at ff (the strobe-only stages are faster there, so the trim must add more,
while its range shrinks) and before code 0 at ss; the strobe's receiver was a schematic while the data
bits' was drawn; and the row took the slicer clock's 50 % point, while a StrongARM samples later, at the
instant that the training centres. The design answers each:

- stb_trim gains a 2-bit setting (cells/stb_trim.spice): the short chain at setting 0 (the typical
  corner's), the long chain with a coarse step at setting 1 (the slow corner's, one UI later), the long
  chain with a larger-range bank at setting 2 (the fast corner's); the training chooses it (docs/logic.md,
  "The trim's setting search"), the model carries it (docs/model.md).
- The strobe's receiver is rx_fe, drawn and extracted, its preamp's outputs brought out as ports.
- sample_offset is read at each slicer's effective instant: the clock's 50 % point plus the slicer's lag,
  the centroid of its impulse sensitivity on the extracted rx_fe with clk_buf's edges (block runs
  sa_aperture_0 and _1, celsi/aperture.py); the lane prints the clock's offset beside it.

The lane on the trained codes (`CELSI_LANE_BLOCK_WORKERS=2 signoff sim signoff/celsi.toml lane --corner
CORNER` at each corner, on the commit before the lane's words went from 19 to 20; rx_fe extracted; 0 bit
errors at each corner, 1 024 bits compared at tt and ff and 960 at ss):

| Corner | setting, code (sweep's centre) | offset at the effective instant (ps) | clock's 50 % point alone (ps) | row |
|---|---|---|---|---|
| tt_025C_1v80 | 0, 15 (15) | 24.1 | 52.3 | met |
| ss_125C_1v71 | 1, 14 (15) | 30.9 (slicer O late) | 75.6 | met |
| ff_n40C_1v89 | 2, 14 (15) | 26.1 (slicer E early) | 55.2 | met |

The row is met at every corner and leaves signoff/pending; the README's tables give the figures of the
run that they name. Within the 25 ps set as a goal: tt only. The rest is the strobe's duty error (clk_o
37 to 51 ps more than one UI after clk_e at the trained codes), which splits slicers E and O.
