# The strobe trim code: where the strobe path puts the slicers

This record is of the five-bit trim before its setting: the present cell (cells/stb_trim.spice) adds a
2-bit setting that the training chooses, and the strobe's receiver is now the drawn rx_fe; their figures
are in the cell's header and the README ("What the lane does"), and the sample offset is now read at
each slicer's effective instant. What follows is kept as the record of the earlier path.

The slicers' clocks clk_e and clk_o reach the data eye through the strobe path after the strobe's
preamp: stb_buf, stb_trim at the byte-wide code, clk_buf. This record gives that path's delays at
every code (the strobe-path block deck), the sampling offsets that one-bit transistor lanes measured on
it, the code nearest mid-eye at each corner, and the code that the training's eye map should centre on.
Every figure is of schematics (kit transistors and passives with junction areas and estimated wire
loads), none extracted.

The sampling offset is the figure that the lane prints for each slicer: the mean time of the slicer's
clock edge (50 %) after the launch of the bit that it slices, less the middle of the eye's opening at
the slicer's own input (the preamp's differential output, opening at 0 V), over every bit after the
settling time. Zero is mid-eye; a negative offset samples early.

## The strobe path after its preamp

benches/blocks/stb_path.spice at each corner (`python3 -m celsi.ngspice benches/blocks/stb_path.spice
--header HEADER --out FOLDER`, HEADER the header.spice that a `signoff sim` run of a command bench
wrote at the corner; figures by `python3 -m celsi.trim --path FOLDER/stb_path.log`): the strobe's 1 GHz
pattern from a driver-like source behind 300 ohm through both pads, chan_3mm and rx_term; the real
rx_preamp with a data preamp's load (two rx_sa with their rx_sr) beside stb_buf; clk_e and clk_o each
loaded by eight rx_sa clock inputs, eight des8 clock inputs (des8_clocks of benches/loads/des8_clocks.spice: des8's
phase buffers and its flip-flops' clock gates; until des8's redesign, eight kit clkbuf_2 into ideal
capacitors, which gave the same figures to 0.1 ps) and, on clk_e, des_div itself, beside clk_buf's
100 fF wire estimates (the trim bench, benches/trim.spice, keeps the clkbuf_2 loads: see its comments). Path: the preamp's rising zero crossing to clk_e's rising 50 % point.
Duty error: clk_o's rise less clk_e's rise less one UI (500 ps), the whole receiver's, preamp included.
Supply: the path's delay at vdd - 20 mV less that at vdd + 20 mV, over 40 mV.

| Corner | path at code 0 (ps) | at code 31 (ps) | range (ps) | largest step (ps) | duty error (ps) | supply (ps/mV), codes 0 / 16 / 31 |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 443.5 | 818.0 | 374.4 | 15.7 | -5.6 .. -2.8 | 0.41 / 0.58 / 0.75 |
| ss_125C_1v71 | 563.3 | 1096.7 | 533.4 | 18.7 | +12.5 .. +26.0 | 0.49 / 0.77 / 0.96 |
| ff_n40C_1v89 | 340.1 | 587.7 | 247.6 | 15.4 | -17.4 .. -12.6 | 0.27 / 0.40 / 0.49 |

The trim alone (benches/trim.spice, `signoff sim signoff/celsi.toml trim --corner CORNER`: delay from
stb_trim's in to out at 50 %, rising edge):

| Corner | step_max_ps | range_ps | reversals |
|---|---|---|---|
| tt_025C_1v80 | 14.86 | 355.62 | 0 |
| ss_125C_1v71 | 17.267 | 505.49 | 0 |
| ff_n40C_1v89 | 15.572 | 240.58 | 0 |

The rows trim_step, trim_range and trim_monotonic are judged at ss_125C_1v71, where all three are met;
the range is 356 ps at tt and 241 ps at ff, where no row asks for 400 ps.

## One-bit transistor lanes

Runs of a one-bit lane (data bit 0 with its two neighbours and the whole strobe, every block as
transistors, 22 words, 136 bits compared a run; on signoff's corner headers, passives high at ss and
low at ff). While these runs were made the lane deck was taking in the byte's one word clock
(des_div) ahead of its command, so they ran the lane deck, rx_bit, des8 and dff_tspc as they stood
before it (a word clock from each des8) around the strobe cells of this record, with the lane
command's own stimulus and measurement; with deck and command in step again, `python3 -m celsi.lane
--standins --transistors all --bits 1 --words 22 --trim CODE --vref VREF --header HEADER --out FOLDER`
(VREF a Vref code 0 .. 63, HEADER a signoff run's header.spice at the corner) makes the same runs.

| Corner | Trim code | clk_e offset (ps) | clk_o offset (ps) | bit errors / bits compared | slicer-input eye width (UI) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 24 | -31.7 | -22.6 | 0 / 136 | 0.91 |
| tt_025C_1v80 | 27 | +1.3 | +10.1 | 0 / 136 | 0.90 |
| ss_125C_1v71 | 14 | +35.3 | +56.7 | 0 / 136 | 0.89 |
| ss_125C_1v71 | 12 | -1.3 | +18.8 | 0 / 136 | 0.89 |
| ff_n40C_1v89 | 0 | +73.1 | +83.0 | 0 / 136 | 0.92 |

In a one-bit lane clk_e and clk_o carry two slicer clocks and one des8 clock input each, not the
byte's nine and eight: the block deck gives the full load's delays, and the offsets below are the
lanes' offsets moved by the difference (the same deck with one load of each kind: 11 to 15 ps later
with the full load), and to other codes by the block deck's delays at each code.

## The code nearest mid-eye

From those runs, with the block deck's delay at every code and the full load:

| Corner | clk_e: code, offset (ps) | clk_o: code, offset (ps) | one-bit lane at the nearest code |
|---|---|---|---|
| tt_025C_1v80 | 26, +5 | 25, +4 | code 27: clk_e +1.3, clk_o +10.1 |
| ss_125C_1v71 | 11, -4 | 10, +1 | code 12: clk_e -1.3, clk_o +18.8 |
| ff_n40C_1v89 | 0, +85 | 0, +95 | code 0: clk_e +73.1, clk_o +83.0 |

clk_o samples 9 to 20 ps later in its eye than clk_e at tt and ss (the duty error of the table of
delays, and the data eye's own), so one byte-wide code puts the two slicers a code apart at most.

At ss and tt a code puts each slicer within a few ps of mid-eye. At ff no code does: the strobe path's
fixed delay there (the path at code 0) already lands the slicers 85 ps (clk_e) and 95 ps (clk_o) past
mid-eye of the earlier eye with the byte's load, and code 31 is 248 ps later, about 170 ps short of the
next eye's middle.

## The code the training should find

The training is held to the exhaustive sweep's centre on the model ("CELSI logic: register bus,
training, receive crossing, latency", section "Training"; celsi/training.py): the middle of the
longest run of delay codes at which the bits' zero-error Vref runs are longest.
At every corner the eye at the slicer is taller than the Vref DAC's span, so every Vref code passes
there and that run of delay codes is the time over which the eye is open at both of the DAC's
extreme levels. Replaying a lane's pad waveform into
rx_preamp with vref at the DAC's code 0 and code 63 levels (VTT -+ 139 mV at tt, 128 mV at ss) gives
that window at the slicer's input: from 163 ps before to 186 ps after the 0 V eye's middle at tt, from
131 ps before to 167 ps after at ss and from 179 ps before to 201 ps after at ff (DAC levels VTT -+
150 mV). Where the trim's range cuts that window, its middle moves by half the cut. With each
slicer's offset at every code as in the table above (the full load):

| Corner | codes open at both DAC levels, both slicers | centre code | clk_e offset there (ps) | clk_o offset there (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 13 .. 31 (cut at code 31) | 22 | -44 | -34 |
| ss_125C_1v71 | 4 .. 19 (the whole window) | 11.5 | +5 | +28 |
| ff_n40C_1v89 | 0 .. 13 (cut at code 0), and 30 .. 31 | 6.5 | +134 | +142 |

The estimated trained code lies between 3 and 28 at every corner (22, 11.5 and 6.5).

These are estimates from transistor waveforms, not the model's own eye map, which the training
computes; they say that the row sample_offset (50 ps) is met at tt and ss, barely at tt, and missed
by about 90 ps at ff with this strobe path.
Why, and what was tried, is in "Row sample_offset: three attempts, and the design that meets it".

## The codes the lane runs with

The lane bench no longer runs on fixed codes: at each corner it trains the logic on the link model first
and runs the transistor lane on the strobe delay code and the Vref codes found (celsi/lane.py). The
blocks bench's runs of `signoff sim signoff/celsi.toml blocks --corner CORNER` (schematic, this strobe
path) trained codes 21 (tt_025C_1v80, sweep centre 21), 9 (ss_125C_1v71, centre 9.5) and 5 (ff_n40C_1v89,
centre 5.5), against the codes nearest mid-eye in the table above (tt 25 or 26, ss 10 or 11, ff 0). The
lane table of the README gives the sampling offsets that the transistor lane measured on the trained
codes at each corner, from the run that it names.
