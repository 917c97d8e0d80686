"""celsi.datasheet on a whole run folder of known answers (tests/cases/datasheet_run) and the drawn front
end's (tests/cases/datasheet_drawn_run).

The folder holds what the datasheet reads from a sign-off run: report.json, the run's commit (commit, as
make signoff and .ci/run write it after a run: ef9818b, whose signoff/pending differs from the project's
file as it is now), spec/values.csv (every locked
row at each of its corners; several values of one row at one corner, the worst of them listed first at one
corner and last at another, against a max bar and a min bar), spec/table.md (each row's status in its
eighth column) and the command logs of the lane and the blocks bench at each corner and of the flow and the
logic bench (each figure a different number at each corner; the lane's with the spare's figures, spare_*,
bit8_*, power_spare_vdd_mw, power_spare_vtt_mw, power_spare_mw and energy_with_spare_pj_per_bit: the data
lanes' kinds of block hold the eight data lanes, the spare's VDD figure is among the VDD blocks' sum, VDD
and VTT add up to the energy with the spare, and the energy without the spare is within the spare's VTT
power of the lanes'; the logic's with the repair cases' figures).
The spare's blocks' device area is celsi.area's on the schematics at the case's commit. The README's table is tested on a copy short
of whole (partial_run: a corner's lane log, two corners' blocks logs and two rows taken out), the
datasheet on the whole folder.
"""

import json
import re
import shutil
import subprocess

import pytest

from celsi import area, datasheet, ngspice

RUN = datasheet.ROOT / "tests" / "cases" / "datasheet_run"
DRAWN_RUN = datasheet.ROOT / "tests" / "cases" / "datasheet_drawn_run"
COMMIT = "ef9818be99d881eb50d23989a7fce246fbc35fe5"      # tests/cases/gen_datasheet_run.py's COMMIT


def cells(text, start):
    """The cells of the one table line that starts with `start`, stripped."""
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"{len(lines)} lines start with {start!r}"
    return [cell.strip() for cell in lines[0].strip().strip("|").split("|")]


def _drop_lines(path, *starts):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith(starts)))


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """The README's table of a run short of whole: the case less the ff lane log, the tt and ss blocks logs
    and the rows prbs and flow_violations (their values and their lines in table.md)."""
    run = tmp_path_factory.mktemp("partial") / "run"
    shutil.copytree(RUN, run)
    for bench, corner in (("lane", "ff_n40C_1v89"), ("blocks", "tt_025C_1v80"), ("blocks", "ss_125C_1v71")):
        shutil.rmtree(run / "spec" / bench / corner)
    _drop_lines(run / "spec" / "values.csv", "prbs,", "flow_violations,")
    abouts = {row["name"]: row["about"] for row in datasheet.locked_rows()}
    _drop_lines(run / "spec" / "table.md", f"| {abouts['prbs']} |", f"| {abouts['flow_violations']} |")
    return datasheet.table(run)


def test_a_row_of_several_values_shows_its_worst_against_its_bar(table):
    # sample_offset (<= 50 ps): tt 40.5 then 56.83, ss 38.02 then 21.0, ff 130.6 then 12.5: the largest each
    row = cells(table, "| sample_offset:")
    assert row[1] == "<= 50 ps" and row[2:5] == ["56.83", "38.02", "130.6"]
    # rx_offset (<= 25 mV): 9.5, 17.82, 3.1 at tt: 17.82
    assert cells(table, "| rx_offset:")[2:5] == ["17.82", "", ""]
    # eye_height (>= 200 mV): 420.9 then 386.7 at ss, the smallest; eye_width (>= 0.65 UI): 0.93 then 0.97
    assert cells(table, "| eye_height:")[1:5] == [">= 200 mV", "", "386.7", ""]
    assert cells(table, "| eye_width:")[1:5] == [">= 0.65 UI", "", "0.93", ""]
    # one value a corner, each in its own corner's column
    assert cells(table, "| vref_below_vtt:")[2:5] == ["139.3", "128.6", "149.6"]


def test_each_rows_status_is_the_run_tables_and_a_row_not_run_says_so(table):
    assert cells(table, "| sample_offset:")[5] == "missed on the schematic"
    assert cells(table, "| eye_height:")[5] == "met on the schematic"
    # a stretch row is marked once, whether or not its status says so
    assert cells(table, "| eye_width_stretch:")[5] == "met on the schematic (stretch)"
    assert cells(table, "| energy_stretch:")[5] == "met on the schematic (stretch)"
    # rows the run did not judge
    assert cells(table, "| flow_violations:")[2:6] == ["", "", "", "not run"]
    assert cells(table, "| prbs:")[5] == "not run"


def test_the_lane_and_blocks_tables_show_each_figure_of_each_corners_log(table):
    assert cells(table, "| data bits compared |")[1:4] == ["1024", "1016", ""]
    assert cells(table, "| bit errors |")[1:4] == ["2", "0", ""]
    assert cells(table, "| pad eye height, worst bit (mV) |")[1:4] == ["420.9", "386.7", ""]
    assert cells(table, "| the model's pad eye height, worst bit (mV) |")[1:4] == ["421.4", "390.4", ""]
    assert cells(table, "| the exhaustive sweep's delay centre |")[1:4] == ["", "", "5.5"]
    # the spare's own figures beside the data lanes'
    assert cells(table, "| the spare's bit errors |")[1:4] == ["0", "1", ""]
    assert cells(table, "| the spare's (lane 8's) bits compared with its own PRBS7 |")[1:4] == ["128", "127", ""]
    assert cells(table, "| Vref code of the spare, lane 8, trained on the model |")[1:4] == ["31", "30", ""]
    assert cells(table, "| energy per data bit with the spare's blocks counted")[1:4] == ["3.175", "3.402", ""]


def test_a_run_without_its_tables_or_with_a_garbled_value_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.table(tmp_path)
    shutil.copytree(RUN, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    for garbled in ("56,83", "56.8x"):                      # a ragged row (the value split in two), no number
        values.write_text((RUN / "spec" / "values.csv").read_text().replace("56.83", garbled))
        with pytest.raises(ValueError):
            datasheet.table(tmp_path / "run")
    values.write_text((RUN / "spec" / "values.csv").read_text().replace(",ps,schematic\n", ",ps\n", 1))
    with pytest.raises(ValueError):
        datasheet.table(tmp_path / "run")                    # a field short
    (tmp_path / "run" / "spec" / "table.md").unlink()
    values.write_text((RUN / "spec" / "values.csv").read_text())
    with pytest.raises(OSError):
        datasheet.table(tmp_path / "run")


# ---- the datasheet (--sheet): the whole case and the drawn front end's ----------------------------------

COMMAND = "python3 -m celsi.datasheet RUN README.md --drawn DRAWN --sheet docs/datasheet.md"


@pytest.fixture(scope="module")
def sheet():
    return datasheet.sheet(RUN, DRAWN_RUN, COMMAND)


def section(text, heading):
    """The text of one '## heading' section of the sheet."""
    return text.split(f"\n## {heading}\n", 1)[1].split("\n## ", 1)[0]


def test_the_sheet_names_its_generator_and_both_runs(sheet):
    assert sheet.startswith(f"<!-- written by {COMMAND} from datasheet.template.md;")
    top = sheet.split("\n## ", 1)[0]
    assert f"Written by `{COMMAND}`" in top
    lane, drawn = cells(top, "| the lane (signoff/celsi.toml), LANE_RUN |"), cells(top, "| the drawn receiver front end")
    # each run by its command and its commit (its folder's file commit), never by its folder
    assert lane[1:5] == ["`signoff run signoff/celsi.toml`", "SIGNOFF OPEN",
                         "version 1.4, name celsi, verdict SIGNOFF OPEN, 2 checks", COMMIT]
    # the drawn run's report says its verdict as a word alone: the sheet says it as the last line prints it
    assert drawn[1:3] == ["`signoff run signoff/rx_fe.toml`", "SIGNOFF OPEN"] and drawn[4] == COMMIT
    # the case's folders are absolute paths of this machine: the sheet holds none of them, nor any other
    assert ngspice.machine_paths(sheet) == [] and RUN.as_posix() not in sheet and DRAWN_RUN.name not in sheet
    assert "{{" not in sheet and "}}" not in sheet
    assert cells(sheet, "| ss_125C_1v71 | ss |")[2:] == ["1.71", "125", "high", "0.855"]


def test_each_row_has_its_figure_at_its_corners_its_status_netlist_and_samples(sheet):
    rows = section(sheet, "The specification's rows")
    assert f"From the run of `signoff run signoff/celsi.toml` at commit {COMMIT} (signoff/celsi.limits.toml):" in rows
    assert f"From the run of `signoff run signoff/rx_fe.toml` at commit {COMMIT} (signoff/rx_fe.limits.toml):" in rows
    # sample_offset (<= 50 ps): the worst of each corner's two values, in its corner's column
    row = cells(rows, "| sample_offset:")
    assert row[1:9] == ["<= 50 ps", "56.83", "38.02", "130.6", "missed on the schematic", "schematic; transistors",
                        "tt 1024 bits compared of 1216 simulated; ss 1016 bits compared of 1208 simulated; "
                        "ff 1032 bits compared of 1224 simulated"]
    # a row at one corner: its bits are that corner's
    assert cells(rows, "| eye_height:")[2:9] == ["", "386.7", "", "met on the schematic",
                                                  "schematic; transistors, receiver front end extracted",
                                                  "ss 1016 bits compared of 1208 simulated"]
    assert cells(rows, "| rx_offset:")[2:9] == ["17.82", "", "", "met on the schematic", "schematic; transistors",
                                                 "30 mismatch samples (the locked row's), values tt 3"]
    assert cells(rows, "| trim_step:")[7] == "32 codes, values ss 1"
    assert cells(rows, "| vref_above_vtt:")[2:5] == ["139.1", "128.4", "149.8"]
    assert cells(rows, "| vref_above_vtt:")[7] == "64 codes, values tt 1, ss 1, ff 1"
    assert cells(rows, "| logic_timeout:")[2] == "4" and cells(rows, "| logic_timeout:")[7] == "15 cases of the logic bench"
    assert cells(rows, "| slack_hold_fast:")[1:7] == [">= 0 ns", "0.051", "", "", "met", "schematic; flow"]
    # the drawn front end's row, on its extracted layout, and the cell's figures
    assert cells(rows, "| decision_time:")[1:7] == ["<= 350 ps", "249.5", "333.2", "185.6", "met", "layout; extracted layout"]
    assert cells(rows, "| area of the drawn cell")[1] == "2071"
    # the model's rows say the noise and jitter that the model assumes, each corner's
    assert ("noise tt 0.3887, ss 0.4661, ff 0.354 mV rms and the sampling jitter tt 3.271, ss 3.887, ff 2.183 ps rms"
            in rows)
    # every locked row of both files, once
    names = [row["name"] for row in datasheet.locked_rows()] + [row["name"] for row in datasheet.locked_rows("rx_fe.limits.toml")]
    assert [line.split(":")[0][2:] for line in rows.splitlines() if re.match(r"\| \w+: ", line)] == names


def test_a_row_not_measured_stands_where_the_runs_pending_list_holds_it(tmp_path):
    """slack_setup_slow is on signoff/pending at the case's commit: with no value and signoff's status of a
    row not measured, the sheet gives it as not run, with no samples; latency, which that list does not
    hold, is refused (SHEET_BROKEN)."""
    shutil.copytree(RUN, tmp_path / "run")
    _drop_lines(tmp_path / "run" / "spec" / "values.csv", "slack_setup_slow,")
    _put(tmp_path / "run" / "spec" / "table.md", "| 0.412 | ns | tt_025C_1v80 | 0.412 | 0.412 | met |",
         "|  | ns |  |  |  | not measured |")
    text = datasheet.sheet(tmp_path / "run", DRAWN_RUN, COMMAND)
    assert "row slack_setup_slow (>= 0 ns): no value, not measured" in section(text, "The logic's area and timing")
    rows = section(text, "The specification's rows")
    assert cells(rows, "| slack_setup_slow:")[1:8] == [">= 0 ns", "", "", "", "not measured",
                                                        "not run: its part is not built (Pending)", "none"]


def test_a_value_with_no_netlist_named_says_so(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    _put(tmp_path / "run" / "spec" / "values.csv", "logic_reset,tt_025C_1v80,0,outputs,schematic", "logic_reset,tt_025C_1v80,0,outputs,")
    text = datasheet.sheet(tmp_path / "run", DRAWN_RUN, COMMAND)
    assert cells(text, "| logic_reset:")[6] == "no netlist named; logic"
    assert cells(text, "| logic_bench:")[6] == "schematic; logic on the model"


def test_latency_energy_and_power_at_each_corner(sheet):
    latency = section(sheet, "Latency")
    assert cells(latency, "| serialiser's last clock edge")[1:] == ["0.8731", "1.012", "0.7015"]
    assert cells(latency, "| word to word, tx_data")[1:] == ["4", "5", "3"]
    # cycles times the flow's word clock period (8 ns)
    assert cells(latency, "| word to word in ns")[1:] == ["32", "40", "24"]
    assert "row latency (<= 1.5 ns): ss 1.012 ns, met on the schematic" in latency
    power = section(sheet, "Power and energy")
    # the energy row's figure (the spare's blocks left out), then with them counted
    assert cells(power, "| lane energy per data bit")[1:] == ["2.883", "3.093", "3.497"]
    assert cells(power, "| the same with the spare's blocks counted")[1:] == ["3.175", "3.402", "3.853"]
    # the energy with the spare times 16 Gb/s: 3.175 pJ x 16e9 /s = 50.8 mW, the nine lanes' VDD and VTT
    assert cells(power, "| the lane's VDD and VTT power")[1:] == ["50.8", "54.43", "61.65"]
    assert cells(power, "| a preamp's tail current")[1:] == ["180", "155", "205"]
    # 10 x VDD x tail, each corner's VDD: 10 x 1.8 x 180 uA = 3.24 mW, 10 x 1.71 x 155 uA = 2.6505 mW,
    # 10 x 1.89 x 205 uA = 3.8745 mW (each to four digits from its binary value)
    assert cells(power, "| the lane's 10 preamps' tails")[1:] == ["3.24", "2.651", "3.874"]
    # the DAC's supply at codes 0 .. 63: 74.9 uA at code 0 and 0.01 uA more a code at tt (62.3 at ss, 88.1 at ff)
    assert cells(power, "| a Vref DAC's supply current from VDD, the least")[1:] == ["74.9", "62.3", "88.1"]
    assert cells(power, "| the same, the largest")[1:] == ["75.53", "62.93", "88.73"]
    # the eight data lanes' DACs (power_dac_mw's), 8 x VDD x the largest: 8 x 1.8 V x 75.53 uA = 1.0876 mW,
    # 8 x 1.71 x 62.93 = 0.8609, 8 x 1.89 x 88.73 = 1.3416
    assert cells(power, "| the 8 data lanes' DACs from VDD")[1:] == ["1.088", "0.8609", "1.342"]
    # power by block: each block's figure from each corner's lane log, their VDD sum, and VDD with VTT
    power, shares = power.split("(pJ/bit) |", 1)
    # the data lanes' kinds of block hold the eight data lanes; the spare's VDD is one figure of its own
    assert cells(power, "| the eight data lanes' serialisers, ser8")[1:] == ["5.42", "5.69", "6.667"]
    assert cells(power, "| the eight data lanes' deserialisers, des8")[1:] == ["4.71", "4.978", "5.867"]
    assert cells(power, "| the spare, lane 8: all its VDD blocks together")[1:] == ["2.887", "2.961", "3.46"]
    assert cells(power, "| the ten terminations, rx_term")[1:] == ["16.5", "18.4", "20.49"]
    assert cells(power, "| clk_buf, which drives clk_e and clk_o")[1:] == ["3.4", "3.8", "4.2"]
    assert cells(power, "| des_div, the byte's word clock")[1:] == ["0.4", "0.472", "0.5"]
    assert cells(power, "| VDD, the blocks' sum |")[1:] == ["34.3", "36.03", "41.16"]
    assert cells(power, "| VDD and VTT, the lane's whole power |")[1:] == ["50.8", "54.43", "61.65"]
    # the same over 16 Gb/s: 5.42 mW / 16 Gb/s = 0.33875 pJ/bit, 2.887 / 16 = 0.1804; the energies' own rows last
    assert cells(shares, "| the eight data lanes' serialisers, ser8")[1:] == ["0.3388", "0.3556", "0.4167"]
    assert cells(shares, "| the spare, lane 8: all its VDD blocks together")[1:] == ["0.1804", "0.1851", "0.2163"]
    assert cells(shares, "| VDD, the blocks' sum |")[1:] == ["2.144", "2.252", "2.573"]
    assert cells(shares, "| the lane's energy per data bit with the spare's blocks counted |")[1:] == \
        ["3.175", "3.402", "3.853"]
    assert cells(shares, "| the lane's energy per data bit, the spare's blocks left out")[1:] == ["2.883", "3.093", "3.497"]
    assert "each kind of block takes its supply through a 0 V source of its own" in power
    assert "The logic: 4.82 mW" in shares
    assert "and 3.91 mW in mission mode" in shares       # its own figure, not the default activity's


def test_the_spares_cost_its_figures_power_and_energy_at_each_corner(sheet):
    spare = section(sheet, "The spare's cost")
    assert "row prbs_spare (<= 0 bits): tt 0, ss 1, ff 0 bits, missed on the schematic" in spare
    assert cells(spare, "| bits compared on the spare")[1:] == ["128", "127", "129"]
    assert cells(spare, "| the spare's bit errors |")[1:] == ["0", "1", "0"]
    assert cells(spare, "| the spare's pad eye height (mV) |")[1:] == ["418.2", "381.5", "441.9"]
    assert cells(spare, "| the spare's latency")[1:] == ["0.8702", "1.009", "0.6993"]
    # its power: one figure from VDD (all its blocks, not split) and one from VTT (its termination)
    assert "Its power is two figures, one from VDD and one from VTT" in spare
    assert "its blocks are not split" in spare
    assert "the spare's ser8" not in spare and "power_spare_ser" not in spare
    assert cells(spare, "| the spare's blocks from VDD, all of them in one figure")[1:] == ["2.887", "2.961", "3.46"]
    assert cells(spare, "| the spare's rx_term, from VTT")[1:] == ["1.83", "2.04", "2.276"]
    # its power, VDD's and VTT's: tt 2.887 + 1.83 = 4.717 mW
    assert cells(spare, "| the spare's power, VDD and VTT (mW) |")[1:] == ["4.717", "5.001", "5.736"]
    # of the lane's whole power, energy with the spare times 16 Gb/s: 4.717 / 50.8 = 9.285 %
    assert cells(spare, "| the same as a share of the lane's whole power")[1:] == ["9.285", "9.188", "9.304"]
    # over 16 Gb/s: 4.717 mW / 16e9 /s = 0.2948 pJ/bit
    assert cells(spare, "| the same over the lane's 16 Gb/s (pJ/bit) |")[1:] == ["0.2948", "0.3126", "0.3585"]
    assert cells(spare, "| energy per data bit, the spare's blocks left out")[1:] == ["2.883", "3.093", "3.497"]
    assert cells(spare, "| energy per data bit with the spare's blocks counted")[1:] == ["3.175", "3.402", "3.853"]
    # 3.175 - 2.88269 = 0.29231 pJ/bit
    assert cells(spare, "| the difference: the spare's cost per data bit")[1:] == ["0.2923", "0.3094", "0.3561"]


def test_the_spares_blocks_device_area_from_the_schematics_at_the_runs_commit(sheet):
    spare = section(sheet, "The spare's cost")
    assert f"as committed at the lane run's commit {COMMIT}" in spare
    assert f"`python3 -m celsi.area BLOCK --commit {COMMIT}`" in spare
    assert "a lower bound of a layout's area, not a layout's area" in spare
    measured = area.block_areas(["ser8", "sstl_drv", "ubump_pad", "rx_term", "vref_dac6", "des8", "rx_fe"], commit=COMMIT)
    # rx_term: three res_high_po 5.73 x 4.015 um; two pads, each its 6.45 x 6.45 um MIM and 13 + 13 um2 of diodes
    assert cells(spare, "| rx_term |")[1:] == ["1", "69.02", "69.02", "the schematic's devices"]
    assert cells(spare, "| ubump_pad, the near-end")[1:4] == ["2", "67.6", "135.2"]
    for block, start in (("ser8", "| ser8: "), ("sstl_drv", "| sstl_drv |"), ("vref_dac6", "| vref_dac6 |"),
                         ("des8", "| des8 |")):
        assert cells(spare, start)[2] == datasheet.shown(measured[block].total), block
    # rx_fe: the drawn run's area, beside its schematic's device area
    assert cells(spare, "| rx_fe |")[1:4] == ["1", "2071", "2071"]
    assert f"its schematic's device area is {datasheet.shown(measured['rx_fe'].total)} um2" in spare
    total = sum(count * measured[block].total for block, count, _ in datasheet.AREA_BLOCKS) + 2071.25
    assert cells(spare, "| the spare lane's blocks |")[3] == datasheet.shown(total)
    assert cells(spare, "| CELSI16's two spare lanes |")[3] == datasheet.shown(2 * total)


def test_the_rows_table_has_the_spare_at_three_corners_and_the_repairs_rows(sheet):
    rows = section(sheet, "The specification's rows")
    assert cells(rows, "| prbs_spare:")[1:9] == ["<= 0 bits", "0", "1", "0", "missed on the schematic",
                                                  "schematic; transistors",
                                                  "tt 128 bits compared on the spare, lane 8; ss 127 bits compared on "
                                                  "the spare, lane 8; ff 129 bits compared on the spare, lane 8"]
    samples = "21 repair cases of the logic bench (the 16-bit lane's), 42 runs"
    assert cells(rows, "| repair:")[1:9] == ["<= 0 cases", "0", "", "", "met", "schematic; logic on the model", samples]
    assert cells(rows, "| repair_flagged:")[1:9] == [">= 1 cases", "1", "", "", "met", "schematic; logic on the model",
                                                      samples]
    assert cells(rows, "| training_time_16:")[1:9] == ["<= 4000 cycles", "3120", "", "", "met",
                                                        "schematic; logic on the model", samples]
    # the byte cases' rows keep their own samples
    assert cells(rows, "| logic_timeout:")[7] == "15 cases of the logic bench"


def test_a_netlist_of_the_spares_blocks_refused_stops_the_sheet(monkeypatch):
    def refused(blocks, commit=None, root=None):
        raise area.AreaError("cells/des8.spice, line 3: element r1 is no kit device")
    monkeypatch.setattr(datasheet.area, "block_areas", refused)
    with pytest.raises(datasheet.IncompleteRun, match="the device area of the spare's blocks: cells/des8.spice, line 3"):
        datasheet.sheet(RUN, DRAWN_RUN, COMMAND)


def test_the_change_table_gives_each_change_its_figures(sheet):
    changes = section(sheet, "What changed, and why")
    supply = cells(changes, "| One 1.8 V supply")[2]
    assert "tt 0.8731, ss 1.012, ff 0.7015 ns" in supply
    source = cells(changes, "| A 300 ohm source")[2]
    # pad_high_v less pad_low_v: tt 1.1249 - 0.6751, ss 1.0397 - 0.6522, ff 1.2113 - 0.7025 (V), in mV
    assert "tt 449.8, ss 387.5, ff 508.8 mVpp" in source
    assert "pull-up tt 300.8, ss 357.5, ff 252.8 ohm, pull-down tt 301.3, ss 364, ff 248.9 ohm" in source
    assert "tt 420.9, ss 386.7, ff 446.7 mV" in source
    assert "tt 119.8, ss 138, ff 102.7 fF" in cells(changes, "| Microbump pads")[2]
    strobe = cells(changes, "| No DLL")[2]
    assert "row trim_range (>= 400 ps): ss 507.4 ps, met on the schematic" in strobe
    assert "tt 374.1, ss 517.7, ff 248.1 ps" in strobe
    assert "row sample_offset (<= 50 ps): tt 56.83, ss 38.02, ff 130.6 ps, missed on the schematic" in strobe


def test_the_flows_figures_and_rows(sheet):
    flow = section(sheet, "The logic's area and timing")
    assert "The flow bench's log `spec/flow/tt_025C_1v80/command.log` of the lane's run" in flow
    assert cells(flow, "| worst setup slack, slow Liberty corner (ns) |")[1] == "0.412"
    assert cells(flow, "| worst hold slack, fast Liberty corner (ns) |")[1] == "0.051"
    assert cells(flow, "| standard-cell area (um2) |")[1] == "41236"
    assert cells(flow, "| core area (um2) |")[1] == "90000"
    assert cells(flow, "| cell instances |")[1] == "5120"
    # two step logs: 1:35.15 and 1:02:03.00, 95.15 s + 3723 s = 63.64 minutes (the .tmp.log not counted)
    assert cells(flow, "| the flow's time: its steps' elapsed times")[1] == "63.6"
    assert "row slack_setup_fast (>= 0 ns): tt 1.93 ns, met" in flow


def pending_at(commit):
    """[(key, reason)] of signoff/pending as committed at `commit` (git show), read here on its own."""
    text = subprocess.run(["git", "-C", str(datasheet.ROOT), "show", f"{commit}:signoff/pending"], capture_output=True,
                          text=True, check=True).stdout
    return [tuple(part.strip() for part in line.split(None, 1)) for line in text.splitlines()
            if line.strip() and not line.startswith("#")]


def pending_rows(text):
    """[(key, reason)] of the sheet's pending table."""
    pending = section(text, "Pending")
    return [tuple(cells(line, "|")) for line in pending.splitlines() if line.startswith("| ") and "---" not in line][1:]


def test_the_pending_list_is_read_at_the_runs_commit_and_says_so(sheet, tmp_path):
    assert f"From signoff/pending as committed at the run's commit {COMMIT} (git show)." in section(sheet, "Pending")
    expected = [(key, reason.replace("|", "/")) for key, reason in pending_at(COMMIT)]
    assert pending_rows(sheet) == expected
    # the project's file as it is now differs from the run's, so the sheet shows which it read
    now = datasheet.parse_pending((datasheet.ROOT / "signoff" / "pending").read_text())
    assert dict(now).get("celsi:spec:slack_setup_slow") != dict(expected)["celsi:spec:slack_setup_slow"]
    found = datasheet.parse_pending("# a comment\n\ncelsi:spec:row_a   first reason\nthing_b second | reason\n")
    assert found == [("celsi:spec:row_a", "first reason"), ("thing_b", "second | reason")]
    with pytest.raises(datasheet.IncompleteRun, match="row_a has no reason"):
        datasheet.parse_pending("celsi:spec:row_a\n")


def test_the_runs_commit_names_the_run_and_its_pending_list(tmp_path):
    head = subprocess.run(["git", "-C", str(datasheet.ROOT), "rev-parse", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "commit").write_text(head + "\n")
    text = datasheet.sheet(tmp_path / "run", DRAWN_RUN, COMMAND)
    assert cells(text, "| the lane (signoff/celsi.toml), LANE_RUN |")[4] == head
    assert cells(text, "| the drawn receiver front end (signoff/rx_fe.toml), DRAWN_RUN |")[4] == COMMIT
    assert f"as committed at the run's commit {head}" in section(text, "Pending")
    assert pending_rows(text) == [(key, reason.replace("|", "/")) for key, reason in pending_at(head)]


@pytest.mark.parametrize("commit, words", [
    (None, "no such file"), ("", "the file is empty"), ("ef9818b", "not one commit's 40 hexadecimal digits"),
    (COMMIT + "\n" + COMMIT, "not one commit's"), (COMMIT + " with uncommitted changes", "no commit names it"),
    ("0" * 40, "no commit of the project")])
@pytest.mark.parametrize("which", ["lane", "drawn"])
def test_a_run_that_no_commit_names_has_no_datasheet(commit, words, which, tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.copytree(DRAWN_RUN, tmp_path / "drawn")
    broken = tmp_path / ("run" if which == "lane" else "drawn") / "commit"
    broken.unlink() if commit is None else broken.write_text(commit + "\n")
    with pytest.raises(datasheet.IncompleteRun, match=words):
        datasheet.sheet(tmp_path / "run", tmp_path / "drawn", COMMAND)


def test_the_template_must_name_each_part_once_known(tmp_path):
    template = tmp_path / "template.md"
    text = datasheet.TEMPLATE.read_text()
    for broken, words in ((text.replace("{{flow}}", ""), "lacks flow"), (text + "{{nokit}}\n", "no part nokit")):
        template.write_text(broken)
        with pytest.raises(datasheet.IncompleteRun, match=words):
            datasheet.sheet(RUN, DRAWN_RUN, COMMAND, template=template)


def test_the_sheet_gives_an_own_row_of_the_run_its_netlist_and_samples(tmp_path):
    # the case's run with signoff/celsi.toml's des_word_setup (every corner) and des_word_hold_cold (the
    # slow corner at -40 C) added, as signoff writes them
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write("des_word_setup,tt_025C_1v80,439.2,ps,schematic\ndes_word_setup,ss_125C_1v71,441.4,ps,schematic\n"
                     "des_word_setup,ff_n40C_1v89,424.8,ps,schematic\n"
                     "des_word_hold_cold,ss_125C_1v71 temp=-40,291.3,ps,schematic\n")
    own = {row["name"]: row for row in datasheet.own_rows()}
    with open(run / "spec" / "table.md", "a") as stream:
        for name, worst in (("des_word_setup", "424.8"), ("des_word_hold_cold", "291.3")):
            stream.write(f"| {own[name]['about']} | at least 200 | {worst} | ps | ss_125C_1v71 | {worst} | {worst} | "
                         "met on the schematic |\n")
    rows = section(datasheet.sheet(run, DRAWN_RUN, COMMAND), "The specification's rows")
    assert cells(rows, "| des_word_setup (the project's row, not the specification's):")[1:9] == [
        ">= 200 ps", "439.2", "441.4", "424.8", "met on the schematic", "schematic; transistors",
        "values tt 1, ss 1, ff 1"]
    assert cells(rows, "| des_word_hold_cold (the project's row, not the specification's):")[1:9] == [
        ">= 200 ps", "", "291.3", "", "met on the schematic", "schematic; transistors", "values ss 1"]
    # the own rows the run lacks are not shown
    assert "| des_bits (the project's row" not in rows


# ---- the command: README and datasheet from one run, or neither ------------------------------------------

README = "# A README\n\n<!-- results: begin -->\nold\n<!-- results: end -->\n\n<!-- drawn results: begin -->\nold drawn\n" \
         "<!-- drawn results: end -->\n"
OLD_SHEET = "old sheet\n"


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(RUN, tmp_path / "celsi")
    shutil.copytree(DRAWN_RUN, tmp_path / "rx_fe")
    (tmp_path / "README.md").write_text(README)
    (tmp_path / "datasheet.md").write_text(OLD_SHEET)
    return tmp_path


def run_command(runs, *more):
    return datasheet.main([str(runs / "celsi"), str(runs / "README.md"), "--drawn", str(runs / "rx_fe"),
                           "--sheet", str(runs / "datasheet.md"), *more])


def test_the_readme_and_the_datasheet_are_written_from_the_same_run(runs, capsys):
    assert run_command(runs) == 0, capsys.readouterr().err
    readme, text = (runs / "README.md").read_text(), (runs / "datasheet.md").read_text()
    assert f"<!-- written by python3 -m celsi.datasheet from the run of signoff run signoff/celsi.toml at commit " \
           f"{COMMIT} -->" in readme
    assert f"<!-- written by python3 -m celsi.datasheet from the run of signoff run signoff/rx_fe.toml at commit " \
           f"{COMMIT} -->" in readme
    assert f"| the lane (signoff/celsi.toml), LANE_RUN | `signoff run signoff/celsi.toml` | SIGNOFF OPEN |" in text
    # each README table of rows states its run's verdict in its heading line (both runs' are OPEN)
    headings = [line for line in readme.splitlines() if line.startswith("| Row (the specification's) |")]
    assert len(headings) == 2 and all(line.endswith(" | Status (the run's verdict: SIGNOFF OPEN) |") for line in headings)
    # the command as the sheet gives it: the runs by their names in its table, the files by their names
    # (these are outside the project)
    assert text.startswith("<!-- written by python3 -m celsi.datasheet LANE_RUN README.md --drawn DRAWN_RUN "
                           "--sheet datasheet.md from datasheet.template.md;")
    # every folder here is an absolute path of this machine: neither file takes one in
    assert ngspice.machine_paths(readme) == [] and ngspice.machine_paths(text) == []
    assert str(runs) not in readme and str(runs) not in text
    # the same row, the same figures in both
    assert cells(readme, "| sample_offset:")[2:6] == cells(text, "| sample_offset:")[2:6] == \
        ["56.83", "38.02", "130.6", "missed on the schematic"]
    assert cells(readme, "| decision_time:")[2:6] == cells(text, "| decision_time:")[2:6]
    assert sorted(p.name for p in runs.iterdir() if p.name.startswith(".")) == []


def _put(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


SHEET_BROKEN = {
    # name: (how the runs are broken, words the line must hold)
    "no flow log": (lambda r: shutil.rmtree(r / "celsi" / "spec" / "flow"), ["flow", "0 command logs"]),
    "two flow logs": (lambda r: shutil.copytree(r / "celsi" / "spec" / "flow" / "tt_025C_1v80",
                                                r / "celsi" / "spec" / "flow" / "ss_125C_1v71"), ["2 command logs"]),
    "a flow figure missing": (lambda r: _drop_lines(r / "celsi" / "spec" / "flow" / "tt_025C_1v80" / "command.log",
                                                    "logic_power_mw"), ["no figure logic_power_mw"]),
    "the mission power missing": (lambda r: _drop_lines(r / "celsi" / "spec" / "flow" / "tt_025C_1v80" / "command.log",
                                                        "logic_power_mission_mw"), ["no figure logic_power_mission_mw"]),
    "a garbled flow figure": (lambda r: _put(r / "celsi" / "spec" / "flow" / "tt_025C_1v80" / "command.log",
                                             "setup_slack_slow_ns = 0.412", "setup_slack_slow_ns = 0.4x2"),
                              ["setup_slack_slow_ns", "'0.4x2' is not a number"]),
    "a flow step log without its elapsed time": (lambda r: _put(
        r / "celsi" / "spec" / "flow" / "tt_025C_1v80" / "orfs" / "logs" / "sky130hd" / "celsi_logic" / "base"
        / "5_2_route.log", "Elapsed time: 1:02:03.00", "Elapsed: 1:02:03.00"), ["5_2_route.log", "no line"]),
    "no flow step logs": (lambda r: shutil.rmtree(r / "celsi" / "spec" / "flow" / "tt_025C_1v80" / "orfs"),
                          ["step logs: none"]),
    "no logic log": (lambda r: (r / "celsi" / "spec" / "logic" / "tt_025C_1v80" / "command.log").unlink(),
                     ["logic", "0 command logs"]),
    "a lane figure missing at a corner": (lambda r: _drop_lines(
        r / "celsi" / "spec" / "lane" / "ss_125C_1v71" / "command.log", "latency_ns"), ["ss_125C_1v71", "no figure latency_ns"]),
    "a blocks figure not a number": (lambda r: _put(r / "celsi" / "spec" / "blocks" / "ff_n40C_1v89" / "command.log",
                                                    "pa_tail_a = 0.000205", "pa_tail_a = nan"), ["pa_tail_a", "'nan'"]),
    "no DAC run log": (lambda r: (r / "celsi" / "spec" / "blocks" / "ss_125C_1v71" / "runs" / "dac_codes" /
                                  "dac_codes.log").unlink(), ["DAC run log", "ss_125C_1v71", "no such file"]),
    "a DAC code's supply garbled": (lambda r: _put(r / "celsi" / "spec" / "blocks" / "tt_025C_1v80" / "runs" / "dac_codes" /
                                                   "dac_codes.log", "supply_ua 75.1\n", "supply_ua 75.x\n"),
                                    ["DAC run log", "tt_025C_1v80", "not numbers"]),
    "a row not measured": (lambda r: (_drop_lines(r / "celsi" / "spec" / "values.csv", "slack_hold_fast,"),
                                      _put(r / "celsi" / "spec" / "table.md", "| 0.051 | met |", "| 0.051 | not measured |")),
                           ["row slack_hold_fast", "tt_025C_1v80", "the datasheet gives every row"]),
    "a row not measured that the run's pending list does not hold": (lambda r: (
        _drop_lines(r / "celsi" / "spec" / "values.csv", "latency,"),
        _put(r / "celsi" / "spec" / "table.md", "| 1.012 | ns | ss_125C_1v71 | 1.012 | 1.012 | met on the schematic |",
             "|  | ns |  |  |  | not measured |")),
        ["row latency", "not measured", "ss_125C_1v71", "signoff/pending"]),
    "a power figure missing": (lambda r: _drop_lines(r / "celsi" / "spec" / "lane" / "ff_n40C_1v89" / "command.log",
                                                     "power_strobe_trim_mw"), ["ff_n40C_1v89", "no figure power_strobe_trim_mw"]),
    "the blocks' power not adding up to VDD's": (lambda r: _put(
        r / "celsi" / "spec" / "lane" / "tt_025C_1v80" / "command.log", "power_ser_mw = 5.42", "power_ser_mw = 5.52"),
        ["tt_025C_1v80", "the VDD blocks' powers (the spare's power_spare_vdd_mw among them) add up to 34.4 mW, "
                         "not 34.3 mW"]),
    "VDD and VTT not adding up to the energy": (lambda r: _put(
        r / "celsi" / "spec" / "lane" / "ss_125C_1v71" / "command.log", "power_vtt_mw = 18.4", "power_vtt_mw = 9.2"),
        ["ss_125C_1v71", "power_vdd_mw and power_vtt_mw add up to 45.232 mW, not 54.432 mW"]),
    "a lane run of the byte without its spare": (lambda r: _drop_lines(
        r / "celsi" / "spec" / "lane" / "ss_125C_1v71" / "command.log", "spare_", "bit8_", "power_spare_",
        "energy_with_spare_"), ["ss_125C_1v71", "no figure spare_bits_checked", "the byte without its spare (lane 8)"]),
    "a lane run without the spare's energy": (lambda r: _drop_lines(
        r / "celsi" / "spec" / "lane" / "ff_n40C_1v89" / "command.log", "energy_with_spare_"),
        ["ff_n40C_1v89", "no figure energy_with_spare_pj_per_bit"]),
    # the spare's VDD is among VDD's blocks: more of it (its own sum kept) breaks VDD's sum
    "the spare's VDD not adding up in VDD's": (lambda r: [_put(
        r / "celsi" / "spec" / "lane" / "tt_025C_1v80" / "command.log", old, new) for old, new in (
            ("power_spare_vdd_mw = 2.887", "power_spare_vdd_mw = 2.987"), ("power_spare_mw = 4.717", "power_spare_mw = 4.817"))],
        ["tt_025C_1v80", "the VDD blocks' powers (the spare's power_spare_vdd_mw among them) add up to 34.4 mW, "
                         "not 34.3 mW"]),
    "the spare's VDD figure missing": (lambda r: _drop_lines(
        r / "celsi" / "spec" / "lane" / "ss_125C_1v71" / "command.log", "power_spare_vdd_mw"),
        ["ss_125C_1v71", "no figure power_spare_vdd_mw", "the byte without its spare (lane 8)"]),
    "the spare's VTT figure missing": (lambda r: _drop_lines(
        r / "celsi" / "spec" / "lane" / "ff_n40C_1v89" / "command.log", "power_spare_vtt_mw"),
        ["ff_n40C_1v89", "no figure power_spare_vtt_mw"]),
    "the spare's VTT figure garbled": (lambda r: _put(
        r / "celsi" / "spec" / "lane" / "tt_025C_1v80" / "command.log", "power_spare_vtt_mw = 1.83",
        "power_spare_vtt_mw = 1.8.3"), ["tt_025C_1v80", "power_spare_vtt_mw", "'1.8.3' is not a number"]),
    "the spare's power not its VDD and VTT": (lambda r: _put(
        r / "celsi" / "spec" / "lane" / "tt_025C_1v80" / "command.log", "power_spare_mw = 4.717", "power_spare_mw = 5.717"),
        ["power_spare_vdd_mw and power_spare_vtt_mw add up to 4.717 mW, not 5.717 mW"]),
    "the energy without the spare beyond its bounds": (lambda r: _put(
        r / "celsi" / "spec" / "lane" / "ff_n40C_1v89" / "command.log", "energy_pj_per_bit = 3.49688",
        "energy_pj_per_bit = 3.3"), ["ff_n40C_1v89", "energy_pj_per_bit 3.3 pJ/bit leaves 15.1 mW"]),
    "a repair figure missing": (lambda r: _drop_lines(r / "celsi" / "spec" / "logic" / "tt_025C_1v80" / "command.log",
                                                      "training_word_clocks_16"),
                                ["no figure training_word_clocks_16"]),
    "values without a netlist column": (lambda r: (r / "celsi" / "spec" / "values.csv").write_text("".join(
        line.rsplit(",", 1)[0] + "\n" for line in (r / "celsi" / "spec" / "values.csv").read_text().splitlines(keepends=True))),
                                        ["no netlist column"]),
    "no drawn run": (lambda r: shutil.rmtree(r / "rx_fe"), ["no such folder"]),
    "the drawn cell's area missing": (lambda r: _put(r / "rx_fe" / "report.json", '"rx_fe.area_um2"', '"rx_fe.other"'),
                                      ["no figure rx_fe.area_um2"]),
    "a partial run": (lambda r: _put(r / "celsi" / "report.json", "SIGNOFF OPEN", "SIGNOFF PARTIAL"), ["PARTIAL"]),
    "a failed run": (lambda r: _put(r / "celsi" / "report.json", "SIGNOFF OPEN", "SIGNOFF FAIL"),
                     ["verdict SIGNOFF FAIL", "not written"]),
    "a failed drawn run": (lambda r: _put(r / "rx_fe" / "report.json", '"OPEN"', '"FAIL"'),
                           ["rx_fe", "verdict SIGNOFF FAIL"]),
    "a report with no verdict": (lambda r: _put(r / "celsi" / "report.json", '"verdict": "SIGNOFF OPEN", ', ""),
                                 ["no verdict"]),
    "no commit of the lane's run": (lambda r: (r / "celsi" / "commit").unlink(), ["commit", "no such file"]),
    "the drawn run of a changed tree": (lambda r: _put(r / "rx_fe" / "commit", COMMIT, COMMIT + " with uncommitted changes"),
                                        ["uncommitted changes"]),
    "a sheet whose folder does not exist": (lambda r: None, ["no such file or directory"]),
}


@pytest.mark.parametrize("case", list(SHEET_BROKEN))
def test_the_command_never_writes_either_file_from_less_than_two_whole_runs(case, runs, capsys):
    breaking, words = SHEET_BROKEN[case]
    breaking(runs)
    if case == "a sheet whose folder does not exist":
        status = datasheet.main([str(runs / "celsi"), str(runs / "README.md"), "--drawn", str(runs / "rx_fe"),
                                 "--sheet", str(runs / "none" / "datasheet.md")])
    else:
        status = run_command(runs)
    out, err = capsys.readouterr()
    assert status == 1 and out == "" and len(err.splitlines()) == 1 and err.startswith("datasheet: ")
    for word in words:
        assert word in err.lower() if word.islower() else word in err, err
    assert (runs / "README.md").read_text() == README
    if case != "a sheet whose folder does not exist":
        assert (runs / "datasheet.md").read_text() == OLD_SHEET
    assert sorted(p.name for p in runs.iterdir() if p.name.startswith(".")) == []


@pytest.mark.parametrize("verdict, words", [("SIGNOFF FAIL", ["verdict SIGNOFF FAIL", "not written"]),
                                            (None, ["no verdict"])])
def test_the_readme_alone_is_not_written_from_a_failed_run_or_one_without_a_verdict(verdict, words, runs, capsys):
    report = json.loads((runs / "celsi" / "report.json").read_text())
    report.pop("verdict")
    if verdict:
        report["verdict"] = verdict
    (runs / "celsi" / "report.json").write_text(json.dumps(report))
    status = datasheet.main([str(runs / "celsi"), str(runs / "README.md")])
    out, err = capsys.readouterr()
    assert status == 1 and out == "" and len(err.splitlines()) == 1 and "Traceback" not in err
    assert err.startswith("datasheet: report ") and all(word in err for word in words), err
    assert (runs / "README.md").read_text() == README


def test_the_sheet_needs_the_drawn_run(runs, capsys):
    status = datasheet.main([str(runs / "celsi"), str(runs / "README.md"), "--sheet", str(runs / "datasheet.md")])
    assert status == 1 and "--sheet needs --drawn" in capsys.readouterr().err
    assert (runs / "README.md").read_text() == README and (runs / "datasheet.md").read_text() == OLD_SHEET


# ---- the template's pins against the sources --------------------------------------------------------------

PORT = re.compile(r"(input|output)\s+(?:wire\s+)?logic\s*(?:\[([^\]]+):0\])?\s+(\w+)")


def rtl_ports(module):
    """[(direction, width as the template gives it, name)] of rtl/MODULE.sv's port list: a width [N:0] as
    N + 1, a width [K*BITS-1:0] as 'K BITS', none as 1."""
    text = (datasheet.ROOT / "rtl" / f"{module}.sv").read_text()
    header = re.split(rf"module {module}\s*(?:#\(.*?\)\s*)?\(", text, maxsplit=1, flags=re.S)[1].split(");", 1)[0]
    ports = []
    for direction, msb, name in PORT.findall(header):
        bits = re.fullmatch(r"(\d+)\*BITS-1", msb.replace(" ", ""))
        width = f"{bits.group(1)} BITS" if bits else str(int(msb) + 1) if msb else "1"
        ports.append((direction.removesuffix("put"), width, name))
    return ports


def port_table(heading):
    """{name: (direction, width)} of the template's port table under '### heading', each row's first cell
    naming one port or several (`a` `b`); an assertion where a name is in two rows."""
    text = datasheet.TEMPLATE.read_text().split(f"### {heading}", 1)[1].split("\n### ", 1)[0]
    found = {}
    for line in text.splitlines():
        if not line.startswith("| `"):
            continue
        row = [cell.strip() for cell in line.strip().strip("|").split("|")]
        for name in re.findall(r"`(\w+)`", row[0]):
            assert name not in found, f"{name} in two rows"
            found[name] = (row[1], row[2])
    return found


def test_the_templates_logic_ports_are_the_rtls():
    """The top's table is celsi16_logic's ports, each once with its direction and width, and no other; the
    byte's table is celsi_logic's, its widths of BITS as the RTL writes them."""
    top = rtl_ports("celsi16_logic")
    assert len(top) == 31 and ("in", "2", "bus_byte") in top and ("out", "72", "ser_d_1") in top
    assert ("out", "54", "vref_code_0") in top and ("out", "256", "rx_data") in top
    table = port_table("The logic (rtl/celsi16_logic.sv)")
    assert {name: (direction, width) for direction, width, name in top} == table
    byte = rtl_ports("celsi_logic")
    assert len(byte) == 20 and ("out", "8 BITS", "ser_d") in byte and ("out", "6 BITS", "vref_code") in byte
    assert ("out", "2", "trim_setting") in byte and ("in", "128", "tx_data") in byte
    table = port_table("One byte's logic (rtl/celsi_logic.sv, celsi_logic #(BITS))")
    assert {name: (direction, width) for direction, width, name in byte} == table


def test_the_templates_registers_are_the_register_blocks_at_nine_lanes():
    """Every address that celsi_regs's header names at BITS = 9 (0x00 .. 0x28, the spare's 0x29 .. 0x2D) has
    its row, and the repair's fields are those of its header: STATUS [11:9], REPAIR's MAP_SET, FORCE, MAP and
    flags, the per-lane registers of nine lanes."""
    header = (datasheet.ROOT / "rtl" / "celsi_regs.sv").read_text().split("module celsi_regs", 1)[0]
    nine = header.split("With BITS = 9", 1)[1]
    names = set(re.findall(r"0x[0-9A-F]{2}(?:\+i)? (\w+)", header)) | set(re.findall(r"0x[0-9A-F]{2} (\w+)", nine))
    assert {"VREF_S", "SLIP_S", "ERR_S", "LOL_S", "REPAIR", "DEAD", "STATUS"} <= names
    text = datasheet.TEMPLATE.read_text().split("### Modes and registers", 1)[1].split("\n### ", 1)[0]
    rows = {}
    for line in text.splitlines():
        if line.startswith("| 0x"):
            address, name, fields = [cell.strip() for cell in line.strip().strip("|").split("|")]
            rows[name] = (address, fields)
    assert names <= set(rows), names - set(rows)
    assert [rows[name][0] for name in ("VREF_S", "SLIP_S", "ERR_S", "LOL_S", "REPAIR")] == \
        ["0x29", "0x2A", "0x2B", "0x2C", "0x2D"]
    status = rows["STATUS"][1]
    assert "[9] repaired" in status and "[10] repair error" in status and "[11] spare dead" in status
    repair = rows["REPAIR"][1]
    assert all(field in repair for field in ("RW [3:0] MAP_SET", "RW [4] FORCE", "RO [11:8] MAP", "[12] repaired",
                                              "[13] repair error", "[14] spare dead"))
    assert all("[8:0]" in rows[name][1] for name in ("BIT_TO", "LOCK", "DEAD"))
    assert "lane 8" in rows["VREF_S"][1] and "data bit i (steered)" in rows["ERR_i"][1]


def test_the_templates_lane_pins_are_the_lane_levels_ports():
    template = datasheet.TEMPLATE.read_text().split("### The analog lane", 1)[1].split("### The logic", 1)[0]
    named = set()
    for first, last in re.findall(r"`([a-z]+\d+)` \.\. `([a-z]+\d+)`", template):
        stem = first.rstrip("0123456789")
        named |= {f"{stem}{k}" for k in range(int(first[len(stem):]), int(last[len(stem):]) + 1)}
    named |= set(re.findall(r"`(\w+)`", template))
    for path in sorted((datasheet.ROOT / "lane").glob("*.spice")) + [datasheet.ROOT / "cells" / "des_div.spice"]:
        text = re.sub(r"\n\+", " ", path.read_text())
        for ports in re.findall(r"(?im)^\.subckt\s+\w+\s+(.*)$", text):
            missing = [port for port in ports.split() if port not in named]
            assert not missing, f"{path.name}: {missing}"
