# Test inputs written by the project

Garbled wave records for the reader's tests in tests/test_waves.py; each one must be refused. The
known-answer RC record of those tests is written by the test itself, from its closed form, in the layout
that ngspice-45's wrdata writes with `set wr_singlescale` and `set wr_vecnames`, so no simulated
waveform is kept here.

| file | what is wrong |
|---|---|
| empty.wrdata | no text |
| header_only.wrdata | names, no rows |
| no_header.wrdata | numbers only: its first row would be taken for names, and "time" is not first |
| ragged.wrdata | a row with an extra field |
| non_numeric.wrdata | a field "x.5e-01" |
| nan.wrdata | a NaN |
| time_back.wrdata | time goes back |
| time_repeat.wrdata | a time repeated |
| duplicate_name.wrdata | a name twice |

missing.wrdata is named by tests/test_waves.py and missing_params.json by tests/test_training.py; neither
exists, so that a missing file is refused.

## The link model's parameters and the logic bench's cases

| file | what it is |
|---|---|
| model_params_tt.json | the link model's parameter file of tt_025C_1v80, written by `python3 -m celsi.blocks` (its "generator") in the run folder of `signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80` (params.json there) and copied here unchanged; the bench logic (celsi.logic_bench) trains on it. tests/test_model.py does not read it: its known answers are on the synthetic parameters of tests/test_params.py |
| logic_skew_offset_a.json | per-bit input offsets and data skews, unequal, typed in (its "about" says what it holds) |
| logic_skew_offset_b.json | the same values in the reverse bit order, so that a worst picked by bit index shows |
| logic_offset_wide.json | two bits at +70 and -60 mV of offset, typed in |
| logic_out_of_range.json | bit 5 at +450 mV, beyond the Vref DAC's reach: it must end in its flagged time-out while the other seven train |
| logic_offset_cut.json | bit 3 at +250 mV, beyond the Vref DAC's range while its eye reaches into it (its window cut by the DAC's code 0): "vref_cut_bits" [3], it must end in its flagged time-out, not dead, while the other seven train |
| model_params_blocks_tt.json, model_params_blocks_ss.json, model_params_blocks_ff.json | the link model's parameter files of tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 of the present cells (the strobe trim's four settings each its own chain), written by `python3 -m celsi.blocks` (their "generator") in the run folders of `signoff sim signoff/celsi.toml blocks --corner CORNER` on a clean clone of 471bc2d (params.json there) and copied here unchanged; the logic bench's cases logic_offset_edge_* train on them ("params_file") |
| logic_offset_edge_tt.json, logic_offset_edge_ss.json, logic_offset_edge_ss_low.json, logic_offset_edge_ff.json | one bit just beyond the Vref DAC's range on the model of each corner (+165 mV at tt, +150 mV and -150 mV at ss, +175 mV at ff; the DAC's ends about +-139, +128 / -129 and +-150 mV), typed in: "vref_cut_bits", it must end flagged, not dead, while the other seven train the setting, delay and Vref codes that they train without it (the ss and ff cases with "expect_setting" 1 and 2) |
| logic_offset_edge_ss_wide.json | the ss case with the other bits at -20..+20 mV, where the sweep's rule keeps setting 0 (the trim's range there holds two eyes), typed in |
| logic_offset_edge_tt_cut.json | bit 3 at +165 mV on model_params_tt.json, whose eye the trim's last code cuts at every setting, typed in |
| logic_model_retrain.json | per-bit offsets (-40..+40 mV) and skews (-90..+90 ps), typed in, with "retrain": true: the logic trained twice on the model with no reset between, the two compared; the model is the source for the intermittent errors at its windows' edges |
| logic_table_*.json, logic_class_*.json | window-table cases of the logic bench, written by `python3 tests/cases/gen_logic_cases.py` (named in each file as its "generator"; logic_class_<class>_<variant>.json by class of eye: sparse edges, a sparse band, the trim's ends, a lost clock, dead bits, retraining): for each data bit and delay code the runs of passing Vref codes (or a bit stuck, noisy or inverted), optionally an edge band (edge_error_rate, edge_band: the failing points beside a window err sparsely), sparse bands (sparse_bands: points inside a window that fail and err sparsely) and lost codes (lost_codes: per setting, the delay codes at which the clock is lost and wclk stops), the loopback of benches/cocotb/table_loop.py injecting errors elsewhere; some with "retrain", "expect_setting", "vref_cut_bits" (logic_table_vref_cut), or "expect_no_common" and "expect_flagged_bits"; each file's "about" says what it tries (docs/logic.md lists them and their keys) |
| logic16_*.json | the logic bench's repair cases of the 16-bit lane (celsi16_logic, both bytes, on the 16-bit lane's draw of the link model, each lane's offset and skew drawn with the case's fixed seed, 16001..16022), written by `python3 tests/cases/gen_logic16_cases.py` (named in each file as its "generator"); each named by what it breaks, its "class", "seed" and "dead" (per byte, {lane: "open"} or {lane: "short"}), some with "force_maps" or "retrain": logic16_dead_b<B>_lane<K> (one open lane K, 0..8, 8 the spare, in byte B, the other clean: 18 cases), logic16_two_dead_b0_short_lane3_4 and logic16_two_dead_b1_open_lanes1_6 (two dead lanes in a byte: repair error, map none), logic16_forced_map (no dead lane, byte 0 forced to map 5, byte 1 to MAP_SET 12, read as none), logic16_retrain_repair (byte 0's lane 2 and byte 1's lane 6 open, trained twice with no reset between); celsi.logic_bench.load_case16 reads them, docs/repair.md lists them with the repair each must end with and the checks |
| gen_logic16_cases.py | the generator of logic16_*.json; rerunning it rewrites every file the same |

| logic_misses.txt | the logic bench's known misses, written by the project from the bench's runs: a line a miss, the case, wclk's phase and the cause (celsi.logic_bench.read_misses; docs/attempts/logic_bench.md gives the causes in full) |

The logic bench (celsi.logic_bench) runs every logic_*.json here at each of its phases of wclk, and every
logic16_*.json (its repair cases, counted apart: repair_cases, repair_runs) at the same phases;
tests/test_logic.py reads them as cases. Rerunning either generator rewrites every file it writes the same.

## The quick synthesis's and the flow's reports, for their readers

Typed in for tests/test_synth.py and tests/test_flow.py (each a known answer, or garbled for a refusal):

| file | what it is |
|---|---|
| synth_cells.lib | a Liberty excerpt: the groups that tell a cell's kind (flip-flop, latch, clock gate), as the kit's sky130_fd_sc_hd Liberty writes them |
| synth_tiny.sv | a small celsi_logic with known counts: four flip-flops, one latch, one clock gate, no logic loop |
| synth_tiny_loop.sv | a small celsi_logic with a combinational loop, which yosys's check must report |
| synth_lint_clean.sv, synth_lint_unused.sv | a small celsi_logic that lints clean, and one with a warning that flow/lint.vlt does not waive |
| synth_run/ | a quick synthesis's run folder as celsi.synth reads it (yosys's outputs flattened and with the hierarchy kept, OpenSTA's log), excerpts with known figures |
| flow_log_steps/ | step logs of the stock flow, each ending in its GNU time line (elapsed and CPU), for flow_cpu_min and flow_wall_min |
| flow_log_no_time.log, flow_log_two_times.log, flow_log_garbled.log | a step log with no time line, with two, and with a garbled one: each refused |

## A sign-off run's tables, for the datasheet

datasheet_run/ is a whole run's folder as `python3 -m celsi.datasheet` reads it, typed in with known
answers for tests/test_datasheet.py (their layout is the one celsi/datasheet.py reads: values.csv with the
names row, where, value, unit, netlist; table.md in the columns of signoff's run table, the row's text in
its first column and its status in its eighth; "name = value" lines in each command log). The values are
those of the README's tables, with a second value added to some rows and other numbers at some corners,
so that each figure differs from corner to corner. The README's table is tested on a copy with a corner's
lane log, two corners' blocks logs and the rows prbs and flow_violations taken out.

| file | what it is |
|---|---|
| datasheet_run/report.json | a whole run's verdict (SIGNOFF OPEN), version and name, two checks, no commit (signoff's report.json records none) |
| datasheet_run/commit | the run's commit as make signoff and .ci/run write it after a run, one line of `git rev-parse HEAD`: ef9818b's hash, typed in (written by `python3 tests/cases/gen_datasheet_run.py`), a commit that the project holds and whose signoff/pending differs from later ones |
| datasheet_run/spec/values.csv | every locked row at each of its corners; several values of one row at one corner: sample_offset (a max bar) with its largest second at tt, first at ss and ff; rx_offset three samples at tt; eye_height, eye_width and eye_width_stretch (min bars) at ss, the smallest second and first; the flow's rows (flow_*, slack_*) at tt |
| datasheet_run/spec/table.md | every locked row with its status, written by `python3 tests/cases/gen_datasheet_run.py` from the limits file's abouts, values.csv and the statuses typed in that script (prbs_tt, prbs and sample_offset missed) |
| datasheet_run/spec/lane/CORNER/command.log | the lane's figures at each corner (the README's and the datasheet's: latency_ns, energy_pj_per_bit, ...), a different number at each, and a line that is no figure; typed in the interface of the lane with its spare (celsi.lane, the spare on two ammeters of its own): the spare's spare_bit_errors, spare_bits_checked and lane 8's bit8_* figures, power_spare_vdd_mw, power_spare_vtt_mw and their sum power_spare_mw (no power by block of the spare), energy_with_spare_pj_per_bit; power_ser_mw, power_drv_mw, power_dac_mw, power_rx_fe_mw and power_des_mw of the eight data lanes (at each corner the spare's VDD close to an eighth of their sum, as in the lane's real runs), power_vdd_mw the VDD blocks' sum with power_spare_vdd_mw among them, power_vdd_mw with power_vtt_mw (the nine lanes' and the strobe's) equal to energy_with_spare_pj_per_bit times 16 Gb/s, and energy_pj_per_bit (the spare's two currents left out) within power_spare_vtt_mw of that, as celsi.datasheet.power_adds_up checks |
| datasheet_run/spec/blocks/CORNER/command.log | the blocks bench's figures at each corner (with pad_low_v, pad_high_v, pa_tail_a, stb_supply_sens_ps_per_mv for the datasheet) |
| datasheet_run/spec/blocks/CORNER/runs/dac_codes/dac_codes.log | the blocks bench's DAC run at each corner, the lines that the datasheet reads: written by `python3 tests/cases/gen_datasheet_run.py`, each code's supply current 74.9 (tt), 62.3 (ss), 88.1 (ff) uA at code 0 and 0.01 uA more a code |
| datasheet_run/spec/flow/tt_025C_1v80/command.log | the flow bench's figures: route_violations, derate, the two clock periods, the four slacks, logic_area_um2 41235.5, core_area_um2, logic_instances, logic_power_mw 4.82, logic_power_mission_mw 3.91, flow_cpu_min 181.7, flow_wall_min 63.64 |
| datasheet_run/spec/flow/tt_025C_1v80/orfs/logs/sky130hd/celsi_logic/base/ | two of the stock flow's step logs, each its GNU time line typed in (1_2_yosys.log 1:35.15, 5_2_route.log 1:02:03.00: 63.64 minutes together) and a step still running (5_3_fillcell.tmp.log), which the flow's time leaves out |
| datasheet_run/spec/logic/tt_025C_1v80/command.log | the logic bench's counts: cases 15, failures, flagged_timeouts 4, unknown_outputs, and the repair cases' figures (docs/repair.md): repair_cases 21, repair_runs 42, repair_failures 0, repair_two_dead_flagged 1, training_word_clocks_16 3120 (typed in, not a bench run's figures) |

## The commands' inputs

tests/test_commands.py keeps no file here: each case writes its own corner header (signoff's layout: the
first line, .temp, .param vdd and .param vtt, without the kit's includes, which no check reads), cells
netlist, log or run folder under pytest's tmp_path, from the locked limits file's corners and rows, and
each bad case then breaks one thing in it.

## The drawn front end's run, for the datasheet's --drawn table

datasheet_drawn_run/ holds what `python3 -m celsi.datasheet ... --drawn FOLDER` reads from a whole run of
signoff/rx_fe.toml, typed in with known answers for tests/test_commands.py and tests/test_datasheet.py (the layout of each file is the
one that signoff wrote in build/lt runs of the decide bench: values.csv's netlist column says "layout").

| file | what it holds |
|---|---|
| datasheet_drawn_run/report.json | a whole run's verdict (OPEN) and the cell's two figures, area_um2 2071.25 and wiring_fF 388.5 |
| datasheet_drawn_run/commit | the run's commit, the same as datasheet_run/commit's (written by `python3 tests/cases/gen_datasheet_run.py`) |
| datasheet_drawn_run/spec/values.csv | decision_time at each corner, a different number at each: 249.5 (tt), 333.2 (ss), 185.6 (ff) |
| datasheet_drawn_run/spec/table.md | the row's status, met |
