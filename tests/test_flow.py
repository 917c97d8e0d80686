"""celsi.flow: the flow bench's figures read from the stock flow's reports, on report files written here."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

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
# mission: 812 registers held (u_train 500, g_bit[0].u_chk 39, ...), 1 clock gates' enables held low
slow power_mission 0.0088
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


STEP_LOGS = Path(__file__).resolve().parent / "cases" / "flow_log_steps"


def work_tree(tmp_path, sdc=SDC, corners=CORNERS, drc=DRC, drc_count=2, report=REPORT, steps=STEP_LOGS):
    """A flow folder as the stock flow leaves it, with the step logs of the folder steps (typed in); a
    file or steps given as None is left out."""
    if steps is not None:
        logs = tmp_path / "logs" / flow.FOLDER
        logs.mkdir(parents=True, exist_ok=True)
        for log in Path(steps).iterdir():
            shutil.copy(log, logs / log.name)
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
    assert figures["logic_power_mission_mw"] == pytest.approx(8.8)  # its own line, not the default's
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
    (CORNERS.replace("slow power 0.0212\n", ""), "no slow power$"),
    (CORNERS.replace("slow power_mission 0.0088\n", ""), "no slow power_mission"),
    (CORNERS.replace("slow power_mission 0.0088\n", "fast power_mission 0.0088\n"),
     "no slow power_mission"),                                  # the fast corner's is not the slow's
    (CORNERS.replace("power_mission 0.0088", "power_mission"), "can't read"),
    (CORNERS.replace("power_mission 0.0088", "power_mission 8.8mW"), "not a number"),
    (CORNERS.replace("power_mission 0.0088", "power_mission NaN"), "not finite"),
    (CORNERS + "slow power_mission 0.0090\n", "twice"),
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
    assert "logic_power_mw = 21.2\n" in out and "logic_power_mission_mw = 8.8\n" in out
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


def no_subprocess(monkeypatch):
    """celsi.flow's subprocess.run replaced by a recorder that starts nothing: the calls it was given."""
    calls = []
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: calls.append(args) or
                        subprocess.CompletedProcess(args, 0))
    return calls


@pytest.mark.parametrize("argv", [["--read", ""], ["--read="], ["--read", "  "]])
def test_an_empty_read_is_refused_in_one_line_and_starts_no_flow(argv, capsys, monkeypatch, tmp_path):
    calls = no_subprocess(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(argv) == 1
    err = capsys.readouterr().err
    assert err.startswith("flow: --read: no folder given") and err.count("\n") == 1 and "Traceback" not in err
    assert calls == [] and list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cores", ["0", "00", "two", "-1", "1.5", " 4", "4\n"])
def test_a_bad_flow_cores_is_refused_in_one_line_before_the_flow_starts(cores, capsys, monkeypatch, tmp_path):
    calls = no_subprocess(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_CORES", cores)
    assert flow.main([]) == 1
    err = capsys.readouterr().err
    assert err == f"flow: FLOW_CORES={cores!r} is not a whole number from 1 up\n"
    assert calls == [] and list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cores, expected", [(None, None), ("", None), ("1", 1), ("8", 8), ("012", 12)])
def test_flow_cores_reads_what_run_sh_takes(cores, expected):
    assert flow.flow_cores({} if cores is None else {"FLOW_CORES": cores}) == expected


def test_a_good_flow_cores_starts_run_sh_in_the_run_folder(monkeypatch, tmp_path, capsys):
    calls = no_subprocess(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_CORES", "2")
    assert flow.main([]) == 1                    # the recorder ran nothing: no reports to read
    assert calls == [(["bash", str(flow.ROOT / "flow" / "run.sh"), str(tmp_path / "orfs")],)]
    assert "can't be read" in capsys.readouterr().err


@pytest.mark.parametrize("cores", ["0", "two", "-3"])
def test_run_sh_refuses_a_bad_flow_cores_in_one_line_before_it_makes_a_folder(cores, tmp_path):
    work = tmp_path / "build" / "flow"
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env |= {"FLOW_HOME": str(tmp_path / "nokit_flow"), "PDK_ROOT": str(tmp_path / "nokit_pdk"), "FLOW_CORES": cores}
    run = subprocess.run(["bash", str(flow.ROOT / "flow" / "run.sh"), str(work)], env=env, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr == f"flow: FLOW_CORES={cores} is not a whole number from 1 up\n"
    assert list(tmp_path.iterdir()) == []


# flow/corner_report.tcl run by OpenROAD on a small netlist of kit cells, named as the flow's flattened
# netlist names them: u_train's register behind a clock gate, one register in each of the eight checkers,
# and registers elsewhere (u_rx), at the flow's two Liberty corners.
HD_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
LIBS = {"slow": HD_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": HD_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "sky130hd" / "lef"
LEFS = {"tech_lef": PLATFORM / "sky130_fd_sc_hd.tlef", "sc_lef": PLATFORM / "sky130_fd_sc_hd_merged.lef"}


def netlist(train="u_train", gated_extra=False):
    """celsi_logic of a few kit cells: REG names the instance u_train's register has; gated_extra also
    clocks a register of u_rx through u_train's clock gate (the gate is then not idle)."""
    cells = [f"  sky130_fd_sc_hd__dlclkp_1 \\{train}.u_cg  (.CLK(clk), .GATE(en), .GCLK(gclk));",
             f"  sky130_fd_sc_hd__dfxtp_1 \\{train}.st  (.CLK(gclk), .D(d), .Q(t));"]
    wires = ["gclk", "t"]
    prev = "t"
    for i in range(8):
        cells.append(f"  sky130_fd_sc_hd__xor2_1 x{i} (.A({prev}), .B(d), .X(x{i}));")
        cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\g_bit[{i}].u_chk.e  (.CLK(clk), .D(x{i}), .Q(c{i}));")
        wires += [f"x{i}", f"c{i}"]
        prev = f"c{i}"
    cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\u_rx.w  (.CLK(clk), .D({prev}), .Q(q));")
    cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\u_rx.v  (.CLK({'gclk' if gated_extra else 'clk'}), .D(d), .Q(p));")
    return ("module celsi_logic (clk, en, d, q, p);\n  input clk, en, d;\n  output q, p;\n"
            f"  wire {', '.join(wires)};\n" + "\n".join(cells) + "\nendmodule\n")


LOAD = """\
read_lef {tech_lef}
read_lef {sc_lef}
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_verilog {netlist}
link_design celsi_logic
create_clock -name clk125 -period 8 [get_ports clk]
set_input_delay 1 -clock clk125 [get_ports {{en d}}]
set_output_delay 1 -clock clk125 [get_ports {{q p}}]
set_propagated_clock [all_clocks]
"""


def openroad(tmp_path, script):
    assert shutil.which("openroad"), "openroad is not on PATH: flow/corner_report.tcl can't be tried"
    assert all(lib.is_file() for lib in LIBS.values()), f"no sky130_fd_sc_hd Liberty under {HD_LIB}"
    assert all(lef.is_file() for lef in LEFS.values()), f"no sky130hd LEF under {PLATFORM} (FLOW_HOME)"
    (tmp_path / "run.tcl").write_text(script)
    env = os.environ | {"REPORTS_DIR": str(tmp_path), "CORNERS": "slow fast"}
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tmp_path / "run.tcl")], cwd=tmp_path,
                         env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def corner_report(tmp_path, **kwargs):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "net.v").write_text(netlist(**kwargs))
    load = LOAD.format(netlist=tmp_path / "net.v", **LIBS, **LEFS)
    openroad(tmp_path, load + f"source {flow.ROOT / 'flow' / 'corner_report.tcl'}\n")
    return (tmp_path / "6_corners.rpt").read_text()


def test_corner_report_mission_power_against_hand_set_activities(tmp_path):
    text = corner_report(tmp_path / "report")
    figures = flow.corner_figures(text)
    assert "9 registers held" in text and "1 clock gates' enables held low" in text
    # the same activities set by hand on the same netlist: every idle register's Q and the gate's GATE
    hand = tmp_path / "hand"
    hand.mkdir()
    (hand / "net.v").write_text(netlist())
    pins = "u_train.st/Q " + " ".join(f"g_bit\\[{i}\\].u_chk.e/Q" for i in range(8))
    out = openroad(hand, LOAD.format(netlist=hand / "net.v", **LIBS, **LEFS) +
                   'puts "default [lindex [sta::design_power [sta::find_scene slow]] 3]"\n'
                   f"set_power_activity -pins [get_pins {{{pins}}}] -activity 0 -duty 0\n"
                   "set_power_activity -pins [get_pins u_train.u_cg/GATE] -activity 0 -duty 0\n"
                   'puts "mission [lindex [sta::design_power [sta::find_scene slow]] 3]"\n')
    default = float(re.search(r"^default (\S+)$", out, re.M).group(1))
    mission = float(re.search(r"^mission (\S+)$", out, re.M).group(1))
    assert figures["logic_power_mw"] == pytest.approx(1e3 * default, rel=1e-5)
    assert figures["logic_power_mission_mw"] == pytest.approx(1e3 * mission, rel=1e-5)
    assert mission < 0.9 * default                                  # the idle blocks are a real part


def test_corner_report_gate_that_clocks_an_active_register_is_not_held(tmp_path):
    text = corner_report(tmp_path, gated_extra=True)
    assert "9 registers held" in text and "0 clock gates' enables held low" in text
    figures = flow.corner_figures(text)
    assert figures["logic_power_mission_mw"] < figures["logic_power_mw"]


def test_corner_report_without_the_sequencer_gives_no_mission_power(tmp_path):
    text = corner_report(tmp_path, train="u_tx")
    assert "no register under u_train" in text
    with pytest.raises(flow.FlowError, match="no slow power_mission"):
        flow.corner_figures(text)


# The flow's CPU and wall minutes, from the step logs typed in under tests/cases/flow_log_steps: 1_2_yosys
# 54.20 s elapsed, 52.10 + 1.30 s CPU; 2_1_floorplan 2:10.00, 100 + 20; 5_2_route 1:02:03 (H:MM:SS), 12000 +
# 60; 5_3_fillcell.tmp.log (a step still running) has no line and is not a step log.
CASES = Path(__file__).resolve().parent / "cases"


def test_flow_times_known_answer(tmp_path):
    figures = flow.read(work_tree(tmp_path))
    assert figures["flow_cpu_min"] == pytest.approx((53.40 + 120.0 + 12060.0) / 60, abs=1e-9)   # 203.89
    assert figures["flow_wall_min"] == pytest.approx((54.20 + 130.0 + 3723.0) / 60, abs=1e-9)   # 65.12
    assert list(figures)[-2:] == ["flow_cpu_min", "flow_wall_min"]


@pytest.mark.parametrize("line, elapsed, cpu", [
    ("Elapsed time: 0:54.20[h:]min:sec. CPU time: user 52.10 sys 1.30 (98%). Peak memory: 1KB.", 54.2, 53.4),
    ("Elapsed time: 12:05.50[h:]min:sec. CPU time: user 1.00 sys 700.00 (96%). Peak memory: 1KB.", 725.5, 701.0),
    ("Elapsed time: 1:02:03[h:]min:sec. CPU time: user 12000.00 sys 60.00 (324%). Peak memory: 1KB.", 3723.0,
     12060.0),
    ("Elapsed time: 2:00:00[h:]min:sec. CPU time: user 0.00 sys 0.00 (?%). Peak memory: 1KB.", 7200.0, 0.0),
])
def test_step_time_reads_minutes_seconds_and_hours(line, elapsed, cpu):
    assert flow.step_time(f"Running a step\n{line}\n") == (pytest.approx(elapsed), pytest.approx(cpu))


def test_main_prints_the_flow_times(tmp_path, capsys):
    assert flow.main(["--read", str(work_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "flow_cpu_min = 203.89\n" in out and "flow_wall_min = 65.12\n" in out
    assert "route_violations = 2\n" in out                     # the figures before them are kept


@pytest.mark.parametrize("case, match", [
    ("flow_log_no_time.log", "0 lines 'Elapsed time"),
    ("flow_log_two_times.log", "2 lines 'Elapsed time"),
    ("flow_log_garbled.log", "not a number"),
])
def test_a_step_log_without_one_readable_time_line_fails(tmp_path, capsys, case, match):
    work = work_tree(tmp_path)
    shutil.copy(CASES / case, work / "logs" / flow.FOLDER / "3_3_place_gp.log")
    with pytest.raises(flow.FlowError, match=match):
        flow.read(work)
    assert flow.main(["--read", str(work)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("flow: ") and "3_3_place_gp.log" in err and err.count("\n") == 1


@pytest.mark.parametrize("line", [
    "Elapsed time: 1:x5.15[h:]min:sec. CPU time: user 96.23 sys 1.54 (102%). Peak memory: 1KB.",
    "Elapsed time: 1:35.15 CPU time: user 96.23 sys 1.54 (102%). Peak memory: 1KB.",
    "Elapsed time: 1:35.15[h:]min:sec. CPU time: user 96.23 (102%). Peak memory: 1KB.",
    "Elapsed time: 95.15[h:]min:sec. CPU time: user 96.23 sys 1.54 (102%). Peak memory: 1KB.",
    "Elapsed time: 1:35.15[h:]min:sec. CPU time: user nan sys 1.54 (102%). Peak memory: 1KB.",
])
def test_a_garbled_time_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.step_time(line + "\n")


def test_no_step_log_fails(tmp_path):
    work = work_tree(tmp_path, steps=None)
    with pytest.raises(flow.FlowError, match="no step log"):
        flow.read(work)
    (work / "logs" / flow.FOLDER / "5_3_fillcell.tmp.log").write_text("a step still running\n")
    with pytest.raises(flow.FlowError, match="no step log"):       # a running step's log is none
        flow.read(work)
