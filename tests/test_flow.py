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


def work_tree(tmp_path, sdc=SDC, corners=CORNERS, drc=DRC, drc_count=2, report=REPORT, steps=STEP_LOGS,
              top=flow.TOP):
    """A flow folder of top as the stock flow leaves it, with the step logs of the folder steps (typed in);
    a file or steps given as None is left out."""
    if steps is not None:
        logs = tmp_path / "logs" / flow.folder_of(top)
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
        folder = tmp_path / kind / flow.folder_of(top)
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


def test_the_bench_takes_the_byte_and_flow16_the_two_bytes():
    assert flow.TOP == "celsi_logic" and flow.FOLDER == Path("sky130hd") / "celsi_logic" / "base"
    assert flow.TOPS == {"celsi_logic": flow.ROOT / "build" / "flow", "celsi16_logic": flow.ROOT / "build" / "flow16"}
    assert flow.folder_of("celsi16_logic") == Path("sky130hd") / "celsi16_logic" / "base"


def test_a_flow_of_celsi16_logic_is_read_with_its_top(tmp_path, capsys):
    sdc16 = SDC.replace("current_design celsi_logic", "current_design celsi16_logic").replace(
        "create_clock -name wclk -period 4.0000 [get_ports {wclk}]\n",
        "create_clock -name wclk_0 -period 4.0000 [get_ports {wclk_0}]\n"
        "create_clock -name wclk_1 -period 4.0000 [get_ports {wclk_1}]\n")
    work = work_tree(tmp_path, sdc=sdc16, corners=CORNERS.replace("0.1234", "-1.2418"), top="celsi16_logic")
    figures = flow.read(work, "celsi16_logic")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.2418) and figures["word_clock_period_ns"] == 8.0
    assert flow.main(["--read", str(work), "--top", "celsi16_logic"]) == 0
    assert "setup_slack_slow_ns = -1.2418\n" in capsys.readouterr().out
    # read as the bench's top, the folder holds no flow of it: refused in one line, naming the top it holds
    with pytest.raises(flow.FlowError, match=r"no flow of celsi_logic .*; a flow of celsi16_logic \(--top\)"):
        flow.read(work)
    assert flow.main(["--read", str(work)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("flow: ") and "no flow of celsi_logic" in err and err.count("\n") == 1


def test_an_unknown_top_is_refused_in_one_line(capsys):
    with pytest.raises(SystemExit) as stop:
        flow.main(["--top", "nokit_logic"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("python3 -m celsi.flow: ") and "nokit_logic" in err and err.count("\n") == 1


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
    assert "no flow of celsi_logic" in capsys.readouterr().err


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
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: calls.append(
        (*args, kwargs.get("env", {}).get("CELSI_TOP"))) or subprocess.CompletedProcess(args, 0))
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
    assert calls == [(["bash", str(flow.ROOT / "flow" / "run.sh"), str(tmp_path / "orfs")], "celsi_logic")]
    assert "no flow of celsi_logic" in capsys.readouterr().err


@pytest.mark.parametrize("argv, top, folder", [([], "celsi_logic", "flow"),
                                               (["--top", "celsi16_logic"], "celsi16_logic", "flow16")])
def test_outside_signoff_each_top_runs_in_its_own_folder(monkeypatch, capsys, argv, top, folder):
    calls = no_subprocess(monkeypatch)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("FLOW_CORES", raising=False)
    monkeypatch.setattr(flow, "read", lambda work, top: {"route_violations": 0})
    assert flow.main(argv) == 0
    assert calls == [(["bash", str(flow.ROOT / "flow" / "run.sh"), str(flow.ROOT / "build" / folder)], top)]
    assert capsys.readouterr().out == "route_violations = 0\n"


def test_make_flow_and_flow16_run_their_commands():
    for target, line in (("flow", "python3 -m celsi.flow"), ("flow16", "python3 -m celsi.flow --top celsi16_logic")):
        run = subprocess.run(["make", "--no-print-directory", "-n", target, "PYTHON=python3"], cwd=flow.ROOT,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert run.returncode == 0 and run.stdout.splitlines() == [line], run.stdout + run.stderr


def config_vars(top, *names):
    """{name: value} of flow/config.mk as the stock flow's Makefile reads it with CELSI_TOP=top (its
    print-NAME targets), or the make run's failure where it fails."""
    flow_home = os.environ.get("FLOW_HOME", "")
    assert flow_home and (Path(flow_home) / "Makefile").is_file(), "FLOW_HOME has no stock flow Makefile"
    run = subprocess.run(["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={flow.ROOT / 'flow' / 'config.mk'}",
                          f"CELSI_ROOT={flow.ROOT}", "WORK_HOME=/nonexistent/celsi_flow", f"CELSI_TOP={top}",
                          *(f"print-{name}" for name in names)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    if run.returncode != 0:
        return run
    return dict(line.split(": ", 1) if ": " in line else (line.rstrip(":"), "")
                for line in run.stdout.splitlines() if line.split(":")[0] in names)


def test_config_sets_each_top_and_the_byte_s_nine_lanes():
    names = ("DESIGN_NAME", "DESIGN_NICKNAME", "SDC_FILE", "VERILOG_TOP_PARAMS", "CELSI_LANES")
    byte = config_vars("celsi_logic", *names)
    assert byte == {"DESIGN_NAME": "celsi_logic", "DESIGN_NICKNAME": "celsi_logic",
                    "SDC_FILE": str(flow.ROOT / "flow" / "celsi_logic.sdc"), "VERILOG_TOP_PARAMS": "BITS 9",
                    "CELSI_LANES": "9"}
    both = config_vars("celsi16_logic", *names)
    assert both == {"DESIGN_NAME": "celsi16_logic", "DESIGN_NICKNAME": "celsi16_logic",
                    "SDC_FILE": str(flow.ROOT / "flow" / "celsi16_logic.sdc"), "VERILOG_TOP_PARAMS": "",
                    "CELSI_LANES": "9"}
    run = config_vars("nokit_logic", "DESIGN_NAME")
    assert run.returncode != 0 and "CELSI_TOP=nokit_logic is neither celsi_logic nor celsi16_logic" in run.stderr


def test_run_sh_refuses_an_unknown_top_in_one_line_before_it_makes_a_folder(tmp_path):
    work = tmp_path / "build" / "flow"
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env |= {"FLOW_HOME": str(tmp_path / "nokit_flow"), "PDK_ROOT": str(tmp_path / "nokit_pdk"), "FLOW_CORES": "2",
            "CELSI_TOP": "nokit_logic"}
    run = subprocess.run(["bash", str(flow.ROOT / "flow" / "run.sh"), str(work)], env=env, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr == "flow: CELSI_TOP=nokit_logic is neither celsi_logic nor celsi16_logic\n"
    assert list(tmp_path.iterdir()) == []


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
# netlist of each top names them: in each byte (celsi_logic: the one byte, its instances at the top;
# celsi16_logic: u_byte0 and u_byte1), u_train's register behind a clock gate, one register in each of the
# nine checkers (g_bit[0..8].u_chk), and registers elsewhere (u_rx), at the flow's two Liberty corners.
HD_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
LIBS = {"slow": HD_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": HD_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "sky130hd" / "lef"
LEFS = {"tech_lef": PLATFORM / "sky130_fd_sc_hd.tlef", "sc_lef": PLATFORM / "sky130_fd_sc_hd_merged.lef"}
PREFIXES = {"celsi_logic": ("",), "celsi16_logic": ("u_byte0.", "u_byte1.")}
CHECKERS = 9


def netlist(top="celsi16_logic", train="u_train", gated_extra=False, checkers=CHECKERS, nets=False):
    """top of a few kit cells: in each byte (PREFIXES[top], first F, last L), TRAIN names the instance that
    u_train's register has; gated_extra also clocks a register of the first byte's u_rx through that
    byte's u_train clock gate (that gate is then not idle); checkers: how many of each byte's nine checkers
    have a register; nets: two registers more, F u_rx.word[130] (named, outside the idle scopes) whose
    output net is named after the first byte's ninth checker's port, and _1234_ (unnamed) whose output
    net is L u_train.r."""
    first, last = PREFIXES[top][0], PREFIXES[top][-1]
    cells, wires, prev = [], [], "d"
    if nets:
        cells += [f"  sky130_fd_sc_hd__dfxtp_1 \\{first}u_rx.word[130]  (.CLK(clk), .D(d), .Q(\\{first}g_bit[8].u_chk.word[2] ));",
                  f"  sky130_fd_sc_hd__dfxtp_1 _1234_ (.CLK(clk), .D(\\{first}g_bit[8].u_chk.word[2] ), .Q(\\{last}u_train.r ));"]
        wires += [f"\\{first}g_bit[8].u_chk.word[2] ", f"\\{last}u_train.r "]
        prev = f"\\{last}u_train.r "
    for b, pre in enumerate(PREFIXES[top]):
        cells += [f"  sky130_fd_sc_hd__dlclkp_1 \\{pre}{train}.u_cg  (.CLK(clk), .GATE(en), .GCLK(gclk{b}));",
                  f"  sky130_fd_sc_hd__dfxtp_1 \\{pre}{train}.st  (.CLK(gclk{b}), .D({prev}), .Q(t{b}));"]
        wires += [f"gclk{b}", f"t{b}"]
        prev = f"t{b}"
        for i in range(checkers):
            cells.append(f"  sky130_fd_sc_hd__xor2_1 x{b}_{i} (.A({prev}), .B(d), .X(x{b}_{i}));")
            cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\{pre}g_bit[{i}].u_chk.e  (.CLK(clk), .D(x{b}_{i}), "
                         f".Q(c{b}_{i}));")
            wires += [f"x{b}_{i}", f"c{b}_{i}"]
            prev = f"c{b}_{i}"
    cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\{last}u_rx.w  (.CLK(clk), .D({prev}), .Q(q));")
    cells.append(f"  sky130_fd_sc_hd__dfxtp_1 \\{first}u_rx.v  (.CLK({'gclk0' if gated_extra else 'clk'}), .D(d), .Q(p));")
    return (f"module {top} (clk, en, d, q, p);\n  input clk, en, d;\n  output q, p;\n"
            f"  wire {', '.join(wires)};\n" + "\n".join(cells) + "\nendmodule\n")


LOAD = """\
read_lef {tech_lef}
read_lef {sc_lef}
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_verilog {netlist}
link_design {top}
create_clock -name clk125 -period 8 [get_ports clk]
set_input_delay 1 -clock clk125 [get_ports {{en d}}]
set_output_delay 1 -clock clk125 [get_ports {{q p}}]
set_propagated_clock [all_clocks]
"""


def openroad(tmp_path, script, env=None):
    """OpenROAD on script in tmp_path, with the environment of the flow's final report (REPORTS_DIR,
    CORNERS, and env: DESIGN_NAME and CELSI_LANES as flow/config.mk exports them)."""
    assert shutil.which("openroad"), "openroad is not on PATH: flow/corner_report.tcl can't be tried"
    assert all(lib.is_file() for lib in LIBS.values()), f"no sky130_fd_sc_hd Liberty under {HD_LIB}"
    assert all(lef.is_file() for lef in LEFS.values()), f"no sky130hd LEF under {PLATFORM} (FLOW_HOME)"
    (tmp_path / "run.tcl").write_text(script)
    env = {name: value for name, value in os.environ.items() if name not in ("DESIGN_NAME", "CELSI_LANES")} | \
        {"REPORTS_DIR": str(tmp_path), "CORNERS": "slow fast"} | (env or {})
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tmp_path / "run.tcl")], cwd=tmp_path,
                         env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def corner_report(tmp_path, top="celsi16_logic", design=None, lanes="9", **kwargs):
    """flow/corner_report.tcl's report on netlist(top, **kwargs), run with DESIGN_NAME design (top where
    None) and CELSI_LANES lanes (None: unset)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "net.v").write_text(netlist(top, **kwargs))
    load = LOAD.format(netlist=tmp_path / "net.v", top=top, **LIBS, **LEFS)
    env = {"DESIGN_NAME": design or top} | ({} if lanes is None else {"CELSI_LANES": lanes})
    openroad(tmp_path, load + f"source {flow.ROOT / 'flow' / 'corner_report.tcl'}\n", env)
    return (tmp_path / "6_corners.rpt").read_text()


@pytest.mark.parametrize("top, held, gates", [("celsi16_logic", 20, 2), ("celsi_logic", 10, 1)])
def test_corner_report_mission_power_against_hand_set_activities(tmp_path, top, held, gates):
    text = corner_report(tmp_path / "report", top)
    figures = flow.corner_figures(text)
    # each byte's sequencer register and nine checker registers, each byte's gate
    assert f"{held} registers held" in text and f"{gates} clock gates' enables held low" in text
    last = PREFIXES[top][-1]
    assert f"({PREFIXES[top][0]}u_train 1," in text and f"{last}g_bit[8].u_chk 1)" in text
    # the same activities set by hand on the same netlist: every idle register's Q and the gates' GATE
    hand = tmp_path / "hand"
    hand.mkdir()
    (hand / "net.v").write_text(netlist(top))
    pins = " ".join(f"{pre}u_train.st/Q " + " ".join(f"{pre}g_bit\\[{i}\\].u_chk.e/Q" for i in range(CHECKERS))
                    for pre in PREFIXES[top])
    gate_pins = " ".join(f"{pre}u_train.u_cg/GATE" for pre in PREFIXES[top])
    out = openroad(hand, LOAD.format(netlist=hand / "net.v", top=top, **LIBS, **LEFS) +
                   'puts "default [lindex [sta::design_power [sta::find_scene slow]] 3]"\n'
                   f"set_power_activity -pins [get_pins {{{pins}}}] -activity 0 -duty 0\n"
                   f"set_power_activity -pins [get_pins {{{gate_pins}}}] -activity 0 -duty 0\n"
                   'puts "mission [lindex [sta::design_power [sta::find_scene slow]] 3]"\n')
    default = float(re.search(r"^default (\S+)$", out, re.M).group(1))
    mission = float(re.search(r"^mission (\S+)$", out, re.M).group(1))
    assert figures["logic_power_mw"] == pytest.approx(1e3 * default, rel=1e-5)
    assert figures["logic_power_mission_mw"] == pytest.approx(1e3 * mission, rel=1e-5)
    assert mission < 0.9 * default                                  # the idle blocks are a real part


def test_corner_report_gate_that_clocks_an_active_register_is_not_held(tmp_path):
    text = corner_report(tmp_path, gated_extra=True)
    # byte 0's gate also clocks u_byte0.u_rx.v: held no more; byte 1's still is
    assert "20 registers held" in text and "1 clock gates' enables held low" in text
    figures = flow.corner_figures(text)
    assert figures["logic_power_mission_mw"] < figures["logic_power_mw"]


@pytest.mark.parametrize("top, held, scopes", [
    ("celsi16_logic", 21, ("u_byte1.u_train 2", "u_byte0.g_bit[8].u_chk 1,")),
    ("celsi_logic", 11, ("(u_train 2,", "g_bit[8].u_chk 1)")),
])
def test_corner_report_takes_an_output_net_s_scope_for_unnamed_registers_alone(tmp_path, top, held, scopes):
    text = corner_report(tmp_path, top, nets=True)
    # _1234_ is the last byte's u_train's by its net; the first byte's u_rx.word[130] stays u_rx's, whatever
    # its net's name (docs/failures/flow-mission-idle-by-net-name.md)
    assert f"{held} registers held" in text and all(scope in text for scope in scopes), text


def test_corner_report_without_the_sequencer_gives_no_mission_power(tmp_path):
    text = corner_report(tmp_path, train="u_tx")
    assert "no register under u_byte0.u_train, u_byte1.u_train" in text
    with pytest.raises(flow.FlowError, match="no slow power_mission"):
        flow.corner_figures(text)


@pytest.mark.parametrize("top, missing", [("celsi16_logic", "u_byte0.g_bit[8].u_chk, u_byte1.g_bit[8].u_chk"),
                                          ("celsi_logic", "g_bit[8].u_chk: no")])
def test_corner_report_without_the_ninth_checker_gives_no_mission_power(tmp_path, top, missing):
    text = corner_report(tmp_path, top, checkers=8)
    assert f"no register under {missing}" in text
    with pytest.raises(flow.FlowError, match="no slow power_mission"):
        flow.corner_figures(text)


def test_corner_report_of_the_byte_takes_no_byte_prefix(tmp_path):
    # celsi16_logic's netlist reported as celsi_logic: its registers lie under u_byteB., none at the top
    text = corner_report(tmp_path, "celsi16_logic", design="celsi_logic")
    assert "0 registers held" in text and "no register under u_train, g_bit[0].u_chk" in text
    with pytest.raises(flow.FlowError, match="no slow power_mission"):
        flow.corner_figures(text)


@pytest.mark.parametrize("design, lanes, match", [
    ("nokit_logic", "9", "DESIGN_NAME is neither celsi_logic nor celsi16_logic: no mission power"),
    ("celsi_logic", None, "CELSI_LANES is '', not 8 or 9: no mission power"),
    ("celsi_logic", "10", "CELSI_LANES is '10', not 8 or 9: no mission power"),
])
def test_corner_report_of_an_unknown_top_or_lane_count_gives_no_mission_power(tmp_path, design, lanes, match):
    text = corner_report(tmp_path, "celsi_logic", design=design, lanes=lanes)
    assert f"# mission: {match}" in text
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
