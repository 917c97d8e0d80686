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
are `python3 -m celsi.lane --standins --transistors all --corner CORNER` (every block as transistors,
the corner header as signoff writes it), made to predict the sign-off run. The first-cut lane at the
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
all --bits 1 --trim 5 --vref 31 --words 20`): 400 s of ngspice CPU with the former des8, 356 s with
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
