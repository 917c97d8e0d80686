"""celsi.flow: the flow bench's figures read from the stock flow's reports, on report files written here."""

import json

import pytest

from celsi import flow

SDC = """\
###############################################################################
# Created by write_sdc
###############################################################################
current_design celsi_logic
create_clock -name clk125 -period 8.0000 [get_ports {clk125}]
set_propagated_clock [get_clocks {clk125}]
create_clock -name clk250 -period 4.0000 [get_ports {clk250}]
create_clock -name wclk -period 4.0000 [get_ports {wclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

CORNERS = """\
# CORNER setup|hold worst slack (ns), CORNER power total (W): after detailed routing, RC extracted
slow setup 0.1234
slow hold 0.0567
slow power 0.0212
fast setup 2.5000
fast hold -0.0100
fast power 0.0350
"""

DRC = """\
violation type: Short
	srcs: net1 net2
	bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
violation type: EOL
	srcs: net3
	bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met1
"""

REPORT = {"finish__design__instance__area__stdcell": 101234.5, "finish__design__core__area": 250000.0,
          "finish__design__instance__count__stdcell": 30123}


def work_tree(tmp_path, sdc=SDC, corners=CORNERS, drc=DRC, drc_count=2, report=REPORT):
    """A flow folder as the stock flow leaves it; a file given as None is left out."""
    files = {
        ("results", "6_final.sdc"): sdc,
        ("reports", "6_corners.rpt"): corners,
        ("reports", "5_route_drc.rpt"): drc,
        ("logs", "5_2_route.json"): None if drc_count is None else
        json.dumps({"detailedroute__route__drc_errors": drc_count}),
        ("logs", "6_report.json"): None if report is None else json.dumps(report),
    }
    for (kind, name), text in files.items():
        folder = tmp_path / kind / flow.FOLDER
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / name).write_text(text)
    return tmp_path


def test_known_figures(tmp_path):
    figures = flow.read(work_tree(tmp_path))
    assert list(figures) == list(flow.ORDER)
    assert figures["route_violations"] == 2
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["word_clock_period_ns"] == 8.0          # clk125, not clk250 nor wclk
    assert figures["fast_clock_period_ns"] == 4.0
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.1234)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0567)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.5)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.01)   # sign kept
    assert figures["logic_power_mw"] == pytest.approx(21.2)         # slow corner's, in mW
    assert figures["logic_area_um2"] == pytest.approx(101234.5)
    assert figures["logic_instances"] == 30123


def test_clock_periods_by_name_not_order():
    text = ("create_clock -name clk250 -period 4.0000 [get_ports {clk250}]\n"
            "create_clock -name clk125 -period 8.0000 [get_ports {clk125}]\n"
            "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    figures = flow.sdc_figures(text)
    assert figures["word_clock_period_ns"] == 8.0 and figures["fast_clock_period_ns"] == 4.0


@pytest.mark.parametrize("lines, pct", [
    (["-early 0.9000", "-late 1.0500"], 5.0),              # the smaller side binds, either order
    (["-late 1.0500", "-early 0.9000"], 5.0),
    (["-early 0.9500", "-late 1.1000"], 5.0),
    (["-early 0.9750", "-late 1.0500"], 2.5),               # half the derate shows
    (["-early 1.0500", "-late 0.9500"], -5.0),              # early and late swapped: negative
    (["-late 1.0500"], 0.0),                                # no early derate
    (["-cell_delay -early 0.9500", "-cell_delay -late 1.0500"], 0.0),   # nets not derated
    (["-cell_delay -early 0.95", "-cell_delay -late 1.05", "-net_delay -early 0.95",
      "-net_delay -late 1.05"], 5.0),
])
def test_derate(lines, pct):
    text = "create_clock -name clk125 -period 8 [get_ports clk125]\n" \
           "create_clock -name clk250 -period 4 [get_ports clk250]\n" + \
           "".join(f"set_timing_derate {line}\n" for line in lines)
    assert flow.sdc_figures(text)["derate_pct"] == pytest.approx(pct)


def test_drc_count_mismatch_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="router counted"):
        flow.read(work_tree(tmp_path, drc_count=0))


def test_clean_route(tmp_path):
    assert flow.read(work_tree(tmp_path, drc="", drc_count=0))["route_violations"] == 0


@pytest.mark.parametrize("missing", ["sdc", "corners", "drc", "drc_count", "report"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.read(work_tree(tmp_path, **{missing: None}))


@pytest.mark.parametrize("corners, match", [
    (CORNERS.replace("fast hold -0.0100\n", ""), "no fast hold"),
    (CORNERS.replace("slow power 0.0212\n", ""), "no slow power"),
    (CORNERS.replace("0.1234", "INF"), "not finite"),
    (CORNERS.replace("0.1234", "x.12"), "not a number"),
    (CORNERS + "slow setup 0.2\n", "twice"),
    (CORNERS + "typical setup 0.2\n", "can't read"),
    ("", "no slow setup"),
])
def test_garbled_corner_report_fails(tmp_path, corners, match):
    with pytest.raises(flow.FlowError, match=match):
        flow.read(work_tree(tmp_path, corners=corners))


@pytest.mark.parametrize("sdc, match", [
    (SDC.replace("create_clock -name clk250 -period 4.0000 [get_ports {clk250}]\n", ""), "clk250"),
    (SDC.replace("-period 8.0000", "-period eight"), "not a number"),
    (SDC.replace("-early 0.9500", "0.9500"), "can't read"),
])
def test_garbled_sdc_fails(tmp_path, sdc, match):
    with pytest.raises(flow.FlowError, match=match):
        flow.read(work_tree(tmp_path, sdc=sdc))


def test_missing_area_key_fails(tmp_path):
    report = dict(REPORT)
    del report["finish__design__core__area"]
    with pytest.raises(flow.FlowError, match="core__area"):
        flow.read(work_tree(tmp_path, report=report))


def test_main_prints_and_fails(tmp_path, capsys):
    assert flow.main(["--read", str(work_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "derate_pct = 5\n" in out and "route_violations = 2\n" in out
    assert flow.main(["--read", str(tmp_path / "none")]) == 1
    assert "can't be read" in capsys.readouterr().err


@pytest.mark.parametrize("kind, name", [("reports", "6_corners.rpt"), ("results", "6_final.sdc"),
                                        ("logs", "6_report.json"), ("reports", "5_route_drc.rpt")])
def test_report_not_utf8_fails_in_one_line(tmp_path, capsys, kind, name):
    work = work_tree(tmp_path)
    (work / kind / flow.FOLDER / name).write_bytes(b"slow setup 0.1\n\xff\xfe garbled\n")
    with pytest.raises(flow.FlowError, match="not UTF-8"):
        flow.read(work)
    assert flow.main(["--read", str(work)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("flow: ") and name in err and "not UTF-8" in err
    assert err.count("\n") == 1 and "Traceback" not in err


@pytest.mark.parametrize("argv", [["--bogus"], ["--read"], ["--read", "a", "b"]])
def test_bad_command_line_refused_in_one_line(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        flow.main(argv)
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("python3 -m celsi.flow: ") and err.endswith("(see --help)\n")
    assert err.count("\n") == 1


def test_help_exits_zero(capsys):
    with pytest.raises(SystemExit) as stop:
        flow.main(["--help"])
    assert stop.value.code == 0
    assert "--read" in capsys.readouterr().out
