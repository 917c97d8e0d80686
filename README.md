# CELSI: a byte lane across a silicon interposer, SKY130

CELSI is hard IP for a logic die that reads and writes stacked memory across a silicon interposer: one
low-latency, single-ended byte lane of eight data bits and one forwarded strobe at 2 Gb/s per pin (and
CELSI16, two such bytes, each with a ninth, spare data lane and lane repair: "CELSI16: the 16-bit lane
with lane repair" below), on
SKY130 at 1.8 V +-5% from -40 to 125 C. Each pin carries SSTL_2-style signalling at 1.8 V: a push-pull
driver behind a 300 ohm series resistor, 100 ohm termination to VTT = VDD/2 at the far end, and a
differential-pair receiver against a per-bit Vref from a 6-bit DAC. StrongARM slicers clocked at half
rate by the strobe take each bit; the strobe crosses a replica of the data path (the same serialiser
mux, driver, pads, channel, termination and preamp), in place of a DLL, and is placed at mid-eye by a
5-bit trim. The lane trains itself: SystemVerilog logic centres the strobe and searches each bit's Vref
on a bit-by-bit link model that the bench fits to transistor block runs at each corner, and the
transistor lane then runs PRBS7 on the codes that the logic found. The transistor lane simulates one byte
with its spare lane; the 16-bit lane runs on the model and in the logic.

## Block diagram

```
 logic (rtl/, 125 MHz words of 16 bits a data bit; 16:8 and 8:16 stages on clk250)
   │ d0..d7 @250M                                                                   dout0..7, wclk ▲
 data lane i (x9: data bits 0..7 and the spare, lane 8; the repair's steering in the logic)         │
 d0..d7 ─► ser8 ─► sstl_drv ─► ubump_pad ══ chan_3mm ══ ubump_pad ─┬─► rx_fe ─► q_e q_o ─► des8 ──┘
 clk250, ph0..ph270 ┘                 two bench neighbours ┘  rx_term ┘  ▲ vref      ▲ clk_e clk_o ▲ wclk
                                                               vref_dac6 ◄ Vref code (6 bits a bit)  │
 strobe (x1): a replica of the data path                                                         des_div ◄ rst
 1 0 1 0 ─► ser_mux4 ─► sstl_drv ─► ubump_pad ══ chan_3mm ══ ubump_pad ─┬─► rx_fe ─► pre_p pre_n ─► stb_buf ─► stb_trim ─► clk_buf ─► clk_e clk_o
                                                             rx_term ┘  (drawn; slicers: dummies)              ▲ delay code (5 bits, byte-wide)
```

The blocks, and the logic beside them, are described in "The blocks" below.

## Results

The specification's rows at each of its corners, and the lane's and the blocks bench's own figures, from
one run of `.ci/run` on a clean clone of commit 6cac740 (signoff/celsi.toml: SIGNOFF OPEN, all that failed
is on signoff/pending; signoff/rx_fe.toml: SIGNOFF PASS, its table under "The drawn receiver front end"
below; only SIGNOFF PASS is signed off). signoff/pending holds one row unmet, logic_bench (after four
recorded attempts on the rebuilt training sequencer, docs/attempts/logic_bench.md: 15 of its 196 runs
miss, each listed with its cause in tests/cases/logic_misses.txt; and a band of offsets just beyond each
end of the Vref DAC's range that ends unflagged, up to 11 / 7 / 15 mV beyond it at tt / ss / ff in design
runs, after five recorded attempts, docs/attempts/dac_end_band.md), one row missed that no bench of the run
measures, trim_lost_codes (the strobe trim's codes that lose the clock, at every setting: "not measured"
below, the run's status, since no bench prints its figure; design runs of the trim bench's deck at every
setting on the present cell, `make trim-settings` with the figures in cells/stb_trim.spice, find setting 2
losing its codes 19 .. 31 and setting 3 its codes 13 .. 31 at ss_125C_1v71, 32 codes, and setting 3 its
code 31 at tt_025C_1v80, against the row's 0; settings 0 and 1 keep every code at the three corners), and
two parts of the 16-bit lane not built: celsi16_logic through the flow in CI (CI's flow takes the byte
logic with its spare) and the byte's clock and bias loads of nine lanes in the benches that stand in for
them. The 16-bit lane's rows (prbs_spare at every corner, repair, repair_flagged, training_time_16) are
met: "CELSI16: the 16-bit lane with lane repair" below. The power by block is in docs/datasheet.md, "Power
and energy" ("What the lane does" below). The last eight rows, des_*, are the project's own
(signoff/celsi.toml), not the specification's: the words that des8 gives the logic and the window of its
word register, from the des bench at each corner and at the slow corner at -40 C ("The blocks" below).
Transistor figures are of schematics of kit devices, except each data bit's receiver front end, rx_fe,
which is drawn and simulated extracted (capacitance) in every lane and block run: the lane's netlist at
each corner holds rx_fe as Magic's flat extraction, 208 capacitors beside its devices. signoff's status
column says "on the schematic" for the lane's configuration, whose other blocks are schematics; it says
"met" for the drawn block's own. Model figures are the link model's. The flow rows' figures (marked
"(flow)") are of the logic's netlist placed and routed by the stock OpenROAD flow, timed with parasitics
that OpenRCX extracted from that route. The tables are written by `python3 -m celsi.datasheet
build/signoff/celsi README.md --drawn build/signoff/rx_fe` from that run's own tables and command logs,
never typed; how the run was made, and what the figures are, follows the tables.

<!-- results: begin -->
<!-- written by python3 -m celsi.datasheet from the run of signoff run signoff/celsi.toml at commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c -->
| Row (the specification's) | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status (the run's verdict: SIGNOFF OPEN) |
|---|---|---|---|---|---|
| prbs_tt: PRBS7 bit errors at 2 Gb/s, all eight data bits, typical corner (transistors) | <= 0 bits | 0 |  |  | met on the schematic |
| prbs_bits_tt: data bits compared with those sent, typical corner (transistors) | >= 1016 bits | 1088 |  |  | met on the schematic |
| prbs: PRBS7 bit errors at 2 Gb/s, all eight data bits, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic |
| prbs_bits: data bits compared with those sent, every corner (transistors) | >= 1016 bits | 1088 | 1024 | 1088 | met on the schematic |
| eye_height: eye height at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 200 mV |  | 386.1 |  | met on the schematic |
| eye_width: eye width at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 0.65 UI |  | 0.94 |  | met on the schematic |
| eye_width_stretch: eye width at the receiver pad, stretch goal, slow corner (transistors) | >= 0.75 UI |  | 0.94 |  | met on the schematic (stretch) |
| latency: serialiser's last clock edge to the slicer decision, worst bit, slow corner (transistors) | <= 1.5 ns |  | 1.044 |  | met on the schematic |
| sample_offset: each slicer's sampling instant, on the strobe trim code that the logic trained on the model, from the centre of the eye at its input, absolute, worst bit and slicer, every corner (transistors) | <= 50 ps | 22.91 | 32.86 | 34.26 | met on the schematic |
| energy: lane energy per data bit with VDD and VTT power and an eighth of the strobe path, typical corner (transistors) | <= 20 pJ/bit | 3.744 |  |  | met on the schematic |
| energy_stretch: lane energy per data bit, stretch goal, typical corner (transistors) | <= 12 pJ/bit | 3.744 |  |  | met on the schematic (stretch) |
| model_eye_height: model against transistors on the eye height at the receiver pad, absolute error, every corner (model and transistors) | <= 20 % | 0.205 | 0.6313 | 0.07294 | met on the schematic |
| model_eye_width: model against transistors on the eye width at the receiver pad, absolute error, every corner (model and transistors) | <= 20 % | 1.064 | 1.064 | 2.151 | met on the schematic |
| flow_violations: detailed-route DRC violations of the logic in the kit's stock OpenROAD flow (flow) | <= 0 violations | 0 |  |  | met |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing (flow) | >= 5 % | 5 |  |  | met |
| flow_word_clock: period constrained on the 125 MHz word clock (flow) | <= 8 ns | 8 |  |  | met |
| flow_fast_clock: period constrained on the 250 MHz clock of the 16:8 stage (flow) | <= 4 ns | 4 |  |  | met |
| slack_setup_slow: worst setup slack at the slow Liberty corner, 5% derate (flow) | >= 0 ns | 0.2164 |  |  | met |
| slack_hold_slow: worst hold slack at the slow Liberty corner, 5% derate (flow) | >= 0 ns | 0.2033 |  |  | met |
| slack_setup_fast: worst setup slack at the fast Liberty corner, 5% derate (flow) | >= 0 ns | 1.205 |  |  | met |
| slack_hold_fast: worst hold slack at the fast Liberty corner, 5% derate (flow) | >= 0 ns | 0.0945 |  |  | met |
| rx_offset: receiver input offset before trim, absolute, each slicer, worst of 30 mismatch samples at typical (transistors) | <= 25 mV | 12.07 |  |  | met on the schematic |
| trim_step: largest step of the 5-bit strobe delay trim, slow corner (transistors) | <= 20 ps |  | 18.93 |  | met on the schematic |
| trim_range: delay from code 0 to code 31 of the strobe delay trim, slow corner (transistors) | >= 400 ps |  | 438 |  | met on the schematic |
| trim_monotonic: codes whose delay is not above the previous code's, slow corner (transistors) | <= 0 codes |  | 0 |  | met on the schematic |
| trim_lost_codes: codes of the strobe delay trim, over every setting that its pins select, at which its output does not carry each edge of the strobe once (an edge missing or an edge added), every corner (transistors) | <= 0 codes |  |  |  | not measured |
| vref_below_vtt: Vref DAC: VTT less the output at code 0, every corner (transistors) | >= 120 mV | 139.3 | 128.6 | 149.6 | met on the schematic |
| vref_above_vtt: Vref DAC: the output at code 63 less VTT, every corner (transistors) | >= 120 mV | 139.3 | 128.4 | 149.6 | met on the schematic |
| vref_monotonic: Vref DAC: codes whose output is not above the previous code's, every corner (transistors) | <= 0 codes | 0 | 0 | 0 | met on the schematic |
| channel_loss: insertion loss of the victim line at 1 GHz, 50 ohm ports, neighbours terminated (channel model) | >= 2 dB | 2.486 |  |  | met on the schematic |
| word_latency: word-to-word latency in 125 MHz cycles, every corner (logic on the model) | <= 6 cycles | 5 | 5 | 5 | met on the schematic |
| training_time: word clocks to train all eight bits, Vref and strobe delay, every corner (logic on the model) | <= 4000 cycles | 3043 | 3403 | 3517 | met on the schematic |
| training_delay: trained strobe delay code from an exhaustive sweep's centre, absolute, every corner (logic on the model) | <= 1 steps | 1 | 0 | 0 | met on the schematic |
| training_vref: trained Vref code from an exhaustive sweep's centre, absolute, worst bit, every corner (logic on the model) | <= 1 steps | 0.5 | 0.5 | 0.5 | met on the schematic |
| logic_bench: failed checks of the logic's self-checking bench around the model, full byte width (logic on the model) | <= 0 checks | 131 |  |  | missed |
| logic_timeout: an offset beyond the DAC's range ended in a flagged time-out (logic on the model) | >= 1 cases | 14 |  |  | met |
| logic_reset: outputs of the logic that are unknown after reset, Icarus (logic) | <= 0 outputs | 0 |  |  | met |
| prbs_spare: PRBS7 bit errors at 2 Gb/s on the byte's spare data bit through pads and channel beside the eight, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic |
| repair: cases of the 16-bit lane with one dead bit (each of a byte's eight data bits and its spare in turn, dead as an open microbump) in which training does not end with that bit mapped out, the byte's bits trained and PRBS7 error-free on all sixteen data bits (logic on the model) | <= 0 cases | 0 |  |  | met |
| repair_flagged: a byte with two dead bits ended in a flagged training error, with the other byte trained (logic on the model) | >= 1 cases | 2 |  |  | met |
| training_time_16: word clocks to train the 16-bit lane, both bytes with their spares, Vref, strobe delay and repair, worst of the repair cases (logic on the model) | <= 4000 cycles | 3840 |  |  | met |
| trim_step_setting0 (the project's row, not the specification's): largest step of the strobe delay trim on setting 0 (the short chain, the training's first), slow corner (transistors) | <= 20 ps |  | 18.93 |  | met on the schematic |
| trim_range_setting0 (the project's row, not the specification's): delay from code 0 to code 31 of the strobe delay trim on setting 0, slow corner (transistors) | >= 400 ps |  | 544 |  | met on the schematic |
| trim_monotonic_setting0 (the project's row, not the specification's): codes of the strobe delay trim on setting 0 whose delay is not above the previous code's, slow corner (transistors) | <= 0 codes |  | 0 |  | met on the schematic |
| des_bit_errors (the project's row, not the specification's): bits wrong in des8's words (dout0..dout7 at mid word period) against the PRBS7 sent, one data bit in the byte, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic |
| des_bits (the project's row, not the specification's): bits compared in des8's words, every corner (transistors) | >= 80 bits | 88 | 88 | 88 | met on the schematic |
| des_word_setup (the project's row, not the specification's): des8's word-register clock after the last change of the registers that it loads, least over the words, every corner (transistors) | >= 200 ps | 447.3 | 454.3 | 434.1 | met on the schematic |
| des_word_hold (the project's row, not the specification's): the next change of the registers that des8's word register loads after its clock, least over the words, every corner (transistors) | >= 200 ps | 291.2 | 265.2 | 311.3 | met on the schematic |
| des_bit_errors_cold (the project's row, not the specification's): as des_bit_errors, at the slow corner at -40 C (transistors) | <= 0 bits |  | 0 |  | met on the schematic |
| des_bits_cold (the project's row, not the specification's): as des_bits, at the slow corner at -40 C (transistors) | >= 80 bits |  | 88 |  | met on the schematic |
| des_word_setup_cold (the project's row, not the specification's): as des_word_setup, at the slow corner at -40 C (transistors) | >= 200 ps |  | 422.2 |  | met on the schematic |
| des_word_hold_cold (the project's row, not the specification's): as des_word_hold, at the slow corner at -40 C (transistors) | >= 200 ps |  | 282.6 |  | met on the schematic |

| Lane run (transistors: schematics, each lane's receiver front end extracted; one byte, its eight data lanes and the spare, lane 8; on the trained codes; `signoff run signoff/celsi.toml`) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| data bits compared | 1088 | 1024 | 1088 |
| bit errors | 0 | 0 | 0 |
| the spare's (lane 8's) bits compared with its own PRBS7 | 136 | 128 | 136 |
| the spare's bit errors | 0 | 0 | 0 |
| strobe delay code that the logic trained on the model | 15 | 14 | 15 |
| strobe trim setting that the logic trained on the model | 0 | 1 | 2 |
| Vref code of data bit 0 trained on the model | 31 | 31 | 31 |
| Vref code of the spare, lane 8, trained on the model | 31 | 31 | 31 |
| worst sampling offset, each slicer's effective instant (its clock's 50 % point plus its lag) from the slicer-input eye's centre (ps) | 22.91 | 32.86 | 34.26 |
| worst offset of the slicers' clock 50 % point alone from that centre (ps) | 64.63 | 69.05 | 25.82 |
| slicer E's lag: its impulse sensitivity's centroid after its clock's 50 % point (ps) | 41.72 | 60.16 | 29.22 |
| slicer O's lag (ps) | 41.76 | 60.63 | 29.12 |
| pad eye height, worst bit (mV) | 420.3 | 386.1 | 446.5 |
| the model's pad eye height, worst bit (mV) | 421.2 | 388.6 | 446.9 |
| pad eye width, worst bit (UI) | 0.94 | 0.94 | 0.93 |
| the model's pad eye width, worst bit (UI) | 0.95 | 0.95 | 0.95 |
| VDD power of the byte's blocks, the nine lanes' and the strobe path's, the sum of their ammeters (mW; each block's in docs/datasheet.md, "Power and energy") | 61.07 | 52.96 | 73.2 |
| VTT power of the ten terminations, the nine lanes' and the strobe's (mW) | 4.244 | 3.158 | 5.722 |
| the spare's own power: its blocks from VDD and its termination from VTT, PRBS7 on it (mW) | 7.025 | 5.758 | 8.656 |
| energy per data bit with the spare's blocks counted, over the eight data bits' 16 Gb/s (pJ/bit) | 4.082 | 3.507 | 4.933 |
| word clocks of the training before the lane run | 3043 | 3403 | 3517 |
| data bits simulated | 1440 | 1440 | 1440 |
| ngspice CPU time of the lane, both parts (s) | 2943 | 2507 | 3843 |
| CPU seconds per simulated bit | 2.044 | 1.741 | 2.669 |
| the two parts' transient side by side, wall time (s) | 1600 | 1421 | 3011 |
| accepted time points of the part with more iterations (a count, the same on any machine) | 7367 | 6873 | 7849 |
| Newton iterations of that part | 3.53e+04 | 3.048e+04 | 4.11e+04 |
| block runs and training before the lane, wall time (s) | 530.1 | 530.4 | 587.7 |

| Blocks bench (block runs, the model fitted to them, training on it) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| trained strobe trim setting | 0 | 1 | 2 |
| trained strobe delay code | 15 | 14 | 15 |
| the exhaustive sweep's delay centre | 16 | 14 | 15 |
| training word clocks | 3043 | 3403 | 3517 |
| word-to-word latency (125 MHz cycles) | 5 | 5 | 5 |
| driver source impedance, pull-up (ohm) | 300.8 | 357.5 | 252.8 |
| driver source impedance, pull-down (ohm) | 301.3 | 364 | 248.9 |
| termination (ohm) | 99.98 | 119.1 | 83.93 |
| microbump pad capacitance (fF) | 119.8 | 138 | 102.7 |
| strobe duty error, clk_o against clk_e, worst code (ps) | 43.27 | 1265 | 48.86 |
| strobe path's delay, code 0 to 31, with its real loads (ps) | 417.2 | 591.2 | 268.1 |
| preamp input-referred noise that the model assumes (mV rms) | 0.3797 | 0.4549 | 0.3461 |
| sampling jitter that the model assumes (ps rms) | 3.101 | 4.522 | 1.977 |
| block runs' wall time (s) | 393.2 | 294 | 391.5 |
<!-- results: end -->

### How these figures were made

Every figure above comes from one run of `.ci/run` on a clean clone of commit 6cac740 (`git clone` of the
project into a new folder, ../shared beside it) with an empty HOME, in this machine's environment
otherwise, on its 8 cores, alone on the machine: 128.6 minutes in all (`make setup` and `make layout` in
under a minute, then `signoff run -j 3 signoff/celsi.toml`, the spec 99.2 minutes and the three planted
faults 29.4 more, all three caught (faults: 3 of 3 items passed), and beside it on one thread `signoff run
-j 1 signoff/rx_fe.toml`, SIGNOFF PASS, 8.8 minutes, then `make test`, 1565 passed in 10.3 minutes). The
commit after it changes documents and comments only, and the logic bench's time-out in signoff/celsi.toml
(from signoff's default 30 minutes to 60, "The whole CI" below): this README and docs/datasheet.md (`make
datasheet` from that run), docs/logic.md's wording. The lanes ran at 1.74 to 2.67 ngspice CPU seconds a simulated bit (the lane table;
1.16 to 1.77 in the run of dca294e, the same lanes: the machine ran the spec's benches 1.1 to 1.9 times
longer in this run, "The whole CI" below). The transistor figures are of schematics of kit transistors and
kit passives with junction areas, the estimated wire loads of the routes between blocks, and rx_fe
extracted. Model figures are the link model's, on parameters fitted at that corner (to block runs with
rx_fe extracted); a rate from the model is an estimate under the noise and jitter it states
(docs/model.md). Empty cells are rows whose bench is not built yet or corners a row does not name.
celsi.datasheet writes the tables only from a whole run's folder (its report.json with a whole run's
verdict, the run's commit in its file `commit`, which `make signoff` and `.ci/run` write there after the
run since signoff's report records none, and which names the run in the tables' notes and the datasheet,
spec/values.csv and spec/table.md with every locked row, and the lane's and the blocks bench's command
logs at every corner with every figure of their tables); it refuses anything less in one line and leaves
the README as it was.

![Eye at the receiver pad](docs/img/eye_tt.png) ![Channel loss](docs/img/channel_loss.png)

The plots are generated by `make plots` (celsi/plots.py, and layout/plot.py for the layout) from the run
folders of `make lane` at tt_025C_1v80, or of another run with `make plots SIM=FOLDER RUN="COMMAND at commit HASH"`; those
shown are of the `.ci/run` above (`make plots SIM=CLONE/build/signoff/celsi/spec/lane/tt_025C_1v80
RUN=".ci/run, clean clone of 890193d"`, CLONE that clone's folder, a run of the byte before its spare:
`make plots` on the run that the tables name fails, since celsi/plots.py takes a training trace of eight
lanes only and refuses the nine-lane trace, a fault of the plots left to fix; the PNGs stay those of that
earlier run, each naming it in its title; the layout's PNG by layout/plot.py in
that clone, so that its title names the clean commit): the eye from the transistor lane (rx_fe extracted, data bit 0,
the bits after the settling time), the channel's loss from the blocks bench's AC run of
channel/chan_3mm.spice in the lane's block runs, the training trace from the lane's training on the
model, and the layout from the GDS that `make layout` draws. Each names its run in its title (`make plots` names it by its command and commit, never by a folder).
The link model's bathtub and margin scan (docs/img/bathtub.png, docs/img/margin_scan.png) are drawn
by `make margins` from a blocks run at tt_025C_1v80. Nine transistor-lane points (data bit 0, rx_fe
extracted) stand beside the scan. docs/model.md, section "Margins at the trained codes: the bathtub and
the margin scan", names the runs and the noise and jitter assumed; the bathtub's rate is a model estimate.
Both are of a blocks run at commit 30a6028 (`signoff sim signoff/celsi.toml blocks --corner
tt_025C_1v80`, its title names it; the cells then had the strobe trim before its present sizes, and its
blocks bench at tt trained setting 0, delay 15, Vref 31, as the present cell and logic do (delay 15, a
step from the sweep's centre 16, where before the DAC-end test the present cell trained 16); they are not
redrawn on the present cell), with its nine lane points by `make margin-points` on that run's folder
(25 minutes on three threads).

Benchmark: the lane table gives the ngspice CPU seconds per simulated data bit of each corner's lane run
(both parts' CPU over the eight data bits' simulated bits; each part one ngspice thread), and the parts'
wall time side by side. [docs/lane-runtime.md](docs/lane-runtime.md) says where that time goes.

## Set up and run a fresh machine

The project needs these tools on PATH, which it does not install: `ngspice` (45), `signoff` (the
project's sign-off command), Icarus Verilog (`iverilog`, `vvp`; .ci/run installs Debian's package where
it is missing), Python 3.11 with pip and the klayout module (the machine's `$PYTHON_EXE` has it, and python3 finds
it too; the layout script and its tests import it), and the SKY130 kit under `$PDK_ROOT/sky130A`; signoff
brings Magic, netgen and KLayout's DRC deck for the drawn block. `make check-tools`
checks them and prints their versions; it fails naming the first one that is missing. `signoff` judges
what the project built; its last line is the verdict, and only `SIGNOFF PASS` is signed off.

    make lane     # installs the pinned Python packages, then the lane at tt_025C_1v80: block runs, the model,
                  # training on it, PRBS7 through the transistor lane on the trained codes, bits compared
    make test     # installs the pinned Python packages, then the project's tests: python3 -m pytest -q tests

`make lane` draws the receiver front end (`make layout`: layout/rx_fe.py through `$PYTHON_EXE`, the
Python that has the klayout module, into build/gds/rx_fe.gds), then runs `signoff sim signoff/celsi.toml
lane --corner tt_025C_1v80` and keeps its exit status;
it takes about 24 minutes on two cores, about 3 GB each (a run of 30a6028 on this machine, beside other
work: 6.5 minutes of block runs, 18 s of training, then 17 minutes of the parts; one on the lane code of
commit b2c46cd, schematic: 200 s of block runs and training, then the lane's two parts side by side for
1049 s, 2083 s of ngspice CPU; a run of 07071b1, with the rebuilt slicer before its output reset pfets,
took 234 s and 1083 s; these runs were of the schematic front end; the lane's block runs now go two at
a time, as many as its parts, where CELSI_LANE_BLOCK_WORKERS does not set them: 366 s of block runs and
training, then 1186 s of the parts, 2295 s of ngspice CPU, in a run of 3dfc9a4 with rx_fe extracted,
beside other work). `.ci/run` is what CI
runs on a clean clone: it installs what it uses (`make setup`), draws the layout (`make layout`), then
`signoff run -j 3 signoff/celsi.toml` (every bench at every corner it names, the 30 mismatch samples of
the offset bench, the logic's stock OpenROAD flow, the three planted faults) and beside it, on one
thread, `signoff run -j 1 signoff/rx_fe.toml` (DRC, LVS, extraction and the decide bench at three
corners, and the layout fault) and then `make test`, both configurations whole, on the locked limits as
committed (`make lock` refreshes them from ../shared/lock); it fails if a signoff run or the tests fail,
and prints the front end's lines, the tests' last lines and signoff/pending after the lane's. Its
schedule, and each bench's time in it, are in "CI: the schedule and each bench's time" below.
Other targets: `make plots` remakes docs/img (the layout PNG from the GDS too), `make lane-standins` runs
the lane deck on the behavioural stand-ins of benches/standins (never a sign-off), `make signoff` draws
the layout and runs signoff whole on both configurations (with CI's slots and thread counts, one after the
other). `make train-sweep` trains the logic on the model over 200
cases of per-bit offsets and skews ("The training sweep over 200 cases" below), `make margins` draws the
model's bathtub and margin scan, `make flow` takes the byte logic through the stock OpenROAD flow and `make flow16` celsi16_logic ("The logic
through the stock OpenROAD flow" below), `make lane-repair` runs the transistor lane with one lane's
microbump open, trained and repaired ("CELSI16" below), `make datasheet` writes the README's tables and
docs/datasheet.md from a whole run's folders, `make trim-settings` measures the strobe trim at each of its
four settings at ss_125C_1v71 (the trim bench measures settings 0 and 1, those on which the training can end there). A block deck of
benches/blocks runs alone as `python3 -m celsi.ngspice DECK --header HEADER --out FOLDER`, HEADER a
header.spice that signoff wrote at the corner: a `signoff sim` run of a command bench (blocks or lane)
leaves one in its corner's folder, spec/BENCH/CORNER/header.spice (a deck bench's holds its header inside
run.sp only); the project writes no corner header of its own. Every command (`python3 -m celsi.X`)
checks its input before it copies or simulates anything: a missing, empty, short or garbled input, a
header that is none of the locked corners, or a $SIGNOFF_VDD or $SIGNOFF_VTT that is not the corner's
is refused in one line on stderr with a non-zero exit, and `--help` prints its usage.

## CI: the schedule and each bench's time

`.ci/run` is scheduled for this machine's 8 cores and 24 GB so that no bench's time depends on what runs
beside it: every bench has a fixed number of threads, and no mix of benches that can run at once asks
for more than 8 threads or more memory than the machine has. The flow runs at the idle priority
(flow/run.sh: `chrt --idle`, SCHED_IDLE) on every core: its threads take only what the benches beside it
leave: the two other slots hold four threads at most, which leave four cores at least to the work at
the idle priority, and all eight once they have ended. The blocks bench runs four block runs more at the
idle priority beside its two (CELSI_BLOCK_IDLE_WORKERS=4; a lane's block runs take the same count), and
the logic bench two cases more beside its two (LOGIC_IDLE_JOBS=2), which share those cores with the
flow's threads. tests/test_ci.py reads the counts from .ci/run and checks them against these rules (and
that `make signoff` uses the same). Benches share no results: each makes its own runs from the sources.

| What can run at once | Threads | Memory |
|---|---|---|
| signoff/celsi.toml, `-j 3`: the lanes at the three corners first, one slot each, holding every slot until one ends (block runs two at a time, CELSI_LANE_BLOCK_WORKERS=2, and four more at the idle priority; training one thread; then the two ngspice parts, the second beside the first only while 5.5 GB are free, celsi.lane.PartAdmission) | 3 x 2 | 3 x 2.3 GB during the block runs, 3 x 4.1 + 2 x 3.6 GB during the parts (the sixth part after another has ended) |
| beside it, one thread: `signoff run -j 1 signoff/rx_fe.toml`, then `make test` (both end while the lanes still hold every slot) | 1 | 0.8 GB |
| once a lane has ended, in the three slots: at most two lanes, and, in the locked file's row order, the flow first (its rows follow the lanes': FLOW_CORES=8 at the idle priority; its steps up to the clock tree on four), then the offset samples (one thread each), the trim bench (settings 0 and 1, 32 codes each in two parts, two at a time, CELSI_TRIM_WORKERS=2), the blocks benches (their own block runs, CELSI_BLOCK_WORKERS=2, and four at the idle priority), the logic bench (LOGIC_JOBS=2, and two cases more at the idle priority, LOGIC_IDLE_JOBS=2) and the des bench's four runs (one ngspice thread each) | at most 2 + 2 + 2 without the flow; beside it 2 + 2, and the flow the rest | two lanes' parts (13.4 GB) beside the flow (under 2 GB) and a blocks bench (2 x 1.1 GB) at most; a block run more beside others starts only while 9 GB are free |
| the three planted faults after the spec, three runs at once in the three slots, each fault a signoff run of its own (-j 3 over three faults), its corners two at a time in the run below (tt and ss together, then ff): the blocks bench at its three corners (two block runs at a time, four more at the idle priority), the trim bench (four parts, two at a time), the logic bench (two cases at a time, two more at the idle priority) | at most 2 + 2 + 2 + 2 (two blocks corners, the trim, the logic: eight, in the round's first 5.5 minutes of that run), and the idle runs on the rest | at most 4 x 2.2 GB |

Each bench's wall time in the run of `.ci/run` that the results name (commit 6cac740, "How these figures
were made"), from its run folder's first and last files, minutes from the start of `signoff run -j 3
signoff/celsi.toml`, beside its time-out (signoff/celsi.toml `minutes`, signoff's default 30; the logic
bench's 30 in that run) and half that, and its wall time in the run of dca294e (the same benches, but the
logic bench's six cases fewer and the logic without the DAC-end test by width):

| Bench (its run in CI) | Start, min | End, min | Wall time, min | In the run of dca294e, min | Time-out (half), min |
|---|---|---|---|---|---|
| lane at ss_125C_1v71 | 0.0 | 32.6 | 32.6 | 22.2 | 100 (50) |
| lane at tt_025C_1v80 | 0.0 | 35.6 | 35.6 | 23.7 | 100 (50) |
| lane at ff_n40C_1v89 | 0.0 | 60.1 | 60.1 | 39.5 | 100 (50) |
| flow | 32.6 | 95.1 | 62.5 | 34.8 | 150 (75) |
| offset, its 30 samples at tt_025C_1v80 | 35.6 | 53.9 | 0.4 to 0.8 each | 0.2 to 0.4 each | 30 (15) |
| trim at ss_125C_1v71 (settings 0 and 1) | 53.9 | 70.2 | 16.3 | 8.4 | 30 (15) |
| blocks at tt_025C_1v80 | 60.1 | 67.1 | 7.1 | 3.8 | 20 (10) |
| blocks at ss_125C_1v71 | 67.1 | 72.5 | 5.3 | 3.7 | 20 (10) |
| blocks at ff_n40C_1v89 | 70.2 | 77.2 | 7.1 | 6.5 | 20 (10) |
| logic | 72.5 | 99.1 | 26.7 | 14.8 | 30 (15) |
| des at tt_025C_1v80 | 77.3 | 81.0 | 3.7 | 2.3 | 30 (15) |
| des at ss_125C_1v71 | 81.0 | 84.2 | 3.2 | 2.2 | 30 (15) |
| des at ff_n40C_1v89 | 84.2 | 90.8 | 6.6 | 4.0 | 30 (15) |
| des at ss_125C_1v71, -40 C | 90.8 | 94.8 | 4.1 | 2.5 | 30 (15) |
| the three planted faults (logic_flag_dropped 29.4, dac_end_bars_short 19.1, trim_code_pins_crossed 14.0), three runs at once | 99.2 | 128.5 | 29.4 (the round) | 12.2 | as their benches' |

Beside them, on one thread: `signoff run -j 1 signoff/rx_fe.toml` 8.8 minutes (5.8 in the run of
dca294e), then `make test` 10.3 minutes (6.6), both within the lanes' first 20 minutes.

**The whole CI took 128.6 minutes on this machine, past CI's 120** (it passed here, with no time-out of
its own; it does not hold CI's limit on this machine, still less the margin for one half as fast): the
spec 99.2 minutes, the faults' round 29.4. The same schedule took 71.7 minutes in the run of dca294e and
52.3 in that of 99f2480; in this run the machine ran every bench 1.1 to 1.9 times longer than in dca294e's
(the table; the lanes, whose benches are the same, 1.5 times, and their ngspice 1.5 times the CPU seconds
a bit), while the logic bench's work grew by its six cases (196 runs against 184). The spec's end is the
logic bench's (99.1 minutes) and the flow's (95.1), which start once the lanes, the offset samples, the
trim bench and the blocks have each taken a slot. The lane at ff_n40C_1v89 still waits for its second part
(60.1 minutes against 35.6 at tt: its part of lanes 0..3 starts only once another lane's part has ended,
celsi.lane.PartAdmission, since the three lanes' six parts, 21.9 GB, do not fit beside the rest:
docs/failures/lane-parts-out-of-memory.md), and the faults' round ends with the logic bench's fault (29.4
minutes). The lane at ff_n40C_1v89, the trim bench and the logic bench ran past half their time-outs, the
logic bench and its fault within 3.3 and 0.6 minutes of its 30: its time-out is 60 minutes from the commit
after this run (signoff/celsi.toml). The next work on the schedule is the lanes' memory (a part's 3.4 to
3.9 GB), the logic bench's runs, and the trim bench's and the flow's time
(docs/failures/ci-past-half-with-the-spare.md).

## The blocks

ser8 is ser_retime (the 8-bit word at 250 MHz into two 4-bit halves at 500 MHz, of the dynamic flip-flop
dff_tspc on the free-running transmit clocks) and ser_mux4 (a quarter-rate 4:1 mux on the four 500 MHz
phases); rx_fe is rx_preamp, two rx_sa StrongARM slicers (clk_e on the strobe's rise, clk_o on its fall)
and their rx_sr latches, biased by rx_bias. des8 is built of the static flip-flop dff_ms (its clocks stop
with the strobe), whose two clock phases come from des8's own phase buffers, one a register; des_div is
the byte's one word clock, clk_e / 4 on clk_e's falling edges (so that des8's word load falls half a
strobe period after the edge that ends a word, on a path that scales with des8's own), of the static
flip-flop with reset dff_msr, its phase set by rst from the logic. No block uses a kit standard cell; the
benches' loads of the logic's capture flip-flops are the kit's dfxtp_1, extracted. The des bench
(benches/des.spice, celsi/wordload.py) runs one data bit from its PRBS7 source through the channel,
rx_fe and des8 with the byte's real strobe clocks and wclk's whole load (nine des8 and 72 capture
flip-flops), and gives the des_* rows: the words' bit errors and the word register's window each side.
The logic (rtl/celsi_logic.sv and its modules, docs/logic.md) holds the 16:8 and 8:16 stages, a
gray-pointer crossing from wclk into clk250, per-bit word alignment (a shifter of four 2:1 stages),
PRBS7 generators and checkers (each checker locks on a clean word, then compares against a free-running
reference, so that a bit error counts once; the words checked unlocked count too, so that a dead bit never
reads 0 errors; a lock flag and a loss-of-lock count a bit; the checkers and the counts on the kit's clock
gate, running in PRBS mode and while training), a register block and the training sequencer: one point
engine that judges whole PRBS7 periods (128 bits a scan point, 512 a confirmed edge, 1024 the check of
the trained codes; a fail is never averaged away), seventeen states that read as the algorithm
(acquisition, the trim's setting and its full bits' test, the start scan and its confirmed edges, the
DAC-end test by height, the window sweep, the DAC-end test by width, the delay window's confirmed ends, the
centre scan and its edges, the cut test, the check, the word alignment), a strobe clock lost at a trim code
survived by restarting the receiver, every phase bounded in word clocks and every ending right or flagged
but one: a bit whose offset lies beyond the Vref DAC's range is flagged where it passes nowhere, and where
its eye reaches into the DAC's span where a DAC-end test finds its centre beyond the DAC's end, which
design runs find from a few mV beyond that end (up to 15 mV at ff_n40C_1v89), not where the trim's end
cuts the eye at the DAC's end codes; in that band it trains unflagged at the middle of its cut window
(docs/logic.md, "An offset beyond the DAC's range"). It has a dead-bit register (docs/logic.md,
"Training"). With the spare
(celsi_logic at BITS = 9, as celsi16_logic builds each byte) it holds nine lanes, the repair's
shift-by-one steering on both sides and two states more, the repair's decision and its retest
(docs/logic.md, "Lane repair"; "CELSI16: the 16-bit lane with lane repair" below).

## The logic through the stock OpenROAD flow

`make flow`, and the bench `flow` of signoff/celsi.toml (a command with no corners, `python3 -m
celsi.flow`), take the byte logic with its spare, celsi_logic with BITS = 9 (the stock flow's
VERILOG_TOP_PARAMS; the block that celsi16_logic instantiates twice), through the OpenROAD flow scripts
for sky130hd as installed ($FLOW_HOME) by one short script, flow/run.sh, on flow/config.mk and
flow/celsi_logic.sdc: synthesis (Yosys with read_slang),
floorplan, placement, clock tree, repair, global and detailed routing, OpenRCX extraction and the final
report, in build/flow (under signoff, the bench's own folder); nothing is written outside it. The stock
flow times the logic at two Liberty corners of sky130_fd_sc_hd, each the kit's nearest view beyond the
lane's corner (the kit has no view at 1.71 V and 125 C, nor at 1.89 V and -40 C): slow ss_100C_1v60,
fast ff_n40C_1v95. The constraints: 8.0 ns on clk125, the 125 MHz word clock; 4.0 ns on clk250, the
16:8 stage's; wclk, the receive word clock (des_div's clk_e / 4), its own 4.0 ns clock with its crossing
bounded as rtl/rx_cdc_fifo.sv states it (7.5 ns from the ring's write to its read, 3.5 ns into the
pointer's synchroniser, no hold check); a 5% on-chip-variation derate early and late; port budgets
counted from each clock's mean arrival at the registers; the 16:8 stage's take of clk125's words a
whole-cycle path, its 144 registers (nine lanes) checked by name in the SDC; the 8:16 stage's e1 register
from the ring bounded to 3.5 ns. Two hooks of the stock flow:
flow/post_cts.tcl reads the constraints again with the tree built and runs the stock repair ('signoff
help closing'), after delay cells at clk250's root where the tree builder's balancing behind the three
clock gates leaves clk125's registers later than clk250's by more than half a cell; flow/corner_report.tcl
writes the worst setup and hold slack and the power at each corner into the final reports, and the slow
corner's power in mission mode: the training sequencer (u_train) and the nine PRBS checkers
(g_bit[i].u_chk) idle, their registers' outputs at activity 0 and the enables of the clock gates that
clock only them held low (set_power_activity), the rest at OpenSTA's default activity, so that the two
figures differ by the idle blocks alone. Otherwise the flow runs on the sky130hd platform's settings but
for these, each argued in flow/config.mk or its file with the figures that need it: the adders left to
ABC in place of the platform's ripple-carry map; met1 and met2 derated by half for the global route, the
stock flow's own default, in place of the platform's 0.2 (flow/fastroute.tcl); the repair's margins (0.15
ns of hold, 0.05 of setup); a core utilisation of 40 % (the platform sets none). The departures that the
earlier logic of 35,000 cells needed (met1 derated by 0.6 for the global route itself, the detailed
router held back until 4 GB were free, setup repair on a tenth of the failing endpoints, a placement
density of 0.55) are gone. celsi/flow.py reads every figure from the flow's own files (the router's DRC
report and its count, the final SDC as the flow wrote it, the corner report, the final metrics); a
missing or unreadable report fails the bench.

CI's flow takes the byte, not celsi16_logic (signoff/pending, celsi16_flow): `make flow16` takes
celsi16_logic (two bytes, flow/celsi16_logic.sdc with both bytes' word clocks) through the same flow in
build/flow16, a longer run whose results are recorded here. Its design run (`FLOW_CORES=3 signoff sim
signoff/celsi.toml flow` on celsi16_logic, on the logic of the repair's first step, before the 8:16
stage's e1 moved to clk125) routed with no violation but missed setup at the slow corner: -1.2418 ns
(+1.2018 at the fast corner; hold +0.4067 and +0.1397 ns), 43,981 instances, 351,602 um2 of cells in a
703,300 um2 core, 48.50 mW (37.90 mW in mission mode); 72.1 wall and 171.4 CPU minutes on three threads
(its detailed route 49.3 and 133.5, the stock antenna repair re-routing three times), some 54 minutes on
CI's eight, which would take CI to about 79 minutes against the 60 it must hold. Its failing paths: 286
endpoints from rx_8to16's w1 (clk250, the middle edge) through the slip shifter and the repair's steering
into the word register (clk125), half a word clock, down to -1.24 ns at the unused lane's 9-input select
(now gone: docs/failures/rx-e1-half-clock.md); 12 from bus_addr into the bytes' bus_rdata (-0.30 ns: the
bus crosses the core to both bytes); 8 in a sequencer's midpoint sum (-0.01 to -0.10 ns). On the fixed
logic its run reached the end of the global route only (14.5 minutes on four threads; after the global
route's setup repair 4 endpoints at -0.047 ns, a checker's loss-of-lock flag) and was stopped there so as
not to run beside CI (flow/config.mk, "The flow's time"): celsi16_logic's routed slack on the fixed logic
is not known.

The logic that the flow takes (docs/logic.md, "Training", "Lane repair" and "Size and timing"): the
training sequencer on whole PRBS7 periods, one point engine and nineteen one-hot states with the repair's
two, each register written in one block; rx_8to16 a shifter of four 2:1 stages on clk125 registers, the
repair's steering between it and the word register; the checkers' counts in halves. The quick synthesis
(`make synth`, celsi16_logic, both bytes) gives 35,145 cells and 5,533 flip-flops, worst setup slack
-0.02 ns at ss_100C_1v60 with ideal clocks and no wires (a sequencer's scan_new in byte 1: no prediction of
a flow's slack); the byte alone (`python3 -m celsi.synth --top celsi_logic`, BITS = 9) 17,690 cells and
2,768 flip-flops, +0.07 ns (the sequencer's scan_new), where the logic before the DAC-end test by width
gave 15,757 and 2,291, -0.04 ns, the logic before the DAC-end test 15,603 and 2,269, +0.11 ns, and the
eight-lane byte of that logic 13,335 and 2,016 (these runs: `python3 -m celsi.synth --out build/...`,
with and without `--top celsi_logic`, on the logic of 6cac740 (the present rtl/), and of the commits before it for the
earlier figures). CI's flow of the byte with its spare on the logic of 6cac740
meets setup at both corners (slack_setup_slow 0.2164 ns, the results above).

The bench flow in the run of `.ci/run` that the results name ("How these figures were made", at the
idle priority, its steps up to the clock tree on four threads and the rest on eight, FLOW_CORES=8):
no detailed-route violation; worst setup slack +0.2164 ns at the slow corner (the crossing's read select,
tog250 into rsel_w) and +1.2051 ns at the fast, worst hold slack +0.2033 and +0.0945 ns, after detailed
routing and OpenRCX extraction (the rows slack_setup_slow, slack_hold_slow, slack_setup_fast,
slack_hold_fast, all met); 25,212 cell instances of 196,410 um2 in a 405,794 um2 core; 22.03 mW at the
slow corner with OpenSTA's default activity and 19.17 mW in mission mode; 61.8 minutes and 192.3 CPU
minutes (the bench's flow_wall_min and flow_cpu_min, on a machine that ran the benches of this run 1.1 to
1.9 times longer than in the run of dca294e; a design run of the same flow alone on the machine, `make
flow` with FLOW_CORES=8, took 37.4 minutes with the same figures). The run of dca294e, on the logic
before the DAC-end test by width: +0.0777 / +1.2537 ns of setup slack, +0.1654 / +0.0760 ns of hold,
22,414 instances of 173,448 um2 in a 355,943 um2 core, 23.78 mW and 19.91 mW in mission mode, 34.4 and
104.1 CPU minutes; before that the run of 99f2480, before the DAC-end test: +0.0216 / +1.2639 ns, 22,300
instances.

A design run of the byte's flow on the logic before the DAC-end test (`FLOW_CORES=4 signoff sim
signoff/celsi.toml flow`, four threads beside other work) gave those figures of that logic to the last
digit in 24.6 wall and 75.9 CPU minutes. The setup slack at the slow corner stays under the +1.0 ns aimed at
earlier (docs/attempts/flow_slack.md: the attempts before the sequencer's rebuild).

## The drawn receiver front end

rx_fe, the block where layout decides the margin (the preamp's outputs, the slicers' regenerating nodes
and their clocks), is drawn: `make layout` runs layout/rx_fe.py, a klayout.db script that draws every
device of cells/rx_preamp.spice, cells/rx_sa.spice and cells/rx_sr.spice at its schematic size from the
kit's layers (layout/kit.py: the layers, the rules it keeps and the few shapes every device is built
from) and routes them by hand-written coordinates, and writes build/gds/rx_fe.gds (never committed).
signoff/rx_fe.toml (kind analog, with the locked signoff/rx_fe.limits.toml) checks it: Magic's and
KLayout's DRC, netgen's LVS against the schematic, Magic's extraction (capacitance), and the bench
decide (benches/decide.spice, measured by celsi/decide.py) on the extracted netlist at the three corners;
its [[fault]] is a layout slip (the via between slicer O's clock and the clk_o wire left out,
tests/faults/layout_clk_o_via_missing.patch), which LVS must catch. signoff/celsi.toml lists rx_fe with
the same layout, so every lane and block run simulates it extracted; its slicers and latches are no
longer listed on their own, and the schematics carry no wire estimate that the extraction now gives (the
routes outside the cell keep theirs, in lane/rx_bit.spice and lane/rx_strobe.spice). The strobe's
receiver is the same drawn cell (lane/rx_strobe.spice): rx_fe's ports pre_p and pre_n bring its preamp's
outputs to stb_buf, and its slicers and latches are the strobe's dummies, so the strobe's preamp is
simulated extracted, as the data bits' are.

![rx_fe drawn](docs/img/rx_fe_layout.png)

The layout (its choices are in the script's headers): the preamp at the left, its input pair in one
diffusion, common-centroid A A B B B B A A, over its 16-finger tail, its two load resistors side by side;
the two slicers one cell drawn once, slicer E the mirror image of slicer O under it (both slicers'
inputs beside the preamp's outputs), each two mirrored halves about its cross-coupled pair; the preamp's outputs alone in the gap beside it, the clocks (clk_e from
the bottom edge, clk_o from the top, equal in length) in the gap between the slicers and the latches;
each latch level with its slicer's outputs, joined by straight wires; p+ substrate rings round every
part and n+ well ties round every pfet row, one vss; met4 vdd straps along the top and bottom edges
over the well ties, joined at the right edge.
55.8 x 38.0 um, 2119 um2, 248 fF of extracted wiring in all (`signoff run signoff/rx_fe.toml --only
drc,lvs,pex`; DRC clean in both decks, LVS 67 devices and 9 ports); the wiring of the main nets is in
cells/rx_fe.spice's header.

The extraction moved the decision time (the specification's row, at most 350 ps) by 59 to 75 %: the
slicer's regenerating nodes carry about 11.5 fF of wiring each against the 1 fF once estimated, and the
slicer was resized for it (failure note rx_fe-extracted-decision-time, which also tells how a first
drawing's clock wires beside the preamp's outputs lost slicer E's decisions at ss):

| decide (ps, worst of both slicers and signs, 16 decisions) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| schematic (`signoff sim signoff/rx_fe.toml decide --corner C --schematic`) | 153.8 | 207.1 | 105.9 |
| extracted layout (the `.ci/run` of the results, `signoff run signoff/rx_fe.toml`) | 244.3 | 331.2 | 184.9 |

What the extraction moved in the lane, at each corner: the eye at the slicers' inputs (the preamp's
differential output, worst of the eight bits) and the sample offset, on the present cells, schematic
(`signoff sim signoff/celsi.toml lane --corner CORNER --schematic`, one run a corner, 1 024 bits compared,
0 errors) against extracted (the `.ci/run` of the results, 1 024 bits, 0 errors):

| lane, worst bit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| slicer-input eye height, schematic / extracted (mV) | 1459 / 1346 | 1227 / 1085 | 1611 / 1549 |
| slicer-input eye width, schematic / extracted (UI) | 0.90 / 0.86 | 0.88 / 0.83 | 0.91 / 0.87 |
| sample offset, schematic / extracted (ps, early) | 40.1 / 48.5 | 19.6 / 67.9 | 169.4 / 179.8 |
| trained strobe delay code, schematic / extracted | 19 / 20 | 7 / 6 | 27 / 28 |
| preamp's fitted bandwidth, schematic / extracted (GHz) | 3.56 / 1.69 | 2.79 / 1.39 | 4.62 / 2.17 |
| slicers' fitted aperture E, O, schematic / extracted (ps) | 24.7, 18.8 / 34.5, 45.1 | 33.9, 27.7 / 48.1, 54.4 | 16.9, 10.1 / 25.4, 40.9 |

The drawn cell's output wiring halves the preamp's bandwidth; the slicer-input eye loses 4 to 12 % of its
height and 0.04 to 0.05 UI; the slicers sample later after their clock's 50 % point, and the training,
which centres that effective instant, puts the clock's edge earlier: the row sample_offset, which
measures the edge, moves from 40 to 49 ps at tt (still met) and from 20 to 68 ps at ss (missed). At ff the
schematic misses it already (the strobe path's fixed delay; the training flags the eye cut by the trim's
range). The row was then read at the clock's edge; it is now read at each slicer's effective instant,
where the lane meets it at every corner ("What the lane does"), and it has left signoff/pending (its
attempts in docs/attempts/sample_offset.md).

<!-- drawn results: begin -->
<!-- written by python3 -m celsi.datasheet from the run of signoff run signoff/rx_fe.toml at commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c -->
| Row (the specification's) | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status (the run's verdict: SIGNOFF PASS) |
|---|---|---|---|---|---|
| decision_time: drawn receiver front end: slicing clock edge to the 50% point of its latch output, the pad alternating 10 mV above and below vref so that every decision flips its latch, worst of both slicers and both signs, every corner (extracted layout) | <= 350 ps | 243.8 | 330.9 | 185.5 | met |

| The drawn cell | figure |
|---|---|
| area of the drawn cell (um2; signoff's lvs figure) | 2119 |
| wiring capacitance that the extraction adds (fF; signoff's pex figure) | 249.8 |
<!-- drawn results: end -->

## What the lane does

At each corner the lane bench (`python3 -m celsi.lane`, bench `lane`) first makes the block runs of the
bench blocks (benches/model: the transistor driver's steps through pads, channel and termination, the
neighbours' crosstalk, the preamp, the slicers, the DAC's 64 codes, the strobe path at its 32 codes),
fits the link model (celsi/model.py, docs/model.md) and trains the logic on it in Icarus through cocotb
(benches/cocotb, celsi/training.py; the byte logic with its spare, nine lanes); then it runs the whole
transistor lane, PRBS7 on all nine lanes (the eight data bits and the spare, lane 8, each its own seed)
through pads and channel, on the strobe delay code and the nine Vref codes that training found (no fixed
code is left), and compares the model's pad eye with the transistors'. The rows' figures are of the eight
data lanes; the spare's errors and bits compared (the row prbs_spare), its eye, latency and power are
printed beside them. The transistor lane runs as two ngspice runs, one thread each: lanes 0..3 and 4..8,
each with the whole strobe path, the word clock and the bias, and the other part's lanes' loads on the
nets that the byte shares (the larger part first, the other beside it only while 5.5 GB are free,
celsi.lane.PartAdmission; docs/failures/lane-parts-out-of-memory.md)
(benches/loads/bit_loads.spice: their rx_fe, des8's and ser8's clock inputs, of kit devices). Against one
run of the whole deck (schematic, tt_025C_1v80, trim 21 and Vref 31, 1024 bits compared; design runs side
by side, docs/lane-runtime.md, made before the receiver's slicer and latch were rebuilt, not repeated) the two parts gave the same errors and eye to 0.04 mV and one 0.01 UI
step, latency to 2 ps and sample offsets to 2.2 ps, in 57 % of the wall time. The training's codes, the sample
offsets and the model's agreement at each corner are in the tables below, from the run that they name.
The training trace at the typical corner is docs/img/training.png.

The lane gives its power by block. The deck feeds the byte's blocks from one VDD and one VTT, as on a
die, and each kind of block takes its supply through a 0 V source of its own in its own branch
(benches/lane.spice, section "supplies"; each supply behind 1 milliohm, which the DC operating point
needs with KLU: docs/failures/lane-ammeters-dc-op.md). celsi.lane checks in each part that the ammeters
add up to their supply's current at every time point (a block left out or counted twice fails the run)
and takes each block's mean power over the energy's window, one whole PRBS7 period after the settling
time: the data bits' blocks of both parts, the strobe's, the bias's and the word clock's of part 0. In
the run that the tables name (transistors, rx_fe extracted; 1088, 1024 and 1088 bits compared), at
tt_025C_1v80: VDD 61.1 mW with the spare's blocks (5.25 of it) and VTT 4.24 mW, 3.744 pJ/bit; the eight
data lanes' drivers 21.2 mW (the signalling itself, 38 % of the VDD power without the spare), their
receiver front ends 10.4, the deserialisers 5.89, the serialisers 3.43, the DACs 1.08 (the DAC run's
static figure, 1.079 mW, to the digit), and the strobe path 13.3 mW (its transmitter 3.73, receiver
3.03, trim 2.63, clk_buf 3.90), an eighth of which each data bit's energy carries; the bias and the
word-clock divider 0.52 together. The VDD power is 61.1 / 53.0 / 73.2 mW at tt / ss / ff (3.744 / 3.219
/ 4.528 pJ/bit). docs/datasheet.md, "Power and energy", gives
every block at each corner in mW and in pJ/bit; the logic's power is the flow's, apart from the lane's.

The sample offset is taken at each slicer's effective sampling instant: its clock's 50 % point plus its
lag, the centroid of its impulse sensitivity (celsi/aperture.py). The block runs sa_aperture_0 and _1
(benches/model/sa_aperture.spice, one deck in two parts side by side) measure it on rx_fe as the corner's
netlist holds it (extracted), with the lane's own clock edges: a 1 GHz strobe into the real stb_trim (code
16, setting 0) and clk_buf, loaded with the byte's clock inputs as benches/decide.spice loads them. They
force the slicers' input (rx_fe's preamp outputs) at the preamp's common mode with 5 mV, 15 ps
differential pulses at 16 offsets from -60 to +165 ps after each clock's 50 % point and read each slicer's
regenerating pair, xp - xn, where its common mode falls through vdd/2, against baseline cycles. The same
lags are the model's aperture (sa_aperture_e_s, sa_aperture_o_s), so the training and the lane's figure
place the same instant; the lane prints sample_offset_ps at that instant and sample_offset_clock_ps at
the clock's 50 % point, each with its worst bit and slicer. Lags E / O on the extracted rx_fe: 41.65 /
41.93 ps at tt_025C_1v80 (`signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80`, its block runs
two at a time: 2 min 13 s each part), 59.99 / 60.84 ps at ss_125C_1v71 and 29.17 / 29.02 ps at
ff_n40C_1v89 (the deck's two parts run by hand on signoff's tt netlist with a header written for that
corner as signoff's tt header is, 2 min 9 s to 2 min 43 s a part; not yet from signoff's own runs at
those corners). The blocks bench's block runs took 387 s of wall time at tt with the two parts, against
331 s before with the bisection deck (two at a time on this machine).

![Training on the model](docs/img/training.png)

The strobe path (docs/trim-code.md for its history): the strobe's receiver is the data bits' drawn front
end (rx_fe, extracted, its preamp's outputs pre_p pre_n into stb_buf, its slicers the strobe's dummies),
then stb_buf, stb_trim and clk_buf. stb_trim (cells/stb_trim.spice, its header has every figure with its
run) holds a 5-bit code and a 2-bit setting, in the order that the training tries them: 0, the short
chain (six loaded nodes), the typical corner's; 1, the long chain with its coarse loads, which samples one
UI later, the slow corner's (each bit is still sampled at its own eye's centre, so no latency changes:
1.044 ns at ss in the tables' run); 2, the long chain with its larger-range bank, the fast corner's; 3,
both. The rows trim_step, trim_range and trim_monotonic are of the trim's own delay, from its input to its
output at 50 % (their definition): at ss_125C_1v71 in the tables' run its largest step is 18.93 ps on
setting 0 and 15.86 ps on setting 1. The step seen at the slicers' clock is larger, since the code's
loads on the trim's output node slow clk_buf's input edge: the trim bench's path figure of each code (its
log's path_ps, the strobe preamp's crossing to clk_e's 50 % point) steps by 20.94 ps at most on setting 0
(codes 18 to 19) and 18.90 ps on setting 1 (codes 1 to 2) in the same run (schematic, rx_fe extracted;
the largest difference of neighbouring codes' path_ps in that bench's log; no row holds it). The training (docs/logic.md,
"Training", phase 2) starts at setting 0 and moves on while a short
touch test finds every found bit's window open at delay code 0 or 31 at both extreme Vref codes; the
register DELAY holds the setting in [6:5]; eye cut now flags a window cut at the trained setting. The
link model (docs/model.md) carries each setting's clk_e and clk_o delays, fitted to d0 + sum of five bit
weights on eight codes a setting (the eight stb_codes block runs, two a setting, as before), and the
codes that lose the clock. The row sample_offset is read at each slicer's effective instant (above).

Design runs of the lane made before commit 8b50ebf, with 19 words a bit (`CELSI_LANE_BLOCK_WORKERS=2 signoff sim
signoff/celsi.toml lane --corner CORNER`, rx_fe extracted, 1 024 bits compared and 0 errors at tt and ff,
and at ss 960 with 19 words sent, which the lane's 20 words now put right; the tables above are of the
run that they name):

| lane, worst bit and slicer | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| trained setting, delay code (the sweep's centre) | 0, 15 (15) | 1, 14 (15) | 2, 14 (15) |
| eye cut | no | no | no |
| sample offset at the effective instant (ps; E, O of the worst bit) | 24.1 | 30.9 (-13.1, +30.9) | 26.1 (-26.1, +3.9) |
| sample offset of the clock's 50 % point alone (ps) | 52.3 | 75.6 | 55.2 |
| slicers' lags E / O (ps) | 41.6 / 41.8 | 59.9 / 60.5 | 29.1 / 29.0 |
| strobe duty, clk_o less clk_e less one UI, at the trained code (ps, the model's table) | 37 | 51 | 37 |
| training word clocks | 3042 | 2987 | 2488 |

The row is met at every corner (at most 50 ps); the goal of 25 ps is met at tt in these runs and missed
at ss (30.9 ps) and ff (26.1 ps), and in the tables' run it is met at tt and missed at ss and ff (22.9 /
32.9 / 34.3 ps at tt / ss / ff, on setting 0 code 15, a step before the sweep's centre 16, setting 1 code
14 and setting 2 code 15, the sweeps' centres). In those runs slicer O samples later than slicer E by about the strobe's duty
error, clk_o rising 37 to 51 ps more than one UI after clk_e at the trained codes. stb_buf's rise is slowed against the
preamp's slow fall (its header), but the drawn preamp's output wiring slows the strobe preamp's fall
further than the schematic did (its duty error at ss went from 38.8 to 74.8 ps at its worst code), and
the mirror was not retuned for it. Missed beside it, the row trim_lost_codes (no bench of the run
measures it, signoff/pending): the long chain's larger range (settings 2 and 3) loses the clock at the
slow corner's top codes (design runs of the trim bench's deck at every setting on the present cell, the
figures in cells/stb_trim.spice: at ss_125C_1v71 setting 2 loses its codes 19 .. 31 and setting 3 its
codes 13 .. 31, at tt_025C_1v80 setting 3 its code 31; the trim bench measures settings 0 and 1, `make
trim-settings` every setting), which the training never reaches at ss (setting 1 fits there) and the
model carries as lost codes. Setting 0, on which the training can also end at ss, meets the trim's
rows there (the trim bench judges settings 0 and 1) and keeps the clock at every code with the byte's
whole load (docs/failures/stb_trim-short-chain-slow-corner.md). Every setting's worst-code duty error (the
blocks bench, over the four settings' 128 codes, in the tables' run) is 43.3 / 48.9 ps at tt / ff, against 7.2 / 37.8 / 16.8 ps
of the five-bit trim at tt / ss / ff; at ss it reads 1 265 ps, at setting 2's codes 16 .. 23 (and 24 .. 31, which the model carries as
lost), whose strobe
run (codes 16, 24, 25, 27) lost most of its clock's edges (4 clk_e and 2 clk_o rises in its record, where
the setting's first run had 8 of each): the block runs' lost-code test, a clk_e rise and fall in a
code's slot, kept code 16 and read clk_o 1.27 ns after clk_e there; on settings 0 and 1 it is at most
82.7 ps; the strobe path's supply
sensitivity (the blocks bench, code 16 of setting 0) is -0.62 / -0.90 / -0.40 ps/mV against -0.65 / -0.78
/ -0.44 of the five-bit trim, where the goal was half; the preamp's tail stays in triode at Vref code 0 with the pad low at ss (two drawn variants that
lifted it doubled the strobe's duty error: docs/failures/rx_preamp-tail-triode.md).

## The training sweep over 200 cases

`make train-sweep` (celsi/train_sweep.py; not a sign-off bench) trains the logic (rtl/, in Icarus 13
through cocotb 2.1, celsi.training.train) on the link model over many cases of per-bit input offsets and
data skews, and holds each case's trained codes to the model's exhaustive sweep
(celsi.training.training_errors). Case s (seeds 1 to 200 by default) draws with numpy's
`default_rng(s)` the eight bits' offsets, N(0, sigma_offset), then their skews, N(0, sigma_skew) clipped
at 3 sigma; s is also the model's own seed (its noise and jitter). Each case is one of:

- within a step: not flagged, trained at the setting that the rule picks, the delay and every bit's
  Vref at most 1 step from the sweep's centre at that setting;
- flagged: the logic set a time-out (a delay phase's or a Vref phase's bound, or word alignment's), a
  bit's flag, or no common eye. The eye-cut flag does not count: it says that the delay window touches
  code 0 or 31 at the trained setting with windows there as wide as at the trained delay (the trim's range
  cuts the eye), and the codes are still held to the sweep's centre; the cases with it are counted beside
  the classes;
- wrong: not flagged, yet another trim setting than the one that the training's rule picks on the
  exhaustive sweeps (celsi.training.setting_choice), the delay or a bit's Vref more than a step from the
  centre of the sweep at the trained setting (or a bit that passes nowhere in the sweep left unflagged).

A case whose run fails (a compile or Icarus error, a training that does not end, a garbled result) is a
crash, not a flagged case: the sweep writes its summary and exits non-zero. Each case runs in its own
process and run folder (build/train_sweep/cases/seed_NNNN), JOBS at a time (3 by default); a rerun
reuses the record of a case already run on the same parameter file and draw. The summary is
build/train_sweep/summary.json (each case's seed, offsets, skews, codes, centres, errors, flags, class,
times) and build/train_sweep/summary.md (the counts, every case not within a step with its reason, a row
a case). PARAMS defaults to the blocks run's parameter file under build/
(build/signoff/celsi.sim.blocks/spec/blocks/tt_025C_1v80/params.json, as `signoff sim signoff/celsi.toml
blocks --corner tt_025C_1v80` writes it); when it is absent the target draws the layout and runs that
bench first. PARAMS=FILE takes another (tests/cases/model_params_tt.json is the logic bench's); CASES,
FIRST_SEED, OFFSET_SIGMA_MV and SKEW_SIGMA_PS set the rest.

The run recorded here, logic on the model at tt_025C_1v80, on the logic of rtl/ with the training
sequencer rebuilt on whole PRBS7 periods: `make train-sweep PARAMS=CLONE/build/signoff/celsi/spec/blocks/tt_025C_1v80/params.json
JOBS=4` (200 cases, seeds 1 to 200) on commit 890193d's rtl/ (the working tree of the commit after it,
whose rtl/ is the same), CLONE the clean clone of the run of `.ci/run` on 890193d, beside the
logic bench at four phases (`make logic-phases JOBS=4`): 558 s of wall time.

- Parameter file: the params.json of the blocks bench at tt_025C_1v80 in the run of `.ci/run` on a clean
  clone of 890193d (block runs with rx_fe extracted, the strobe trim before its present sizes; its own training: setting 0, delay 15, the sweep's centre
  15, 3010 word clocks; sha256 1adfa630..., the same file as the blocks run of commit 30a6028 that the
  bathtub and the margin scan are of: the block runs are deterministic).
- Offset: sigma 5.00 mV, the sample standard deviation of the 60 signed figures (offset_e_mv and
  offset_o_mv) of one run of `signoff sim signoff/celsi.toml offset --corner tt_025C_1v80 -j 3` on commit
  66f08c3 (30 mismatch samples, rx_fe extracted; slicer E mean +1.88 mV, sd 4.71 mV; slicer O mean +2.10
  mV, sd 5.35 mV; worst 11.95 mV, sample 28, slicer O), the target's default. The offset bench of the run of `.ci/run` on 890193d gives
  5.01 mV (E mean +1.92, sd 4.73 mV; O mean +2.24, sd 5.35 mV; worst 12.07 mV, sample 28, slicer O).
  `python3 -m celsi.train_sweep --offset-run build/signoff/celsi.sim.offset/spec/offset` prints it from
  such a run. The model has one offset a bit for both slicers, so both slicers' figures are pooled; their
  mean, the offset without mismatch, is in the model's own fitted offsets.
- Skew: not measured. The lane draws its eight bits alike (the same channel, driver and receiver a
  bit), so it has no per-bit skew of its own, and the parameter file has one data path. Sigma 12 ps is
  an assumption: an allowance for the interposer's routing and placement mismatch of about one trim step
  (the trim's mean step at tt at setting 0 in that parameter file, 464.2 ps over 31 codes, 15.0 ps),
  clipped at 3 sigma (36 ps).
- Drawn: offsets with a standard deviation of 4.97 mV, -16.2 to +14.6 mV; skews 11.9 ps, -33.4 to
  +36.0 ps (one value clipped); the largest less the smallest skew of a case 33 ps on average, 59 ps at
  most.
- Counts: 200 within a step, 0 flagged, 0 wrong, 0 crashed; eye cut in none. Every case trained at
  setting 0, the setting that the rule picks on its sweeps. The delay was 0 steps from the sweep's
  centre in 71 cases, 0.5 in 123 and exactly 1 step (the training rows' limit) in 6 (seeds 15, 41, 65,
  67, 137 and 174); the trained delay code was 15 in 172 cases, 14 in 18 and 16 in 10. Every bit of every
  case trained Vref 31 against a centre of 31.5 (0.5 steps): at the trained delay every Vref code passes
  (the eye at the slicer is taller than the DAC's span), so these offsets never moved a Vref centre.
  Training took 2336 to 3102 word clocks; word latency 5 cycles in every case; in PRBS mode after training
  no bit had a checker error. The previous sequencer's run of this command (on commit 2e3ce90, the
  parameter file of 30a6028, the same draws): 200 within a step, 3 at exactly 1 step, 2366 to 3042 word
  clocks.
- Time: 2156 s of CPU over the 200 cases (up to 17 s a case: Icarus and the model's sweeps).

### The logic bench at four phases of wclk

`make logic-phases JOBS=4` (the bench logic with LOGIC_PHASES=4: its two phases 1.625 and 3.625 ns, and
2.625 and 0.625 ns) on commit 890193d's rtl/ (the working tree of the commit after it, whose rtl/ and
benches are the same), beside the training sweep above: cases = 68, runs = 272, misses = 20, listed_misses
= 10, new_misses = 10, failures = 196, worst_wc = 3764, flagged_timeouts = 8, unknown_outputs = 0, cpu_s =
1911. The misses are the five cases of the two-phase run at the other phases too: logic_offset_wide,
logic_table_edge_lens_both_r256, logic_table_no_run and logic_table_no_run_late at all four,
logic_table_edge_hole_both and logic_table_edge_hole_vref at 1.625 and 0.625 ns; the ten at 2.625 and
0.625 ns are not in tests/cases/logic_misses.txt, which lists the misses of the two phases that CI runs.

## CELSI16: the 16-bit lane with lane repair

CELSI16 is two byte lanes, each with its own forwarded strobe, strobe trim and training, and a ninth,
spare data lane a byte (lane 8, beside lane 7): the same cells as the other eight (lane/tx_bit.spice,
lane/rx_bit.spice: ser8, sstl_drv, the pads, chan_3mm, rx_term, its own vref_dac6, rx_fe and des8). The
repair, after the die-to-die practice of redundant lanes (a test of each lane, a failed lane's traffic
moved to a redundant one, the test repeated, a training error where the failures outnumber the spares;
the UCIe specification's lane repair is of that kind, and no compliance with it is claimed), is a
shift-by-one steering of words in the logic on both sides, set by each byte's repair map m (0..7 the lane
mapped out, 8 none): transmit, before the 16:8 stage, lane j carries data bit j for j < m, the unused
word (generator 8's PRBS7) at j = m and data bit j - 1 for j > m; receive, after the word alignment,
data bit i is lane i for i < m and lane i + 1 for i >= m. What was simulated on what, plainly: **the
transistor lane simulates one byte with its spare** (nine lanes and the strobe, every block in cell, at
every corner); **the 16-bit lane runs on the link model and in the logic** (celsi16_logic in Icarus,
each byte on its own nine-lane model); the second byte is the same cells and was not simulated as
transistors.

- **The spare in the transistor lane** (benches/lane.spice's section "data bit 8", celsi.lane): its own
  PRBS7 seed (0x47), neighbours and Vref code (the training's ninth), two ammeters of its own (its VDD
  blocks, its termination; docs/failures/lane-spare-ammeters-dc-op.md). The lane prints spare_bit_errors
  and spare_bits_checked (the row prbs_spare), the spare's eye, latency and power, and
  energy_with_spare_pj_per_bit; the eight data lanes' rows are taken as before, over lanes 0..7. The two
  parts are now lanes 0..3 and 4..8 (docs/lane-runtime.md: their times and memory).
- **The repair in the logic** (rtl/celsi_logic.sv with BITS = 9, rtl/celsi16_logic.sv; docs/logic.md,
  "Lane repair"): the map's selects are registers; the map in use is none from a training's start and
  takes the trained (or software's forced) map at its end, never under mission traffic and never by a
  register write alone. Registers a byte: REPAIR (0x2D: MAP_SET and FORCE for test, the map in use, the
  repaired, repair-error and spare-dead flags, also in STATUS [11:9]), VREF_S, SLIP_S, ERR_S, LOL_S
  (0x29..0x2C) of the spare and the unused lane; BIT_TO, DEAD and LOCK of nine lanes.
- **Training with repair**: the nine lanes train together (the spare's Vref and slip at the byte's
  delay); after the word alignment the lanes without a trained code are dead: none, map none; the spare,
  map none and spare dead; one data lane k, map k and repaired, then the retest, one 1024-bit point of
  the eight data bits through the steering at their codes (a failure: repair error, map none); two or
  more, map none and a repair error, the other byte trained as it would be alone. Both bytes start on one
  broadcast write (bus_byte = 3).
- **celsi16_logic**: two celsi_logic #(.BITS(9)), one register bus with a byte select (bus_byte: a
  write to every byte whose bit is set, a read from byte 0 where bus_byte[0] is set, else byte 1), the
  word interface as two 16-bit words a data bit (tx_data, rx_data 256 bits). The flow takes the byte
  logic with its spare in CI, not celsi16_logic (signoff/pending, celsi16_flow; "The logic through the
  stock OpenROAD flow" below).
- **The model of the 16-bit lane** (celsi/lane16.py, celsi/model.py; docs/model.md, "Lanes and dead
  lanes"): two bytes of nine lanes on the block runs' parameters, each lane's offset and skew drawn from
  fixed seeds (offsets N(0, 5.00 mV), skews N(0, 12 ps), both clipped at 3 sigma); a dead lane as an open
  microbump (its receiver sees VTT through its termination, its slicers decide on their offsets and
  noise) or as a short of two neighbouring microbumps (both receivers see the mean of the two pads: two
  dead lanes).
- **The logic bench's repair cases** (tests/cases/logic16_*.json, docs/repair.md): one dead lane, each of
  a byte's eight data lanes and its spare in turn, in each byte (18 cases: the row repair); two dead lanes
  in one byte, a short and two opens apart (the row repair_flagged); a forced map; a retrain after a
  repair; each at the bench's two phases of wclk (byte 1's half a clk250 period from byte 0's). Their word
  clocks give training_word_clocks_16 (the row training_time_16, worst case).

The figures (logic on the model; the bench's run in the run of `.ci/run` that the results name):
repair_failures 0 of the 18 one-dead cases (each ended with its lane mapped out, or the spare left
out, trained and PRBS7 error-free on all sixteen data bits through the steering, mission words through,
at both phases); repair_two_dead_flagged 2 (both two-dead cases flagged with their byte's map at none, the
other byte trained); training_word_clocks_16 3840 (logic16_dead_b1_lane6, byte 1, 1.625 ns) against the
row's 4000; the forced map ended as forced; the retrain case's two trainings of each byte gave the same
codes, maps and flags at both phases. 44 repair runs of the bench's 184 (`python3 -m celsi.logic_bench`,
the bench logic; cpu_s 2893 for all its runs). Each one-dead case's word clocks, byte by byte, are in
docs/repair.md (of a run before the DAC-end test, which adds 29 word clocks to each byte's training).

`make lane-repair` (celsi.lane_repair, a design run; docs/lane-runtime.md, "The repaired byte"): the
transistor lane at tt_025C_1v80 with lane 3's far-end microbump open (the bench writes that deck from
benches/lane.spice: the channel's far end on a node of its own, the receiver's pad on its termination
alone; no switch in a cell), the byte logic (BITS = 9) trained on the nine-lane model with lane 3 dead as
"open", the nine lanes' streams as the steering sends them through map 3, PRBS7 compared on the eight
data bits on their lanes. Its run (`make lane-repair LANE_REPAIR_SIM=...`, on the header and netlist of a
`signoff sim signoff/celsi.toml lane --corner tt_025C_1v80` run of the lane with its spare, rx_fe
extracted; transistors; the logic of the repair before the 8:16 stage's e1 moved to clk125, whose words
are the same from the third after a start): the training ended with map 3, repaired, no repair error,
in 3097 word clocks (strobe code 15, setting 0; Vref 31 on the live lanes); **0 errors in 1088 data
bits** through the map (data bits 3..7 on lanes 4..8, the spare carrying data bit 7); the dead lane 3
gave 69 errors of its 136 bits: it decided 0 on every bit (its pad at VTT through its termination), so
that its errors are the ones of the stream sent to it; pad eye 420.62 mV and 0.94 UI (worst of the eight
data bits' lanes), energy 3.954 pJ/bit with every lane's blocks counted; 16.5 minutes (229 s of block
runs and training, parts of 687 and 754 s). A failure it would show, a data bit erring through the map
or a training not repaired, is printed the same way; none was seen in this one run of 1088 bits, which
proves no low error rate.

The spare's cost (docs/datasheet.md, "The spare's cost", from the run that the tables name): its power
in mission mode (it carries its PRBS7 in every mode where it carries no data bit), the energy a data bit
with it counted (energy_with_spare_pj_per_bit beside the row energy's energy_pj_per_bit), the device
area of its schematic blocks (celsi.area: the sum of its devices' drawn areas, no wiring or spacing, a
lower bound of a layout, not a layout's area) and rx_fe's drawn area. What is not yet built for the
16-bit lane: celsi16_logic through the flow within CI's time, and the benches that stand in for the
byte's clock and bias loads brought to nine lanes (signoff/pending: celsi16_flow, byte_loads_nine_lanes).

## Layout of the repository

| Folder | What is in it |
|---|---|
| cells/ | one transistor block a file, each with its topology, currents and the reason for each size; dff_tspc and dff_ms are the flip-flops of ser_retime and of des8 |
| layout/ | the drawn receiver front end: rx_fe.py (the top cell and its wiring) over rx_preamp.py, rx_sa.py and rx_sr.py, kit.py (the kit's layers, the rules kept, the shapes every device is built from), plot.py (the layout PNG) |
| lane/ | the levels above the leaves: a data bit's transmit and receive sides, the strobe's |
| channel/ | chan_3mm, the 3 mm interposer line between its two neighbours, and its derivation (README) |
| rtl/ | the logic, synthesisable SystemVerilog, one module a file: celsi_logic (a byte; BITS = 9 with its spare and the repair), celsi16_logic (CELSI16's top, two bytes) (docs/logic.md: registers, training, repair, crossing, latency) |
| flow/ | the logic through the kit's stock OpenROAD flow for sky130hd: run.sh (the script), config.mk, celsi_logic.sdc and celsi16_logic.sdc (the constraints), fastroute.tcl (the global route's layers), post_cts.tcl and corner_report.tcl (the flow's hooks) |
| benches/ | the lane deck (lane.spice), the trim and offset decks, the model's block runs (model/), block decks (blocks/), loads that several benches share (loads/), the cocotb bench around the model (cocotb/), the behavioural stand-ins (standins/) |
| celsi/ | the bench commands (lane, lane_repair, blocks, logic_bench, flow), the block runs and the link model (blockruns, params, model, lane16: the 16-bit lane's two bytes), the spare's device area (area), training and its sweep (train_sweep), the measurements (PRBS compare, eye, latency, energy, trim, DAC, margins), the flow's report reader (flow), ngspice runner with the commands' input checks (corner headers and signoff's environment against the locked corners), plots, the datasheet and the README's tables (datasheet) |
| signoff/ | the sign-off configurations (celsi.toml for the lane, rx_fe.toml for the drawn front end), the locked limits (copies), and pending: what is not met or not built |
| docs/ | the datasheet's template (datasheet.template.md; `make datasheet` writes datasheet.md from a whole run), the model, the logic, the strobe trim, runtime, design failures met on the way (failures/), attempts at rows not met (attempts/), plots (img/) |
| tests/ | pytest cases of known answers for every measurement, and every command on bad input (test_commands); cases/ holds the project's test inputs, faults/ the planted test bugs |

## Python packages

requirements.txt pins numpy, scipy, matplotlib, pytest and cocotb (2.1.0), each as served by PyPI;
`make setup` installs them. The klayout module (layout/, tests/test_layout.py, layout/plot.py) is the machine's
(KLayout 0.30.12, the Python that $PYTHON_EXE names), not installed from a registry.
