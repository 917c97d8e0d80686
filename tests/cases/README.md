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

The logic bench (celsi.logic_bench) runs every logic_*.json here; tests/test_logic.py reads them as cases.

## The commands' inputs

tests/test_commands.py keeps no file here: each case writes its own corner header (signoff's layout: the
first line, .temp, .param vdd and .param vtt, without the kit's includes, which no check reads), cells
netlist, log or run folder under pytest's tmp_path, from the locked limits file's corners and rows, and
each bad case then breaks one thing in it.
