# Where the lane's ngspice time and memory go

The lane deck (benches/lane.spice) holds every block as kit devices. The SKY130 models that signoff's
corner header loads ($PDK_ROOT/sky130A/libs.tech/combined) define each MOSFET as a subcircuit that holds
its own set of binned model cards, and each sky130_fd_pr__res_high_po as a subcircuit of two resistors
with their own models and two parasitic capacitor subcircuits. Every instance is therefore expanded with
its own models. These runs, one ngspice 45 thread each, on the typical corner's header, measured what
that costs (`rusage all` in the control block; the decks were copies of the lane's run folder, cut down
as each line says, and are not kept).

## Expansion and memory against the instance count

| Deck | Instances | Subcircuit and parameter expansion (s) | Netlist parsing (s) | Peak memory (MB) |
|---|---|---|---|---|
| 200 sky130_fd_pr__nfet_01v8, one size, each with a resistor load | 200 MOSFETs | 0.59 | 0.17 | 176 |
| the same, 800 | 800 MOSFETs | 2.75 | 0.80 | 632 |
| the same, 1600 | 1600 MOSFETs | 8.70 | 3.28 | 1239 |
| one vref_dac6 (first cut: 419 unit resistors, 296 MOSFETs) | 715 | 1.45 | 0.43 | 262 |
| eight vref_dac6 (first cut) | 5720 | 32.6 | 16.7 | 1896 |
| the whole lane, first-cut cells | 10 074 MOSFETs, 3 473 res_high_po | 321 | 131 | 6216 |

A MOSFET costs about 0.75 MB, and the expansion grows faster than the count (about as its 1.6th power
here): the first-cut lane spent 7.5 minutes before its first time point.

## The transient

A one-bit part of the lane (data bit 0 with its neighbours, and the strobe path; 1 881 instances), 10 ns:

| Setting | Accepted / rejected time points | Analysis time (s) | of which device evaluation (s) |
|---|---|---|---|
| default solver, tmax 20 ps | 861 / 86 | 60.2 | 36.4 |
| `.option klu`, tmax 20 ps | 861 / 86 | 35.6 | 27.3 |
| klu, `bypass=1` | 861 / 85 | 33.8 | 24.3 |
| klu, tmax 50 ps | 760 / 115 | 40.6 | 30.8 |
| klu, no tmax (ngspice then takes tstep, 5 ps) | 2242 / 0 | 64.3 | 48.0 |

KLU gives the same time points in 60 % of the time, so the lane deck sets it; tmax stays at 20 ps.
Device evaluation dominates, in proportion to the number of MOSFETs, static ones too (the DACs' switches
and decoders are evaluated at every time point though their code never changes).

## What follows for the cells

The first-cut lane had about 1 250 MOSFETs a data bit, of which the kit flip-flops of ser_retime and
des8 (31 sky130_fd_sc_hd__dfxtp_1 of 24 transistors) made 744 and vref_dac6 296, with 419 resistors.
Those blocks were cut down: the project's own 11-transistor flip-flop, cells/dff_tspc.spice, in both
registers, and a DAC of 67 resistors and 160 MOSFETs (their headers give the counts before and after).
The lane went from 10 074 MOSFETs and 3 473 res_high_po to about 5 400 and 657.

| Whole lane, 22 words, KLU | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| ngspice CPU (s) | 1419 | 1238 | 1559 |
| CPU seconds per simulated data bit (1408 bits) | 1.01 | 0.88 | 1.11 |
| peak memory (GB) | 4.1 | 4.1 | 4.1 |

The typical corner's run is `signoff sim signoff/celsi.toml lane --corner tt_025C_1v80`; the other two
are design runs of the lane command with every block as transistors on the corner header as signoff
writes it (today `python3 -m celsi.lane --standins --transistors all --trim CODE --vref VREF --header
HEADER --out FOLDER`, HEADER the header.spice of a `signoff sim` run of a command bench at the corner),
made to predict the sign-off run. The first-cut lane at the
typical corner, with the default solver and 24 words, had not finished after signoff's 100-minute
limit. Three corners now run side by side in about 12 GB; the fast corner's is the longest, about half
an hour with its expansion.

## Since: the static flip-flop of des8, des_div and the trained lane

des8 is now built of the static dff_st (24 MOSFETs in place of dff_tspc's 11, and four more flip-flops
a bit for the retime of its E register), which adds about 2 100 kit MOSFETs to the eight bits; the
strobe preamp carries two rx_sa with their rx_sr as its load, and des_div replaces the eight dividers.
The lane's transient now holds about 5.9 GB and takes 1 500 .. 2 200 s of one ngspice thread (1.06 ..
1.53 CPU s a simulated bit over two runs of each corner; the README's lane table gives each corner's figure from the run it names),
after about 2 to 3 minutes of block runs and training on the model at the corner.

## Since: a leaner des8, a shorter run, and counts in place of seconds

CPU seconds depend on what else the machine runs: the same fast-corner lane took 2157 s in one
clean-clone CI run and 2538 s beside other runs. The lane now also prints the transient's own counts
(`timepoints_accepted`, `timepoints_rejected`, `transient_iterations`, from ngspice's `rusage`), which
do not.

- des8's flip-flops (cells/dff_ms.spice, 16 MOSFETs) take their two clock phases from des8's own
  phase buffers, shared by each register, in place of each flip-flop's two clock inverters and its
  input and output inverters: des8 went from 498 to 362 MOSFETs, the lane from about 7 700 to about
  6 600, and its transient from 5.9 to 5.1 GB.
- The run is 19 words a bit in place of 22 (77 ns in place of 89): the settling time is 9 ns, because
  the second word clock (about 10.1 ns) is the first whose word holds sent bits only; 16 words of each
  bit are compared after the aligning one (1024 bits; the row asks 1016).

Measured side by side, under the same load (one data bit with its neighbours and the whole strobe
path, every block transistors, ff_n40C_1v89, 20 words, `python3 -m celsi.lane --standins --transistors
all --bits 1 --trim 5 --vref 31 --words 20 --header HEADER`, HEADER the fast corner's header.spice of a
`signoff sim` run): 400 s of ngspice CPU with the former des8, 356 s with
this one (11 % less; the one-bit deck has proportionally more strobe path than the lane). The whole
lane at the three corners (`signoff sim signoff/celsi.toml lane --corner C`, the three side by side with
other runs on the 8 cores): 2047 / 1791 / 2228 s (tt / ss / ff) for 1216 simulated bits.

In the clean-clone `.ci/run` of commit 58c0064 (`signoff run -j 6`, the README's tables) the three lanes
took 2034 / 1739 / 2244 s of ngspice CPU (tt / ss / ff) for 1216 simulated bits, 6964 / 6482 / 7191
accepted time points and 33 724 / 28 628 / 38 050 Newton iterations, after 223 / 196 / 298 s of block runs
and training. The whole CI run took 52 minutes (spec 43, faults 9), the same as the run before these
changes (which simulated 1408 bits a lane on the former des8): the lanes' CPU seconds a bit were 16 to 20 %
higher on this machine in this run, so the run's length is set by the fast corner's lane, about
40 minutes with its block runs, and the CI stays over 40 minutes until a lane costs less than about
25 minutes of a core here. The counts above are the figures to compare from run to run.

## Since: the lane in two parts side by side

One thread a run, and a whole-lane deck that holds 5 GB for its ~6 600 kit MOSFETs, set the CI's
length: the fast corner's lane was one thread for about 37 minutes after its block runs, and a lane
cut in time (two runs of half the words each, side by side) would have held 5 GB a run, 30 GB for
the three corners in the machine's 24 GB. The data bits of the byte meet only on a few nets: the strobe
clocks clk_e and clk_o, the word clock wclk, the preamps' bias nbias, and the bench's clk250 and four
phases (the supplies are the bench's ideal sources, and each line's crosstalk comes from its own two
bench neighbours). So the lane now runs as two parts, one ngspice thread each, side by side
(celsi.lane.PARTS): data bits 0..3 with the whole strobe path, and bits 4..7 with the whole strobe
path. In each part, every bit of the other part is replaced by benches/loads/bit_loads.spice, what a
bit hangs on those nets, of the same kit devices: its whole rx_fe (the slicers' clock inputs and the
preamp's tail on nbias, its pad at vtt and its vref 50 mV below it, as in the model's strobe runs),
des8's strobe phase buffers with the flip-flops' clock gates lumped behind them (des8_clocks), des8's
word-clock stage likewise (des8_wclk) and ser8's clock inputs (ser8_clocks). Each part is about
3 830 MOSFETs and holds 2.95 GB. The energy adds both parts' data-bit blocks' ammeters (the 0 V sources
in each block's branch of the one vdd and vtt; benches/lane.spice, "supplies") sample by sample and the
first part's shared blocks' ammeters (the strobe path, the bias, the word clock) once. (Before the power
by block, the data bits drew from vdd and vtt and the shared blocks from vdd_s and vtt_s, and the sum was
taken of those sources in the same way.)

The pin loads of the replicas, against the real cells (tt_025C_1v80, schematic; each file's header has
the deck and the figures): des8_wclk and des8_clocks within 0.03 % of des8's pins on every edge; ser8's
clock inputs 4 to 31 % high (rise and fall together: clk250 +10 %, ph0 +10 %, ph90 +10 %, ph180 +19 %,
ph270 +16 %), because the lumped gates see a full channel where ser_mux4's stacked NAND3 nfets see
little; behind the bench's 50 ohm that is about a picosecond on the phases' edges (below).

Check of the parts against the whole deck: one run of each, side by side on this machine, tt_025C_1v80,
schematic cells of signoff's netlist (commit 58c0064's cells), the CI run's trained codes (strobe 21,
Vref 31 on every bit), 19 words (1216 bits simulated, 1024 compared); build/split/check.py and
build/split/whole.py, run-folder scripts that are not kept. Figures of the parts against the whole:

| Figure | two parts | whole deck | largest per-bit difference |
|---|---|---|---|
| bit errors / bits compared | 0 / 1024 | 0 / 1024 | 0 |
| pad eye height, worst bit (mV) | 420.853 | 420.868 | 0.038 |
| pad eye width, worst bit (UI) | 0.94 | 0.94 | 0.01 (the eye's step) |
| latency, worst (ns) | 0.7859 | 0.7858 | 0.0018 |
| sample offset, worst (ps) | 56.83 | 57.66 | 2.2 |
| slicer-input eye height (mV, about 1 400) | | | 18.6 (1.3 %) |
| energy (pJ/bit) | 3.17481 | 3.17476 | |
| ngspice CPU (s) | 2191 (1095 a part) | 1953 | |
| wall time of the transient (s) | 1108 | 1958 | |

Against the whole deck, the parts' phases cross 0.5 (rising) and 1.0 ps (falling) later, clk_e, clk_o
and the strobe pad 0.9 to 1.3 ps later on average (at most 3.3 ps on one edge) and wclk 0.5 to 1.0 ps
later: the ser8 replicas' extra gate charge on the 50 ohm phase nets, which the data and the strobe
inherit alike. The whole-deck run with the strobe path on its own supplies gave the CI run's figures
(58c0064, tt) to the last digit. `python3 -m celsi.lane --standins --transistors all --whole ...`
still runs one whole deck while designing.

The bench itself, `signoff sim signoff/celsi.toml lane --corner tt_025C_1v80` (block runs, model,
training on it, then the two parts on the trained codes, strobe 21 and Vref 31 again): 200 s of block
runs and training, then 1049 s of the two parts side by side (2083 s of ngspice CPU, 6929 and 6898
accepted time points, 33 569 and 33 530 Newton iterations), 21 minutes in all; its lane figures equal
the check's parts to the last digit.

The clean-clone `.ci/run` of commit 7662383 (empty HOME, this machine's 8 cores, `signoff run -j 6`):
36 minutes in all, 2170 s (the spec check 1674 s, the three faults 463 s, all caught). The lanes' block
runs and training took 275 / 264 / 317 s (tt / ss / ff), three runs at a time at first; then the two
parts side by side 1198 / 1076 / 1351 s of wall time, 2260 / 2002 / 2572 s of ngspice CPU for both parts
(6929 / 6581 / 7194 accepted time points, 33 569 / 29 304 / 38 135 Newton iterations in the part with
more): the fast corner's lane, 28 minutes with its block runs, set the spec check's length. The blocks
benches' runs went one at a time beside the parts (448 / 419 / 538 s of block runs, as the machine had
less than 9 GB free); the machine's memory in use peaked at 20.1 GB of 24 (a poll every 10 s). In the
faults' round the model-row fault's blocks runs went three at a time.

A second clean-clone `.ci/run`, of commit 55d8278 (the same lane, benches and codes), gave every figure
of the first to the last digit and took 2263 s (spec 1744 s, faults 487 s): the parts 1286 / 1121 / 1420 s
of wall time and 2415 / 2096 / 2684 s of CPU, 4 to 7 % more than in the first run on the same counts of
time points and iterations. The margin under 40 minutes is therefore about 2 to 4 minutes on this machine.
