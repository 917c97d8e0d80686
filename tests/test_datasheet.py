"""celsi.datasheet on a small run folder of known answers (tests/cases/datasheet_run).

The folder holds what the datasheet reads from a sign-off run: spec/values.csv (several values of one row
at one corner, the worst of them listed first at one corner and last at another, against a max bar and a
min bar), spec/table.md (each row's status in its eighth column, the netlist in its seventh) and the
lane's and blocks bench's command logs (each figure a different number at each corner).
"""

import shutil

import pytest

from celsi import datasheet

RUN = datasheet.ROOT / "tests" / "cases" / "datasheet_run"


def cells(text, start):
    """The cells of the one table line that starts with `start`, stripped."""
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"{len(lines)} lines start with {start!r}"
    return [cell.strip() for cell in lines[0].strip().strip("|").split("|")]


@pytest.fixture(scope="module")
def table():
    return datasheet.table(RUN)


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
