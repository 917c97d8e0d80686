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

## Since: the spare, lane 8

The deck has a ninth lane, the spare (benches/lane.spice, section "data bit 8": the same tx_bit,
chan_3mm, rx_bit, pads and terminations, between its own neighbours a8, b8), and the lane runs its nine
lanes in two parts side by side: lanes 0..3, and lanes 4..7 with the spare beside lane 7
(celsi.lane.PARTS). The spare takes vdd and vtt through two ammeters of its own, Vispare (its VDD blocks)
and Vittspare (its termination): a block of its own in the power by block (power_spare_vdd_mw,
power_spare_vtt_mw, their sum power_spare_mw), counted in power_vdd_mw and power_vtt_mw, which then hold
the nine lanes; power_ser_mw ... power_des_mw hold the eight data lanes. energy_pj_per_bit leaves the
spare's two currents out (the eight data bits over 16 Gb/s, as before it; the strobe path, bias and word
clock now carry nine lanes' loads), energy_with_spare_pj_per_bit counts them over the same 16 Gb/s, and
power_vdd_mw plus power_vtt_mw equal the latter times 16 Gb/s. (The spare's blocks through the data
lanes' ammeters, each kind behind one of its own, lost the parts' DC operating point:
docs/failures/lane-spare-ammeters-dc-op.md.)

The design run of the whole lane with the spare, every block transistors, tt_025C_1v80 (`python3 -m
celsi.lane --standins --transistors all --trim 15 --setting 0 --vref 31 --header
build/signoff/celsi.sim.lane/spec/lane/tt_025C_1v80/header.spice --out build/h3/lane_tt`: the header of a
`signoff sim signoff/celsi.toml lane --corner tt_025C_1v80` run, the codes its training found; schematic
cells, rx_fe's schematic among them, as --transistors takes them; 20 words), on the deck of the first
arrangement (the spare's six ammeters in series behind the data lanes', the failure note's), beside other
runs on the machine's 8 cores (load 5 to 8):

| Figure | lanes 0..7 (the rows) | the spare, lane 8 |
|---|---|---|
| PRBS7 errors / bits compared | 0 / 1088 | 0 / 136 |
| pad eye height (mV), worst lane | 420.835 | 420.909 |
| pad eye width (UI), worst lane | 0.94 | 0.94 |
| latency (ns), worst lane | 0.736 | 0.736 |
| clock's sample offset (ps), worst lane and slicer | 57.2 | |
| energy (pJ/bit, over 16 Gb/s) | 3.466 without the spare | 3.784 with it |
| the spare's own power (mW) | | 6.70 (VDD 4.92: driver 2.64, rx_fe 1.00, des8 0.72, ser8 0.43, DAC 0.13; VTT 1.78) |

The nine lanes' VDD blocks together drew 44.33 mW, 4.93 mW a lane, the spare's own 4.92.

| Part | lanes | ngspice wall (s) | accepted / rejected time points | Newton iterations | peak memory (GB) |
|---|---|---|---|---|---|
| part0 | 0..3 (the spare as its loads) | 645 | 7615 / 879 | 37 717 | 3.15 |
| part1 | 4..8 | 1057 | 7769 / 937 | 52 365 | 3.66 |

Both parts took 1695 s of ngspice CPU for 1440 simulated bits (1.18 s a bit); the peak memory is each
ngspice process's VmHWM, read every 5 s. The part of five lanes sets the lane's length: 1057 s against the
645 of the part of four, 39 % more Newton iterations on 2 % more time points. No other split of nine lanes
into two parts has fewer than five in one; the one tried, lanes 0..3 with the spare and 4..7, lost its DC
operating point (the failure note).

The bench itself with the spare on its two ammeters (the deck as it is), `signoff sim signoff/celsi.toml
lane --corner tt_025C_1v80 --out build/signoff/h3_lane_tt` (CELSI_LANE_BLOCK_WORKERS=2,
CELSI_BLOCK_IDLE_WORKERS=0; signoff's netlist, rx_fe extracted; the byte logic with its spare trained
on the nine-lane model: strobe 15, setting 0, Vref 31 on all nine lanes, 3014 word clocks), beside other
runs on the machine (a flow run, logic benches): every row met, prbs_spare among them.

| Figure | lanes 0..7 (the rows) | the spare, lane 8 |
|---|---|---|
| PRBS7 errors / bits compared | 0 / 1088 | 0 / 136 |
| pad eye height (mV), worst lane | 420.623 | 420.691 |
| pad eye width (UI), worst lane | 0.94 | 0.94 |
| latency (ns), worst lane | 0.870 | 0.869 |
| sample offset (ps), worst lane and slicer (the clock's) | 28.5 (47.5) | (47.5, slicer E) |
| energy (pJ/bit, over 16 Gb/s) | 3.707 without the spare | 4.045 with it |
| the spare's own power (mW) | | 7.01 (VDD 5.23, VTT 1.78) |
| model eye height / width error (%) | 0.14 / 1.06 | |

The data lanes' blocks drew what they drew before the spare (ser8 3.428 mW, sstl_drv 21.175, DACs
1.079, rx_fe 10.442, des8 5.752; the run of the eight lanes alone: 3.426, 21.168, 1.079, 10.451, 5.750);
clk_buf, which drives nine lanes' slicers, 3.877 mW in place of 3.634. The spare's VDD, 5.230 mW, is
within 0.1 % of the data lanes' 41.877 mW over eight (5.235).

| Part | lanes | ngspice wall (s) | accepted / rejected time points | Newton iterations | peak memory (GB) |
|---|---|---|---|---|---|
| part0 | 0..3 (the spare as its loads) | 694 | 7346 / 837 | 35 276 | 3.40 |
| part1 | 4..8 | 800 | 7376 / 838 | 35 478 | 3.91 |

248 s of block runs and training, then the parts side by side, 1492 s of ngspice CPU for 1440 simulated
bits (1.04 s a bit); 17.5 minutes in all. The eight lanes' run before the spare: 7332 and 7321 accepted
time points, 35 163 and 35 111 iterations. The part of five lanes now takes 1 % more iterations than the
parts of four did (the spare's six ammeters in series had taken 39 % more, in the design run above). Three
corners' lanes side by side in CI hold 3 x (3.40 + 3.91) = 21.9 GB of the machine's 24, against 19.8 GB
for the parts of eight lanes: the blocks benches' runs beside them have less room than before.

## The repaired byte: make lane-repair

`make lane-repair` (python3 -m celsi.lane_repair, a design run) makes the lane's block runs at
tt_025C_1v80 on a signoff sim run's header and netlist, fits the model, trains the byte logic with its
spare (celsi_logic at BITS = 9) on the nine-lane model with lane LANE_REPAIR_DEAD (3) dead as "open", and
runs the transistor lane on the codes found with that lane's far-end microbump open (the deck written by
the bench from benches/lane.spice: the channel's far end on rx3_open, the receiver's pad rx3 on its
termination alone) and the streams as the steering sends them through map 3 (lanes 0..2 their own
generators', lane 3 the unused lane's, generator 8's, lanes 4..8 generators 3..7's). Lane 3: a data lane
whose map moves five data bits (3..7), the spare among their lanes, and whose neighbours on both sides
are in its own part.

Its run, `make lane-repair LANE_REPAIR_SIM=build/signoff/h3_lane_tt/spec/lane/tt_025C_1v80` (the header and
netlist of the lane's sign-off run above: signoff's netlist, rx_fe extracted), tt_025C_1v80,
transistors:

| Figure | |
|---|---|
| training | map 3, repaired, no repair error, spare not dead; 3097 word clocks; strobe 15, setting 0; Vref 31 on lanes 0..2 and 4..8, 32 on the dead lane 3 |
| PRBS7 on the eight data bits through the map (data bit i on lane i, i < 3; on lane i + 1, i >= 3) | 0 errors of 1088 bits |
| the dead lane 3 against the stream it was sent (generator 8's) | 69 errors of 136 bits: it decided 0 on every bit (0 % ones), and the 69 were the ones of the stream |
| pad eye height (mV) / width (UI), worst of the eight data bits' lanes | 420.62 / 0.94 |
| latency (ns), worst / sample offset (ps): the effective instant's (the clock's) | 0.870 / 28.5 (47.8) |
| energy (pJ/bit): every lane's blocks, the dead lane's receiver among them, over 16 Gb/s | 3.954 (energy_with_spare_pj_per_bit, equal: the spare carries data bit 7) |
| the spare's own power (mW), carrying data bit 7 | 7.01 (VDD 5.24, VTT 1.78) |

The dead lane's receiver sees VTT (its pad on its termination alone) against its Vref at code 32 (not
measured: the lane is not read but for its words); its slicers decide a constant 0; its driver's line ends open, so the drivers of lanes 0..7 (power_drv_mw)
drew 20.11 mW in place of the lane run's 21.18. Times: 229 s of block runs and training, the parts 687 and 754 s
(7744 / 1065 and 7367 / 827 accepted / rejected time points, 37 650 and 35 416 iterations; the part with
the dead lane took 5 % more time points), 1441 s of ngspice CPU; 16.5 minutes in all; the parts' peak
memory 3.40 and 3.91 GB.

## The lane with its spare at the three corners

`signoff sim signoff/celsi.toml lane --corner C --out build/signoff/h3_lane_C` (CELSI_LANE_BLOCK_WORKERS=2,
CELSI_BLOCK_IDLE_WORKERS=0; signoff's netlist, rx_fe extracted; transistors), one after the other beside
other runs on the machine (the part with the spare's DC operating point: true gmin stepping at ff, no stepping
at ss, dynamic gmin stepping at tt):

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| trained strobe code, setting; Vref (nine lanes); word clocks | 15, 0; 31; 3014 | 15, 1; 31; 3446 | 15, 2; 31; 3488 |
| PRBS7 errors / bits, data lanes 0..7 | 0 / 1088 | 0 / 1024 | 0 / 1088 |
| PRBS7 errors / bits, the spare (spare_bit_errors) | 0 / 136 | 0 / 128 | 0 / 136 |
| pad eye height (mV) / width (UI), worst data lane | 420.62 / 0.94 | 386.14 / 0.94 | 446.52 / 0.93 |
| the spare's pad eye height (mV) / width (UI) | 420.69 / 0.94 | 386.26 / 0.94 | 446.59 / 0.93 |
| latency (ns), worst data lane; the spare's | 0.870; 0.869 | 1.061; 1.060 | 0.749; 0.749 |
| sample offset (ps), effective instant (the clock's) | 28.46 (47.46) | 49.77 (59.34) | 35.18 (26.48) |
| energy (pJ/bit): without the spare / with it | 3.707 / 4.045 | 3.189 / 3.477 | 4.494 / 4.898 |
| the spare's own power (mW): VDD, VTT | 5.23, 1.78 | 4.44, 1.30 | 6.24, 2.40 |
| model eye height / width error (%) | 0.14 / 1.06 | 0.63 / 1.06 | 0.08 / 2.15 |
| parts' wall (s); Newton iterations (part1) | 694, 800; 35 478 | 565, 666; 30 823 | 915, 1062; 41 286 |
| block runs and training (s); the whole run (min) | 248; 17.5 | 226; 14.9 | 392; 24.3 |
| parts' peak memory (GB) | 3.40, 3.91 | 3.40, 3.91 | 3.40, 3.91 |

The sample offset at the effective instant grew with the spare: 24.12 to 28.46 ps at tt, 44.81 to 49.77 ps
at ss, 31.34 to 35.18 ps at ff (the README's run of the eight lanes), 0.23 ps under the row's 50 ps at ss. clk_buf now drives a ninth
rx_fe and des8 on clk_e and clk_o (its power 3.634 to 3.877 mW at tt), which delays the slicers' clocks by
about 4.5 ps at tt and 5 ps at ss; the model's strobe block run (benches/model/stb_net.spice) loads clk_buf
with eight rx_fe and eight des8 clock inputs, so the model's strobe timing, on which the training chose
code 15 at both corners as before the spare, leaves the ninth lane's load out.
In the run of `.ci/run` on a clean clone of 17b1f44 (des_div rebuilt on clk_e's fall, docs/failures/des_div-word-clock-on-the-next-edge.md),
the model trained code 14 at ss_125C_1v71 and the lane's sample offset there was 35.79 ps (28.41 ps at tt,
35.30 ps at ff); in that of e1b6cd9 (stb_trim's short chain resized,
docs/failures/stb_trim-short-chain-slow-corner.md) it trained code 14 again there and the offset was 32.86
ps (34.73 ps at tt on code 16, 34.26 ps at ff); in that of dca294e (the training's DAC-end test,
docs/failures/training-dac-end-cut-unflagged.md) the model trained code 15 at tt, and the offsets are
22.91, 32.86 and 34.26 ps (the README's lane table).
