# The logic bench's repair cases (CELSI16)

The 16-bit lane's repair is checked in the logic bench (`python3 -m celsi.logic_bench`, the sign-off bench
`logic`, no corners) beside its 76 byte cases: celsi16_logic (two celsi_logic #(.BITS(9)), one register
bus) in Icarus through cocotb, each byte on its own nine-lane link model. What follows is of the logic on
the model: no transistor runs, no layout.

## How a repair run goes

- **The models.** The 16-bit lane's draw, `celsi.lane16.models(tests/cases/model_params_tt.json,
  seed, dead)`: two `celsi.model.LinkModel`s with bits = 9 (lanes 0..7 the data lanes, lane 8 the spare)
  on the bench's parameter file (the tt_025C_1v80 block runs' fit), each lane's offset and skew drawn with
  the case's fixed seed from the measured spread (celsi.train_sweep's OFFSET_SIGMA_MV, SKEW_SIGMA_PS,
  clipped at 3 sigma), byte b seeded 2 seed + b, and per byte the case's dead lanes: `"open"` (the lane's
  microbump open: its receiver sees VTT through its termination) or `"short"` (lane k's microbump shorted
  to lane k + 1's: both receivers see the mean of the two pads).
- **The emulation.** One `lane_emul.LaneEmulator` a byte (benches/cocotb/lane_emul.py: ser8, the model,
  des8 and des_div bit by bit on all nine lanes), on that byte's ports (`ser_d_0`, `wclk_0`, ... through
  `lane_emul.BytePins`). Byte 0's wclk at the run's phase, byte 1's half a clk250 period (2 ns) later: the
  two bytes' word clocks are independent (each follows its own strobe's flight and des_div's release), and
  half a period apart is the farthest the two can be from each other, so a run also tests the two
  crossings at unlike phases. The bench's two phases (1.625 and 3.625 ns, the byte cases' phases) so give
  byte 1 the other phase of the pair.
- **The run** (benches/cocotb/test_celsi16.py, `lane16_train`; celsi.training.train16): reset; a forced
  map where the case has one (REPAIR written with FORCE and its MAP_SET to that byte alone, bus_byte 1 or
  2); both trainings started by one broadcast write of CTRL (bus_byte = 3, mode 2 and start); per byte
  (bus_byte = 1, 2) the nine lanes' Vref codes and slips (VREF_i, SLIP_i, VREF_S, SLIP_S), STATUS, BIT_TO,
  DEAD, REPAIR and TRAIN_WC; where the case retrains, a second broadcast start after both ended, no reset
  between, and both trainings read; then PRBS mode (broadcast, cleared after 24 word clocks): per byte
  ERR_i, LOL_i of data bits 0..7 through the steering, LOCK [8:0], ERR_S, LOL_S of the unused lane, and
  celsi.prbs on 64 words of rx_data of all sixteen data bits (data bit 8 b + i against generator i's PRBS7);
  then mission mode: 48 random 256-bit words, rx_data equal to tx_data some cycles later on every data bit
  (that number of cycles its word latency).

## The cases

tests/cases/logic16_*.json, written by `python3 tests/cases/gen_logic16_cases.py` (named in each file as
its "generator"; seeds 16001..16022 in the order below), each named by what it breaks:

| Case | Class | Dead lanes | Forced | The repair it must end with |
|---|---|---|---|---|
| logic16_dead_b0_lane0 .. lane7 | one_dead | byte 0's data lane k open | | byte 0: map k, repaired; byte 1: map none |
| logic16_dead_b0_lane8 | one_dead | byte 0's spare open | | byte 0: map none, spare dead |
| logic16_dead_b1_lane0 .. lane8 | one_dead | the same in byte 1 | | the same, byte 1 |
| logic16_two_dead_b0_short_lane3_4 | two_dead | byte 0's lanes 3 and 4 shorted | | byte 0: map none, repair error; byte 1 trained |
| logic16_two_dead_b1_open_lanes1_6 | two_dead | byte 1's lanes 1 and 6 open (apart) | | byte 1: map none, repair error; byte 0 trained |
| logic16_forced_map | forced | none | byte 0 MAP_SET 5, byte 1 MAP_SET 12 | byte 0: map 5; byte 1: map none (12 reads as none); no repair error |
| logic16_retrain_repair | retrain | byte 0's lane 2, byte 1's lane 6 open | | maps 2 and 6, both trainings of each byte the same |

`celsi.logic_bench.load_case16` refuses a case that is missing a key, garbled, or not what its class says
(a one_dead case with anything but one open lane in one byte, a forced case with a dead lane, ...).

## The checks (celsi.logic_bench.repair_failures_of)

Every run, every byte (a failed check is named by its byte):
- the training ended within 4 000 word clocks, with no loop time-out (delay, Vref, alignment);
- the lanes flagged (BIT_TO) and the lanes dead (DEAD) are exactly the byte's dead lanes;
- the byte's wclk phase is the one the run set, and the 16:8 stage took clk125's words on clk125's edges
  only;
- its repair is the rule's for its dead lanes (`expected_repair`): none dead, map none; one data lane k,
  map k and repaired; the spare, map none and spare dead; two or more, map none and repair error, not
  repaired; a forced map, map MAP_SET (8..15 none) and no repair error (repaired is not held to a value
  under FORCE); STATUS [11:9] equal to REPAIR's flags.
- a byte not in repair error: every data bit 0..7 through the steering with zero errors, zero losses of
  lock and locked (the logic's own counters), zero errors against its PRBS7 with bits checked (celsi.prbs
  on rx_data), its mission words through; the unused lane's checker (index 8) locked with no error and no
  loss of lock where the unused lane is live, ERR_S above 0 where it is the dead lane (a dead lane never
  reads 0).
- a retrain case: each byte's two trainings the same: map, repaired, repair error, spare dead, the dead
  lanes, the setting, the delay code, every flag, and the Vref codes and slips of the lanes neither
  flagged.

A two-dead case's byte in repair error is not held to its data bits (the dead lanes carry data bits 3 and
4, or 1 and 6, unrepaired); its other byte is checked in full.

## The figures

Printed with the bench's other figures:

    repair_failures = N          one-dead cases with any run (phase) failing its checks        (row: = 0)
    repair_two_dead_flagged = N  two-dead cases whose every run passes its checks              (row: >= 1)
    training_word_clocks_16 = N  the most word clocks of either byte over every run of the
                                 repair cases, the first trainings of the retrain case included (row: <= 4000)

A failing repair run is a miss as a byte case's is: listed by case and phase, with its cause where
tests/cases/logic_misses.txt lists it, and counted in misses and failures. The reset test runs on
celsi16_logic too (`reset16_x`, its 18 output ports); unknown_outputs counts both tops' ports.

## The run

`LOGIC_JOBS=2 python3 -m celsi.logic_bench > build/h2b/bench.txt` (logic on the model of
tests/cases/model_params_tt.json, tt_025C_1v80; Icarus 13, cocotb 2.1), on rtl/ as of the repair
sequencer (celsi_logic BITS = 9 bounds T_DELAY/T_VREF/T_REDO 2880/3640/3700):

    repair_cases = 22, repair_runs = 44
    repair_failures = 0
    repair_two_dead_flagged = 2
    training_word_clocks_16 = 3800      (logic16_dead_b1_lane6, byte 1, phase 1.625 ns)
    unknown_outputs = 0                 (10 ports of celsi_logic, 18 of celsi16_logic)
    the byte cases: cases = 68, runs = 136, their 10 listed misses as before, worst_wc = 3764,
    flagged_timeouts = 8
    misses = 12, listed_misses = 12, new_misses = 0, failures = 100 (the byte cases' 98 and the retrain
    case's 2, below)
    cpu_s = 2195 (the bench without the repair cases took 910 in its own run: the 44 repair runs some
    1300, about 29 CPU seconds a run); 18.4 minutes of wall time with two workers (LOGIC_JOBS=2, no idle
    workers) on a machine shared with other runs (load 5 to 8). Not run with LOGIC_JOBS=2
    LOGIC_IDLE_JOBS=2 (CI's setting): its CPU time over four workers is about 9.1 minutes.

The word clocks of each run (byte 0 / byte 1) and the map each byte ended with (the same at both phases):

| Case | Byte 0's map | Byte 1's map | 1.625 ns | 3.625 ns |
|---|---|---|---|---|
| logic16_dead_b0_lane0 .. lane7 | k, repaired | none | 3745 / 3670 | 3753 / 3662 |
| logic16_dead_b0_lane8 | none, spare dead | none | 3662 / 3670 | 3670 / 3662 |
| logic16_dead_b1_lane0, 2, 4, 5, 7 | none | k, repaired | 3662 / 3753 | 3670 / 3745 |
| logic16_dead_b1_lane1 | none | 1, repaired | 3695 / 3789 | 3703 / 3781 |
| logic16_dead_b1_lane3 | none | 3, repaired | 3662 / 3785 | 3670 / 3777 |
| logic16_dead_b1_lane6 | none | 6, repaired | 3662 / 3800 | 3670 / 3792 |
| logic16_dead_b1_lane8 | none | none, spare dead | 3693 / 3670 | 3702 / 3662 |
| logic16_two_dead_b0_short_lane3_4 | none, repair error | none | 3662 / 3670 | 3670 / 3662 |
| logic16_two_dead_b1_open_lanes1_6 | none | none, repair error | 3690 / 3670 | 3698 / 3662 |
| logic16_forced_map | 5 (repaired set) | none | 3775 / 3670 | 3783 / 3662 |
| logic16_retrain_repair, second training | 2, repaired | 6, repaired | 3745 / 3753 | 3753 / 3745 |
| logic16_retrain_repair, first training | 2, repaired | 6, repaired | 3778 / 3753 | 3786 / 3745 |

A byte with a data lane mapped out took 83 to 130 word clocks more than a clean byte's 3662 / 3670 (the
clean bytes of most draws): the retest's 83 (docs/logic.md, "Lane repair") and, in some draws (each case
has its own seed), the training's own. Every training of the repair runs chose setting 3 of the strobe
trim, at delay 21, 22 or 23; every data bit of a byte not in repair error came through with a word
latency of 5 cycles.

**The miss.** logic16_retrain_repair fails at both phases on byte 0: its delay code is 22 in the first
training and 21 in the second. Its confirmed delay window (setting 3, eye cut at code 31) starts at code
13 in the first training and at 12 in the second (RUN 13 + 19, then 12 + 20): code 12, the edge of the
sweep's run 12..31 (every lane passes it in the sweep's one-period count; the sweep's centre 21.5), is
left out of the first training's confirmed window and taken into the second's. Both trained codes are
0.5 steps from the sweep's centre; the map (2), the flags and the Vref codes are the same in both. On the
logic with the DAC-end test by height (docs/logic.md, "An offset beyond the DAC's range": BITS + 20 word clocks before
the window sweep, so that every later point on the model meets other bits of its noise) both trainings of
each byte give the same codes at both phases, and the miss is no longer listed
(docs/failures/training-dac-end-cut-unflagged.md); code 12 stays an edge code that a confirmation can take
or leave.

What is not checked on a repair run: the trained codes against the exhaustive sweep's centres (the byte
cases and the blocks bench hold the nine-lane training to them; the repair cases hold the repair, the
data bits through the steering and the mission words), and repaired under a forced map.

## The blocks bench's nine-lane training

celsi.blocks.train trains celsi_logic at BITS = 9 on the nine-lane model of the corner's parameters
(lane 8 the spare, every lane's offset and skew 0), so that the lane gets nine Vref codes.
`CELSI_BLOCK_WORKERS=2 signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80 --out
build/signoff/h2b_blocks_tt` (the schematic blocks, the model fitted to them, the logic on that model):
training_word_clocks = 3014 (3010 with the byte of eight lanes in the run of .ci/run on a clean clone of
890193d), training_delay_error_steps = 0, training_vref_error_steps = 0.5, training_delay_code = 15,
training_setting = 0 (the sweep's 0), training_flagged_bits = 0, training_vref_code_bit0..8 = 31,
training_repair_map = 8 (none), training_repair_flags = 0, word_latency_cycles = 5; the rows
vref_below_vtt, vref_above_vtt, vref_monotonic, channel_loss, word_latency, training_time, training_delay
and training_vref met on the schematic as before (trim_lost_codes not measured by this bench, as before).
