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

missing.wrdata is named by a test and does not exist.

## The link model's parameters and the logic bench's cases

| file | what it is |
|---|---|
| model_params_tt.json | the link model's parameter file of tt_025C_1v80, written by `python3 -m celsi.blocks` (its "generator") in the run folder of `signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80` (params.json there) and copied here unchanged; the bench logic and tests/test_model.py read it |
| logic_skew_offset_a.json | per-bit input offsets and data skews, unequal, typed in (the reason is in the file) |
| logic_skew_offset_b.json | the same values in the reverse bit order, so that a worst picked by bit index shows |
| logic_offset_wide.json | two bits at +70 and -60 mV of offset, typed in |
| logic_out_of_range.json | bit 5 at +450 mV, beyond the Vref DAC's reach: it must end in its flagged time-out while the other seven train |
| logic_table_*.json | window-table cases of the logic bench, written by `python3 tests/cases/gen_logic_cases.py` (named in each file as its "generator"): for each data bit and delay code the runs of passing Vref codes (or a bit stuck or noisy), the loopback of benches/cocotb/table_loop.py injecting errors elsewhere; each file's "about" says what it tries (docs/logic.md lists them) |
